open-loop differential response of the opamp alone, phase I held
* a fixed 2.2 pf on each output stands in for the integrator's phase-I load
* the phase margin is 180 deg plus the phase of A where |A| times the phase-I feedback factor
* 0.44 is one
.param beta=0.44

* supplies and references
vsup vdd 0 {vdd}
vcm0 vcm 0 0.6

* biases from the devices of luazero_bias, at the same sizes, so that they track the corner
* as they do in the modulator
vbsup bsup 0 {vdd}
ibias bsup ibias 10u
xref ibias ibias 0 0 sg13_lv_nmos w=2u l=4u m=5
xps vbp ibias 0 0 sg13_lv_nmos w=2.5u l=4u
xpd vbp vbp vdd vdd sg13_lv_pmos w=9u l=0.13u
xms vcmi vbp vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xmd vcmi vcmi 0 0 sg13_lv_nmos w=2.5u l=2u
xns vbnc vbp vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xnd vbnc vbnc 0 0 sg13_lv_nmos w=1u l=4u

* phase I held
vphs phs 0 0
vphsb phsb 0 {vdd}
vphi phi 0 {vdd}
vphib phib 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

xop inp inn outp outn outp outn cmc vcm phs phsb phi phib rst rstb vbp vbnc vdd 0 luazero_opamp
clp outp 0 2.2p
cln outn 0 2.2p

* differential drive
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
ccp acp inp 1
ccn acn inn 1

* the inputs and cmc are held for the operating point only, through inductors that are open at
* every swept frequency, and each input is fed back around vcmi from the opposite output
lfp inp fbp 1e9
lfn inn fbn 1e9
bfp fbp 0 v='v(vcmi) - (v(outp) - v(outn))/2'
bfn fbn 0 v='v(vcmi) + (v(outp) - v(outn))/2'
lcm cmc cmdc 1e9
* the cmfb source is clamped to the rails because, unclamped, a small change of the bias
* currents let the operating point settle with cmc far above vdd and the outputs at a rail
bcm cmdc 0 v='min(max(v(vbp) + 30*((v(outp) + v(outn))/2 - v(vcm)), 0), v(vdd))'

.control
ac dec 20 10 2g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
let loop_db = -db($&beta)

meas ac gain_low find gain_db at=10
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_loop find phase_deg when gain_db=$&loop_db fall=1

let dc_gain_db = gain_low
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_loop
print dc_gain_db ugf_mhz pm_deg
.endc
.csparam beta={beta}
.end
