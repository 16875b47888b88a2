loop gains of the integrator with its phase-I load, differential and common mode
.param tvdd=1
* every node gets 1 Tohm to ground: the trim DAC and array plates that float in phase I then
* have a dc path, so each ac run's operating point converges by gmin stepping instead of
* falling back to a transient one with the loop-break inductors open; 1 Tohm against the
* smallest plate (about 4 fF) puts its pole near 40 Hz, far below the 1 kHz start of the sweep
.option rshunt=1e12
* klu: the default sparse solver put the current-injection ratio two orders of magnitude off
* on one extracted opamp at tt (47 dB of loop gain instead of 60 dB), and the figure moved with
* the pivot threshold
.option klu
* a first guess near the tt operating point: without it source stepping at tt settled on a
* second solution, with |T| of 0.0006 at 1 kHz, which the post rejects
.nodeset v(outp)=0.6 v(outn)=0.6 v(oap)=0.6 v(oan)=0.6 v(cmc)=0.82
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
xop sumn sump oap oan outp outn cmc vcm phs phsb phi phib rst rstb vbp vbnc vdd 0 luazero_opamp

* loop break at the output pins (Middlebrook): voltage injection in series, current injection
* at the junction, ammeters on both sides
vmap oap yp dc 0 ac 0
vman oan yn dc 0 ac 0
vmlp yp outp dc 0
vmln yn outn dc 0
izp 0 yp dc 0 ac 0
izn 0 yn dc 0 ac 0

* operating point only: the summing nodes and the cmfb node have no dc path of their own,
* so they are held through inductors that are open above a few hertz
lsp sump vcmi 1e9
lsn sumn vcmi 1e9
lcm cmc cmdc 1e9
bcm cmdc 0 v='v(vbp) + 30*((v(outp) + v(outn))/2 - v(vcm))'

.control
alter vmap acmag=0.5
alter vman acmag=0.5
alter vman acphase=180
ac dec 20 1k 2g
let tvdm = -(v(oap) - v(oan))/(v(yp) - v(yn))
alter vmap acmag=0
alter vman acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
alter izn acphase=180
ac dec 20 1k 2g
let tidm = -(i(vmap) - i(vman))/(i(vmlp) - i(vmln))
alter izp acmag=0
alter izn acmag=0
alter vmap acmag=0.5
alter vman acmag=0.5
alter vman acphase=0
ac dec 20 1k 2g
let tvcm = -(v(oap) + v(oan))/(v(yp) + v(yn))
alter vmap acmag=0
alter vman acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
alter izn acphase=0
ac dec 20 1k 2g
let ticm = -(i(vmap) + i(vman))/(i(vmlp) + i(vmln))
let tvdm = ac1.tvdm
let tidm = ac2.tidm
let tvcm = ac3.tvcm
set wr_singlescale
set wr_vecnames
wrdata stability.txt tvdm tidm tvcm ticm
.endc
.end
