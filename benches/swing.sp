integrator gain and output swing at its full-scale state, phase I held
.param wfs=0.73
* the common-mode source below stands for the switched-capacitor cmfb at dc: once the refresh
* has settled the sense capacitors hold vcm - vbp, so cmc sits exactly that far below the
* output common mode
.option rshunt=1e12
.nodeset v(outp)=0.6 v(outn)=0.6 v(cmc)=0.82
+ v(xop.o1p)=0.34 v(xop.o1n)=0.34 v(xop.xp)=0.17 v(xop.xn)=0.17
+ v(xop.tail)=0.75 v(xop.ap)=0.55 v(xop.an)=0.55

* supplies and references
vsup vdd 0 {vdd}
vdig0 vdig 0 {vdig}
vrp vrefp 0 0.93
vrn vrefn 0 0.27
vcm0 vcm 0 0.6
vbsup bsup 0 {vdd}
ibias bsup ibias 10u
rip vcm vinp 500
rin vcm vinn 500
vcal cal_short 0 0

* phase I held, code 8 on Cs
vphs phs 0 0
vphsb phsb 0 {vdig}
vphse phse 0 0
vphi phi 0 {vdig}
vphib phib 0 0
vphie phie 0 {vdig}
vrst rst 0 0
vrstb rstb 0 {vdig}
vy3 y3 0 {vdig}
vy2 y2 0 0
vy1 y1 0 0
vy0 y0 0 0

.include benches/phase_i_load.inc
xop sumn sump outp outn outp outn cmc vcm phs phsb phi phib rst rstb vbp vbnc vdd 0 luazero_opamp

* open loop at dc: a differential input around vcmi, swept
vdiff din 0 0
esp sump vcmi din 0 -0.5
esn sumn vcmi din 0 0.5
bcm cmc 0 v='v(vbp) + (v(outp) + v(outn))/2 - v(vcm)'

.control
dc vdiff -4m 4m 2u
let w = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
let gain = deriv(w)

* the input at which the output crosses zero and each full-scale state
meas dc vin_mid find v(din) when w=0
meas dc vin_top find v(din) when w=$&wfs
meas dc vin_bottom find v(din) when w=-$&wfs
meas dc gain_mid find gain when w=0
meas dc gain_top find gain when w=$&wfs
meas dc gain_bottom find gain when w=-$&wfs
meas dc out_high_v find v(outp) when w=$&wfs
meas dc out_low_v find v(outp) when w=-$&wfs
meas dc cm_top_v find cm when w=$&wfs
meas dc cm_bottom_v find cm when w=-$&wfs
meas dc cm_mid_v find cm when w=0

* worst of the two full-scale states
let gain_mid_db = db(abs(gain_mid))
let gain_low = abs(gain_top)
if abs(gain_bottom) < gain_low
  let gain_low = abs(gain_bottom)
end
let gain_ratio_pct = 100*gain_low/abs(gain_mid)
let cm_shift = abs(cm_top_v - cm_mid_v)
if abs(cm_bottom_v - cm_mid_v) > cm_shift
  let cm_shift = abs(cm_bottom_v - cm_mid_v)
end
let cm_shift_mv = 1e3*cm_shift
print gain_mid_db gain_ratio_pct cm_shift_mv
.endc
.csparam wfs={wfs}
.end
