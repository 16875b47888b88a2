* phase-I load of the integrator: sampler with its bootstraps, trim DAC at code 64,
* two SAR arrays tracking the outputs; nets: outp outn sump sumn vcmi and the phases
xbootp vinp busp sin sinb vdd 0 luazero_bootstrap
xbootn vinn busn sin sinb vdd 0 luazero_bootstrap
xsamp busp busn sin sinb vrefp vrefn vcm vcmi sump sumn outp outn y3 y2 y1 y0 phs phsb phse phi phib
+ cal_short rst rstb vdd vdig 0 luazero_sampler
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 sump sumn vrefp vrefn vcmi phse phi phib vdd vdig 0 luazero_trim_dac
xarr1 cinp cinn outp outn sump sumn zero zero zero zero zero zero zero zero zero vdig phi phib phie zero zero zero rst
+ vrefp vrefn vcmi vdd vdig 0 luazero_sar_array
xarr2 cinp cinn outp outn sump sumn zero zero zero zero zero zero zero zero zero vdig phi phib phie zero zero zero rst
+ vrefp vrefn vcmi vdd vdig 0 luazero_sar_array
xbias ibias vcmi vbcomp vbp vbnc vdd 0 luazero_bias
xdecap vdd vdig vrefp vrefn vcm 0 luazero_decap
vzero zero 0 0
vt6 trim6 vdig 0
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
cw_sump sump 0 30f
cw_sumn sumn 0 30f
cw_outp outp 0 40f
cw_outn outn 0 40f
cw_cinp cinp 0 10f
cw_cinn cinn 0 10f
