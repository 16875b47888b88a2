input-referred offset of the integrator with its phase-I load, input shorted, trim at code 64
* After reset and two settling clocks at codes 8 and 7, eight clocks run codes 8 8 7 7 7 7 8 8,
* whose levels cancel and whose states lie symmetric about zero, so the integrator's leak
* cancels too and the output's change over the eight clocks is eight times the offset.
.param tclk=312.5n tramp=1u first={6.5*tclk} edge=0.2n
.param ts1={first + 1.25*tclk} ts2={first + 2.25*tclk} ts3={first + 3.25*tclk}
.param ts5={first + 5.25*tclk} ts9={first + 9.25*tclk}
.param tstart={first + 3.2*tclk} tend={first + 11.2*tclk} tstop={first + 11.3*tclk}
.option reltol=1e-4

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

* reset through the first slot, then the code sequence, each change in phase S
vrst rst0 0 pwl(0 0 {tramp} {vdig} {ts1} {vdig} {ts1 + edge} 0)
vrstb rstb0 0 pwl(0 0 {ts1} 0 {ts1 + edge} {vdig})
rrst rst0 rst 1k
crst rst 0 50f
rrstb rstb0 rstb 1k
crstb rstb 0 50f
vy3 y3 0 pwl(0 0 {tramp} {vdig} {ts2} {vdig} {ts2 + edge} 0 {ts3} 0 {ts3 + edge} {vdig}
+ {ts5} {vdig} {ts5 + edge} 0 {ts9} 0 {ts9 + edge} {vdig})
vy2 y2 0 pwl(0 0 {ts2} 0 {ts2 + edge} {vdig} {ts3} {vdig} {ts3 + edge} 0
+ {ts5} 0 {ts5 + edge} {vdig} {ts9} {vdig} {ts9 + edge} 0)
vy1 y1 0 pwl(0 0 {ts2} 0 {ts2 + edge} {vdig} {ts3} {vdig} {ts3 + edge} 0
+ {ts5} 0 {ts5 + edge} {vdig} {ts9} {vdig} {ts9 + edge} 0)
vy0 y0 0 pwl(0 0 {ts2} 0 {ts2 + edge} {vdig} {ts3} {vdig} {ts3 + edge} 0
+ {ts5} 0 {ts5 + edge} {vdig} {ts9} {vdig} {ts9 + edge} 0)

* trim at code 64
vt6 trim6 0 pwl(0 0 {tramp} {vdig})
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* clock phases from the product's own generator
xclk clk phs phsb phse phseb phi phib phie phieb vdig 0 luazero_clockgen

* sampler, bootstraps, trim DAC
xbootp vinp busp sin sinb vdd 0 luazero_bootstrap
xbootn vinn busn sin sinb vdd 0 luazero_bootstrap
xsamp busp busn sin sinb vrefp vrefn vcm vcmi sump sumn outp outn y3 y2 y1 y0 phs phsb phse phi phib
+ cal_short rst rstb vdd vdig 0 luazero_sampler
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 sump sumn vrefp vrefn vcmi phse phi phib vdd vdig 0
+ luazero_trim_dac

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

.save v(outp) v(outn)
.control
tran 1n $&tstop 0 10n
meas tran outp_start find v(outp) at=$&tstart
meas tran outn_start find v(outn) at=$&tstart
meas tran outp_end find v(outp) at=$&tend
meas tran outn_end find v(outn) at=$&tend
let w_start = outp_start - outn_start
let w_end = outp_end - outn_end
echo "integrator $&w_start $&w_end 8"
.endc
.csparam tstart={tstart}
.csparam tend={tend}
.csparam tstop={tstop}
.end
