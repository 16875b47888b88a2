.subckt luazero vinp vinn vrefp vrefn vcm ibias clk rst_n cal_short trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code3 code2 code1 code0 vdd vdig vss

* timing and reset
* Reset holds phase S, where every plate of the input network and the arrays has a path to a
* defined level.
xrst rst rst_n vdig vss sg13g2_inv_2
xrstb rstb rst vdig vss sg13g2_inv_2
xclkrn clkrn clk rst vdig vss sg13g2_nor2_1
xclkr clkr clkrn vdig vss sg13g2_inv_1
xclk clkr phs phsb phse phseb phi phib phie phieb vdig vss luazero_clockgen

* input network and trim
xbootp vinp busp sin sinb vdd vss luazero_bootstrap
xbootn vinn busn sin sinb vdd vss luazero_bootstrap
xsamp busp busn sin sinb vrefp vrefn vcm vcmi sump sumn outp outn y3 y2 y1 y0 phs phsb phse phi phib
+ cal_short rst rstb vdd vdig vss luazero_sampler
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 sump sumn vrefp vrefn vcmi phse phi phib vdd vdig vss
+ luazero_trim_dac

* integrator
xop sumn sump outp outn outp outn cmc vcm phs phsb phi phib rst rstb vbp vbnc vdd vss luazero_opamp
xbias ibias vcmi vbcomp vbp vbnc vdd vss luazero_bias

* quantizer
xarra cinp cinn outp outn sump sumn y3 y2 y1 y0 code3 code2 code1 code0 s2 s2n trk_a trkb_a trke_a cmp_a dmp_a dsw_a
+ rst vrefp vrefn vcmi vdd vdig vss luazero_sar_array
xarrb cinp cinn outp outn sump sumn y3 y2 y1 y0 code3 code2 code1 code0 s1 s1n trk_b trkb_b trke_b cmp_b dmp_b dsw_b
+ rst vrefp vrefn vcmi vdd vdig vss luazero_sar_array
xarrc cinp cinn outp outn sump sumn y3 y2 y1 y0 code3 code2 code1 code0 s0 s0n trk_c trkb_c trke_c cmp_c dmp_c dsw_c
+ rst vrefp vrefn vcmi vdd vdig vss luazero_sar_array
xcmp cinp cinn clkc cop con valid vbcomp vcmi phseb vdd vss luazero_comparator
xlogic phs phsb phi phib phieb clkrn rst rst_n cop con valid clkc done
+ y3 y2 y1 y0 code3 code2 code1 code0 s0 s0n s1 s1n s2 s2n
+ trk_a trkb_a trke_a cmp_a dmp_a dsw_a
+ trk_b trkb_b trke_b cmp_b dmp_b dsw_b
+ trk_c trkb_c trke_c cmp_c dmp_c dsw_c vdig vss luazero_sar_logic

* reference decoupling
xdecap vdd vdig vrefp vrefn vcm vss luazero_decap

* estimated wire loads of the long nets
cw_sump sump vss 30f
cw_sumn sumn vss 30f
cw_outp outp vss 40f
cw_outn outn vss 40f
cw_cinp cinp vss 10f
cw_cinn cinn vss 10f
cw_rst rst vss 30f
cw_rstb rstb vss 20f
cw_clkrn clkrn vss 3f
cw_clkr clkr vss 5f
cw_cop cop vss 5f
cw_con con vss 5f
cw_valid valid vss 5f
.ends luazero
