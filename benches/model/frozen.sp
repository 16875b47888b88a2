opamp noise left on the summing nodes at the ends of phases I and S
* Each noise analysis reads every generator of the network on the top plates that leave the
* summing nodes at the end of the phase (Cs in phase I, the dumping array in phase S), behind
* their switches. The extraction keeps the opamp's own generators, so the switches' kT/C, which
* the model holds apart, is not counted twice. A source in series with the opamp's inp pin is
* the analysis input, and an ac run through it gives the feedback factor.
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
xbias ibias vcmi vbcomp vbp vbnc vdd 0 luazero_bias
rbp vcm busp 1k
rbn vcm busn 1k
vcal cal_short 0 0
vrst rst 0 0
vrstb rstb vdig 0
vzero zero 0 0

* phase I first
vphs phs 0 0
vphsb phsb 0 {vdig}
vphse phse 0 0
vphi phi 0 {vdig}
vphib phib 0 0

* code 8 on Cs and the arrays, trim at code 64
vy3 y3 0 {vdig}
vy2 y2 0 0
vy1 y1 0 0
vy0 y0 0 0
vt6 t6 0 {vdig}
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xsamp busp busn sin sinb vrefp vrefn vcm vcmi sump sumn outp outn y3 y2 y1 y0 phs phsb phse phi phib
+ cal_short rst rstb vdd vdig 0 luazero_sampler
xtrim t6 t5 t4 t3 t2 t1 t0 sump sumn vrefp vrefn vcmi phse phi phib vdd vdig 0 luazero_trim_dac

* arrays a and b track in phase I and dump in phase S, b with swapped plates; c holds its code
xarra cinp cinn outp outn sump sumn y3 y2 y1 y0 y3 y2 y1 y0 zero vdig trk trkb trke zero dmpa zero zero
+ vrefp vrefn vcmi vdd vdig 0 luazero_sar_array
xarrb cinp cinn outp outn sump sumn y3 y2 y1 y0 y3 y2 y1 y0 vdig zero trk trkb trke zero zero dswb zero
+ vrefp vrefn vcmi vdd vdig 0 luazero_sar_array
xarrc cinp cinn outp outn sump sumn y3 y2 y1 y0 y3 y2 y1 y0 vdig zero zero vdig zero zero zero zero zero
+ vrefp vrefn vcmi vdd vdig 0 luazero_sar_array
vtrk trk 0 {vdig}
vtrkb trkb 0 0
vtrke trke 0 {vdig}
vdmpa dmpa 0 0
vdswb dswb 0 0
rcinp cinp vcmi 1meg
rcinn cinn vcmi 1meg

vnz sumn opin dc 0 ac 0
xop opin sump outp outn outp outn cmc vcm phs phsb phi phib rst rstb vbp vbnc vdd 0 luazero_opamp

* estimated wire loads of the top level
cw_sump sump 0 30f
cw_sumn sumn 0 30f
cw_outp outp 0 40f
cw_outn outn 0 40f

* operating point only: differential feedback onto the summing nodes and the cmfb node near
* its switched level, each through an inductor that is open at every swept frequency
lfn sumn fbn 1e9
lfp sump fbp 1e9
bfn fbn 0 v='v(vcmi) - (v(outp) - v(outn))/2'
bfp fbp 0 v='v(vcmi) + (v(outp) - v(outn))/2'
lcm cmc cmdc 1e9
bcm cmdc 0 v='min(max(v(vbp) + 30*((v(outp) + v(outn))/2 - v(vcm)), 0), v(vdd))'

.control
let level = $&vdig
alter vnz acmag = 1
ac lin 1 100k 100k
let sum = mag(v(sump) - v(sumn))
let out = mag(v(outp) - v(outn))
echo "transfer i $&sum $&out"
alter vnz acmag = 0
echo "network i"
noise v(xsamp.ctp,xsamp.ctn) vnz dec 10 100k 10g 1
print all
echo "end i"

* phase S: Cs and the trim off the summing nodes, a dumping straight and b swapped
alter vphs dc = $&level
alter vphsb dc = 0
alter vphse dc = $&level
alter vphi dc = 0
alter vphib dc = $&level
alter vtrk dc = 0
alter vtrkb dc = $&level
alter vtrke dc = 0
alter vdmpa dc = $&level
alter vdswb dc = $&level
alter vnz acmag = 1
ac lin 1 100k 100k
let sum = mag(v(sump) - v(sumn))
let out = mag(v(outp) - v(outn))
echo "transfer s $&sum $&out"
alter vnz acmag = 0
echo "network s"
noise v(xarra.topp,xarra.topn) vnz dec 10 100k 10g 1
print all
echo "end s"
.endc
.csparam vdig={vdig}
.end
