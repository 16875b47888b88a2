sine tracking and power of the whole modulator, -4 dBFS at 9.1 kHz
.param tclk=312.5n tramp=2u tfirst={8.5*tclk} trel={11.5*tclk + 20n} nstart=16 nwin=128
.param tstop={trel + (nstart + nwin + 1)*tclk}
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

* -4 dBFS sine (0.3786 V differential peak) from a 500 ohm source, rising from zero at reset release
vcmin cmi0 0 pwl(0 0 {tramp} 0.6)
vip0 ip0 cmi0 sin(0 0.18929 9.1k {trel} 0)
vin0 in0 cmi0 sin(0 -0.18929 9.1k {trel} 0)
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

.save v(code3) v(code2) v(code1) v(code0) v(clk) v(rst_n) v(ip0) v(in0) i(vsup) i(vdig0)

* power over the window, bench references and clock excluded; measured in the control
* section before linearize, because ngspice evaluates .meas lines a second time at the end of
* the run, on the linearized plot, which holds no supply current, and prints power_uw failed
.control
tran 1n $&tstop 0 10n
rusage time
meas tran idd avg i(vsup) from=$&twin0 to=$&twin1
meas tran idig avg i(vdig0) from=$&twin0 to=$&twin1
let power_uw = -(idd*$&vsupply + idig*$&vdigital)*1e6
print power_uw
linearize v(clk) v(rst_n) v(code3) v(code2) v(code1) v(code0) v(ip0) v(in0)
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(clk) v(rst_n) v(code3) v(code2) v(code1) v(code0) v(ip0) v(in0)
.endc
.csparam tstop={tstop}
.csparam twin0={trel + nstart*tclk}
.csparam twin1={trel + (nstart + nwin)*tclk}
.csparam vsupply={vdd}
.csparam vdigital={vdig}
.end
