opamp gain against the output state, offset and input noise, phase I held
* The inputs are fed back around vcmi from the opposite outputs for the operating point only,
* through inductors that are open at every swept frequency, so the operating point holds the
* offset at the inputs and the ac run sees the open loop. The feedback holds the differential
* output at v(state) plus the offset. 2.2 pf on each output stands in for the integrator's
* phase-I load.

* supplies and references
vsup vdd 0 {vdd}
vcm0 vcm 0 0.6
vbsup bsup 0 {vdd}
ibias bsup ibias 10u
xbias ibias vcmi vbcomp vbp vbnc vdd 0 luazero_bias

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

* operating-point feedback, and the cmfb node held near its switched level
lfp inp fbp 1e9
lfn inn fbn 1e9
bfp fbp 0 v='v(vcmi) - (v(outp) - v(outn) - v(state))/2'
bfn fbn 0 v='v(vcmi) + (v(outp) - v(outn) - v(state))/2'
vstate state 0 0
lcm cmc cmdc 1e9
* clamped to the rails, as in the opamp's own bench: unclamped, a small change of the bias
* currents lets the operating point settle with cmc above vdd and the outputs at a rail
bcm cmdc 0 v='min(max(v(vbp) + 30*((v(outp) + v(outn))/2 - v(vcm)), 0), v(vdd))'

.control
op
let offset = v(inp) - v(inn)
let outdiff = v(outp) - v(outn)
echo "offset $&offset $&outdiff"

* unity-gain frequency, swept only around it
ac dec 20 10meg 1g
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac ugf_hz when gain_db=0 fall=1
echo "unity $&ugf_hz"

* gain and phase at 10 Hz over the integrator's range; a phase near 180 degrees is a
* reversed gain
foreach level -0.73 -0.5 -0.25 0 0.25 0.5 0.73
  alter vstate dc = $level
  ac lin 1 10 10
  let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
  let magnitude = mag(gain)
  let phase = 180/pi*ph(gain)
  echo "state $level $&magnitude $&phase"
end
alter vstate dc = 0

* input-referred noise density in the thermal region, referred to the one-sided drive
noise v(outp,outn) vacp lin 1 1meg 1meg
let density = inoise_spectrum
echo "noise $&density"
.endc
.end
