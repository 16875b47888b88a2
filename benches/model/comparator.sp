comparator offset, from a staircase of the differential input over clocked decisions
* Each step of 0.25 mV holds for one comparator clock of 10 ns, evaluated in its high half.
* The offset is the middle of the step where the decision turns.
* At reltol 1e-3 the decisions within 1 mV of the turn came out in no order; 1e-5 gives one
* clean turn.
.option reltol=1e-5
.param period=10n steps=65 dmax=8m
.param dstep={2*dmax/(steps - 1)}
.param tstart=200n
.param tstop={tstart + steps*period}

* supplies and bias
vsup vdd 0 {vdd}
vbsup bsup 0 {vdd}
ibias bsup ibias 10u
xbias ibias vcmi vbcomp vbp vbnc vdd 0 luazero_bias

* differential staircase about vcmi, each step taken while the comparator resets
einp inpx 0 vcmi 0 1
einn innx 0 vcmi 0 1
bdp inp0 inpx v='0.5*(-dmax + dstep*max(0, min(steps - 1, floor((time - tstart + 0.25*period)/period))))'
bdn inn0 innx v='-0.5*(-dmax + dstep*max(0, min(steps - 1, floor((time - tstart + 0.25*period)/period))))'
rip inp0 inp 1k
rin inn0 inn 1k

* comparator clock, high for evaluation in the second half of each step
vclk clk0 0 pulse(0 {vdd} {tstart + period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
rclk clk0 clkc 50
vph phseb 0 0

xcmp inp inn clkc outp outn valid vbcomp vcmi phseb vdd 0 luazero_comparator
cop outp 0 5f
con outn 0 5f

.control
tran 0.1n $&tstop 0 0.5n
let k = 0
while k < $&steps
  let t = $&tstart + (k + 0.95)*$&period
  meas tran op find v(outp) at=$&t
  meas tran on find v(outn) at=$&t
  echo "k $&k $&op $&on"
  let k = k + 1
end
echo "comparator $&steps $&dstep $&dmax"
.endc
.csparam steps={steps}
.csparam period={period}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam dstep={dstep}
.csparam dmax={dmax}
.end
