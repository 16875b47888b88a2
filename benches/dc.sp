dc accuracy and start-up of the whole modulator, +0.3 V differential input
.param tclk=312.5n tramp=2u tfirst={8.5*tclk} trel={11.5*tclk + 20n} nrecord=160
.param tstop={trel + (nrecord + 1)*tclk}
.option klu

.include cells/luazero.spice

* supplies and references ramp up from zero with reset held
vsup sup 0 pwl(0 0 {tramp} {vdd})
vdig0 dig0 0 pwl(0 0 {tramp} {vdig})
rsup sup vdd 0.5
rdig dig0 vdig 0.5
vrp0 rp0 0 pwl(0 0 {tramp} 0.93)
vrn0 rn0 0 pwl(0 0 {tramp} 0.27)
vcm0 cm0 0 pwl(0 0 {tramp} 0.6)
rrp rp0 vrefp 10
rrn rn0 vrefn 10
rcm cm0 vcm 10
vbsup bsup 0 pwl(0 0 {tramp} {vdd})
ibias bsup ibias pwl(0 0 {tramp} 10u)

* +0.3 V differential input from a 500 ohm source
vip0 ip0 0 pwl(0 0 {tramp} 0.75)
vin0 in0 0 pwl(0 0 {tramp} 0.45)
rip ip0 vinp 500
rin in0 vinn 500

* clock once the supplies are up; reset released 20 ns into a phase S
vclk clk0 0 pulse(0 {vdig} {tfirst} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 {trel} 0 {trel + 1n} {vdig})
rrst rst0 rst_n 50

* calibration off, trim at its zero code
vcal cal_short 0 0
vt6 trim6 0 {vdig}
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xdut vinp vinn vrefp vrefn vcm ibias clk rst_n cal_short trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code3 code2 code1 code0 vdd vdig 0 luazero

.save v(code3) v(code2) v(code1) v(code0) v(clk) v(rst_n) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.phs) v(xdut.done)
+ v(xdut.phi) v(xdut.outp) v(xdut.outn)
.control
tran 1n $&tstop 0 10n
rusage time

* integrator output at reset release
meas tran reset_outp find v(xdut.outp) at=$&trel
meas tran reset_outn find v(xdut.outn) at=$&trel
let reset_out_diff_mv = (reset_outp - reset_outn)*1e3
let reset_out_cm_v = (reset_outp + reset_outn)/2
print reset_out_diff_mv reset_out_cm_v

linearize v(clk) v(rst_n) v(code3) v(code2) v(code1) v(code0) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.phs) v(xdut.done) v(xdut.phi) v(xdut.outp) v(xdut.outn)
set wr_singlescale
set wr_vecnames
wrdata dc.txt v(clk) v(rst_n) v(code3) v(code2) v(code1) v(code0) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.phs) v(xdut.done) v(xdut.phi) v(xdut.outp) v(xdut.outn)
.endc
.csparam tstop={tstop}
.csparam trel={trel}
.end
