* integrator, sampler, trim DAC and two tracking SAR arrays, input shorted; the deck includes
* its code file first
* supplies and references
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vdig0 vdig 0 pwl(0 0 {tramp} {vdig})
vrp0 rp0 0 pwl(0 0 {tramp} 0.93)
vrn0 rn0 0 pwl(0 0 {tramp} 0.27)
vcm0 cm0 0 pwl(0 0 {tramp} 0.6)
rrp rp0 vrefp 10
rrn rn0 vrefn 10
rcm cm0 vcm 10
vbsup bsup 0 pwl(0 0 {tramp} {vdd})
ibias bsup ibias pwl(0 0 {tramp} 10u)

* inputs shorted to the common mode, calibration short on
rip cm0 vinp 500
rin cm0 vinn 500
vcal cal_short vdig 0

* clock; clock n rises at tclk/2 + n*tclk
vclk clk0 0 pulse(0 {vdig} {4.5*tclk} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clk0 clk 50

* code and reset sources from the deck's code file: each group holds reset for a clock, settles
* a clock at its first code, then runs its codes; the first group holds code 64 to give the leak
rrst rst0 rst 1k
crst rst 0 50f
rrstb rstb0 rstb 1k
crstb rstb 0 50f
rt6 t6 trim6 1k
ct6 trim6 0 20f
rt5 t5 trim5 1k
ct5 trim5 0 20f
rt4 t4 trim4 1k
ct4 trim4 0 20f
rt3 t3 trim3 1k
ct3 trim3 0 20f
rt2 t2 trim2 1k
ct2 trim2 0 20f
rt1 t1 trim1 1k
ct1 trim1 0 20f
rt0 t0 trim0 1k
ct0 trim0 0 20f

* clock phases from the product's own generator
xclk clk phs phsb phse phseb phi phib phie phieb vdig 0 luazero_clockgen

* sampler with y at code 8, bootstrapped inputs, trim DAC
vy3 y3 vdig 0
vy2 y2 0 0
vy1 y1 0 0
vy0 y0 0 0
xbootp vinp busp sin sinb vdd 0 luazero_bootstrap
xbootn vinn busn sin sinb vdd 0 luazero_bootstrap
xsamp busp busn sin sinb vrefp vrefn vcm vcmi sump sumn outp outn y3 y2 y1 y0 phs phsb phse phi phib cal_short rst rstb vdd vdig 0 luazero_sampler
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 sump sumn vrefp vrefn vcmi phse phi phib vdd vdig 0 luazero_trim_dac

* two SAR arrays tracking in every phase I, as in operation
vb0 zero 0 0
xarr1 cinp cinn outp outn sump sumn zero zero zero zero zero zero zero zero zero vdig phi phib phie zero zero zero rst
+ vrefp vrefn vcmi vdd vdig 0 luazero_sar_array
xarr2 cinp cinn outp outn sump sumn zero zero zero zero zero zero zero zero zero vdig phi phib phie zero zero zero rst
+ vrefp vrefn vcmi vdd vdig 0 luazero_sar_array

* wire loads of the top level
cwsp sump 0 30f
cwsn sumn 0 30f
cwop outp 0 40f
cwon outn 0 40f

* integrator and reference decoupling
xdecap vdd vdig vrefp vrefn vcm 0 luazero_decap
xop sumn sump outp outn outp outn cmc vcm phs phsb phi phib rst rstb vbp vbnc vdd 0 luazero_opamp
xbias ibias vcmi vbcomp vbp vbnc vdd 0 luazero_bias

.save v(clk) v(rst0) v(outp) v(outn)
