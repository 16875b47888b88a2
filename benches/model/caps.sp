capacitor weights of the sampler, the three SAR arrays and the trim DAC into the summing nodes
* Each block sits in the state in which its charge reaches the integrator: the sampler and
* the trim DAC in phase I, the arrays dumping. An ac drive on one reference with every other
* plate on ac ground gives, in the current of a held summing node, the capacitance switched
* onto that reference. The bias block sets vcmi, so the switches sit at their own levels.
.param freq=100k
* Every node gets 1 Tohm to ground so that the floating plates have a dc path and each
* operating point converges by gmin stepping. Without it every operating point fell back to a
* transient one, which took nine tenths of the deck's time.
.option rshunt=1e12

* supplies and references
vsup vdd 0 {vdd}
vdig0 vdig 0 {vdig}
vrp vrefp 0 dc 0.93 ac 0
vrn vrefn 0 0.27
vcm0 vcm 0 0.6
vbsup bsup 0 {vdd}
ibias bsup ibias 10u
xbias ibias vcmi vbcomp vbp vbnc vdd 0 luazero_bias

* phase I held, reset off
vphs phs 0 0
vphsb phsb vdig 0
vphse phse 0 0
vphi phi vdig 0
vphib phib 0 0
vcal cal_short 0 0
vrst rst 0 0
vrstb rstb vdig 0
vzero zero 0 0

* code on the sampler and the arrays, trim code
vy3 y3 0 0
vy2 y2 0 0
vy1 y1 0 0
vy0 y0 0 0
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* summing nodes of each block held at vcmi through ammeters
esum sume 0 vcmi 0 1
vssp sume ssp 0
vssn sume ssn 0
vtsp sume tsp 0
vtsn sume tsn 0
vasp sume asp 0
vasn sume asn 0
vbsp sume bsp 0
vbsn sume bsn 0
vcsp sume csp 0
vcsn sume csn 0

* integrator outputs and array top-plate taps held at their levels, each with its own ac drive
vop outp 0 dc 0.6 ac 0
von outn 0 dc 0.6 ac 0
vacp acp 0 dc 0.32 ac 0
vacn acn 0 dc 0.32 ac 0
vbcp bcp 0 dc 0.32 ac 0
vbcn bcn 0 dc 0.32 ac 0
vccp ccp 0 dc 0.32 ac 0
vccn ccn 0 dc 0.32 ac 0

* sampler, its buses on vcm through its own calibration switches
xsamp busp busn sin sinb vrefp vrefn vcm vcmi ssp ssn outp outn y3 y2 y1 y0 phs phsb phse phi phib
+ cal_short rst rstb vdd vdig 0 luazero_sampler

* trim DAC
xtrim t6 t5 t4 t3 t2 t1 t0 tsp tsn vrefp vrefn vcmi phse phi phib vdd vdig 0 luazero_trim_dac

* arrays: bits from y, dump closed; the compare switch joins the top plates to the taps
xarra acp acn outp outn asp asn y3 y2 y1 y0 zero zero zero zero zero vdig zero vdig zero cmpa dmpa zero zero
+ vrefp vrefn vcmi vdd vdig 0 luazero_sar_array
xarrb bcp bcn outp outn bsp bsn y3 y2 y1 y0 zero zero zero zero zero vdig zero vdig zero cmpa dmpa zero zero
+ vrefp vrefn vcmi vdd vdig 0 luazero_sar_array
xarrc ccp ccn outp outn csp csn y3 y2 y1 y0 zero zero zero zero zero vdig zero vdig zero cmpa dmpa zero zero
+ vrefp vrefn vcmi vdd vdig 0 luazero_sar_array
vcmpa cmpa 0 0
vdmpa dmpa 0 {vdig}

