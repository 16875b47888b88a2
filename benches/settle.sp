integrator settling: a 200 mV output step from a Cs charge transfer at code 8, phase-I load
.param tclk=312.5n tramp=1u
.param trel={6.75*tclk} tstop={8.2*tclk}
.options reltol=1e-4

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

* input 0.244 V differential, so x - y(8) = 0.2 V
vip0 ip0 0 pwl(0 0 {tramp} 0.722)
vin0 in0 0 pwl(0 0 {tramp} 0.478)
rip ip0 vinp 500
rin in0 vinn 500
vcal cal_short 0 0
vy3 y3 vdig 0
vy2 y2 0 0
vy1 y1 0 0
vy0 y0 0 0

* clock and reset; reset falls in the S phase before the measured I phase
vclk clk0 0 pulse(0 {vdig} {4.5*tclk} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 {tramp} {vdig} {trel} {vdig} {trel + 1n} 0)
vrstb rstb0 0 pwl(0 0 {trel} 0 {trel + 1n} {vdig})
rrst rst0 rst 1k
crst rst 0 50f
rrstb rstb0 rstb 1k
crstb rstb 0 50f
xclk clk phs phsb phse phseb phi phib phie phieb vdig 0 luazero_clockgen

.include benches/phase_i_load.inc
xop sumn sump outp outn outp outn cmc vcm phs phsb phi phib rst rstb vbp vbnc vdd 0 luazero_opamp

.save v(rst0) v(phi) v(phie) v(outp) v(outn) v(xarr1.gp3) v(xarr1.gn3)
.control
tran 0.1n $&tstop 0 0.5n
linearize v(rst0) v(phi) v(phie) v(outp) v(outn) v(xarr1.gp3) v(xarr1.gn3)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(rst0) v(phi) v(phie) v(outp) v(outn) v(xarr1.gp3) v(xarr1.gn3)
.endc
.csparam tstop={tstop}
.end