* comparator side of the converting pair's top plates: the comparator as the top level
* connects it, its wire load and the compare switch of the array that is not converting
ecin cind 0 vcmi 0 1
vcinp cind cinp dc 0 ac 0
vcinn cind cinn dc 0 ac 0
xcmp cinp cinn clkc cop con valid vbcomp vcmi zero vdd 0 luazero_comparator
vclkc clkc 0 0
cw_cinp cinp 0 10f
cw_cinn cinn 0 10f
xmoffp cinp zero sume 0 sg13_lv_nmos w=2u l=0.13u
xmoffn cinn zero sume 0 sg13_lv_nmos w=2u l=0.13u

.control
let omega = 2*pi*$&freq
let level = $&vdig
alter vrp acmag = 1

* one-hot codes: group k of the p side, and the n side less group k, on vrefp
foreach code 0 1 2 4 8
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  let v3 = level*b3
  let v2 = level*b2
  let v1 = level*b1
  let v0 = level*b0
  alter vy3 dc = $&v3
  alter vy2 dc = $&v2
  alter vy1 dc = $&v1
  alter vy0 dc = $&v0
  ac lin 1 $&freq $&freq
  let cs_p = abs(imag(i(vssp)))/omega
  let cs_n = abs(imag(i(vssn)))/omega
  let ca_p = abs(imag(i(vasp)))/omega
  let ca_n = abs(imag(i(vasn)))/omega
  let cb_p = abs(imag(i(vbsp)))/omega
  let cb_n = abs(imag(i(vbsn)))/omega
  let cc_p = abs(imag(i(vcsp)))/omega
  let cc_n = abs(imag(i(vcsn)))/omega
  echo "code $code cs $&cs_p $&cs_n a $&ca_p $&ca_n b $&cb_p $&cb_n c $&cc_p $&cc_n"
end

* one-hot trim codes: bit b of the p side reaches the n summing node
alter vy3 dc = 0
alter vy2 dc = 0
alter vy1 dc = 0
alter vy0 dc = 0
foreach bit -1 0 1 2 3 4 5 6
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  alter vt4 dc = 0
  alter vt5 dc = 0
  alter vt6 dc = 0
  if $bit >= 0
    alter vt$bit dc = $&level
  end
  ac lin 1 $&freq $&freq
  let tp = abs(imag(i(vtsn)))/omega
  let tn = abs(imag(i(vtsp)))/omega
  echo "trim $bit $&tp $&tn"
end

* integrating capacitors, from the outputs into the sampler's summing nodes
alter vrp acmag = 0
alter vop acmag = 1
alter von acmag = 1
ac lin 1 $&freq $&freq
let cfp = abs(imag(i(vssp)))/omega
let cfn = abs(imag(i(vssn)))/omega
echo "cf $&cfp $&cfn"

* array top plates with their parasitics, dump open and compare closed
alter vop acmag = 0
alter von acmag = 0
alter vdmpa dc = 0
alter vcmpa dc = $&level

alter vacp acmag = 1
alter vacn acmag = 1
alter vbcp acmag = 1
alter vbcn acmag = 1
alter vccp acmag = 1
alter vccn acmag = 1
ac lin 1 $&freq $&freq
let tap = abs(imag(i(vacp)))/omega
let tan = abs(imag(i(vacn)))/omega
let tbp = abs(imag(i(vbcp)))/omega
let tbn = abs(imag(i(vbcn)))/omega
let tcp = abs(imag(i(vccp)))/omega
let tcn = abs(imag(i(vccn)))/omega
echo "top a $&tap $&tan b $&tbp $&tbn c $&tcp $&tcn"

* comparator side, driven differentially, reset and then evaluating
alter vacp acmag = 0
alter vacn acmag = 0
alter vbcp acmag = 0
alter vbcn acmag = 0
alter vccp acmag = 0
alter vccn acmag = 0
alter vcinp acmag = 1
alter vcinn acmag = 1
alter vcinn acphase = 180
foreach state 0 1
  let clock = level*$state
  alter vclkc dc = $&clock
  ac lin 1 $&freq $&freq
  let cinp = abs(imag(i(vcinp)))/omega
  let cinn = abs(imag(i(vcinn)))/omega
  echo "cin $state $&cinp $&cinn"
end
.endc
.csparam freq={freq}
.csparam vdig={vdig}
.end
