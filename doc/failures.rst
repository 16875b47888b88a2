Design failures
===============

Each entry is a failure met while building Luazero, with its cause and the fix.

Bootstrap switch lost its boost every other cycle
-------------------------------------------------

At ss_cold the gate-source voltage of the input switch fell to 0.60 V on alternate cycles.
At turn-off the bottom plate of the boost capacitor dropped by the input voltage and pulled the
control node of the boost PMOS below ground, so that device stayed on while the gate was being
discharged and drained the top plate to 0.6 V. A small long PMOS from the top plate to the
control node, gated by the phase, now lifts the control node at turn-off. The gate-source
voltage is held between 0.84 and 1.14 V at every corner (block transient in the scratch run of
``luazero_bootstrap``, schematic).

Settling read the kick of the array top-plate switches
------------------------------------------------------

The first settle bench took its final value 1 ns before phase I ended and read 147 ns at tt.
The early phase opens the tracking arrays' top-plate switches about 1 ns before phase I ends,
and their charge kicks the outputs by 4 mV. The arrays sample at that edge, so the bench now
measures settling up to the falling edge of the early phase; it reads 34 ns at tt (settle
bench, schematic).

Trim steps biased by the integrator leak
----------------------------------------

The trim bench's integrator drifts by about 62 mV a clock while it holds the code-8 transfer,
and the opamp's finite gain makes the change per clock depend on the output level by about
-700 ppm of the level. Steps within a group read 15 % high and steps across groups up to 50 %
low. The bench now starts with a group that holds one code at four levels, which gives the
leak, and removes it from every clock before the steps are taken.

Trim bench steps from the trapezoidal method
--------------------------------------------

With ``method=trap`` the per-clock changes of the trim bench scattered by about 1 mV, three
times the step. The benches use ``method=gear``.

Comparator clock oscillated through the whole of reset
------------------------------------------------------

In the first SAR logic the engine tokens were held in reset together with the rest, but the
comparator clock was not, so the comparator and its valid delay formed a ring oscillator for
the whole S phase of every clock in reset. That cost about 2,500 time points in 170 ns. The
compare enable is now gated by ``rst_n``.

Track and reference switches conducted together
------------------------------------------------

The first SAR array turned its reference switches off one gate delay after the track
transmission gates turned on, so at every start of phase I the opamp outputs were shorted to
vrefp or vrefn for about 100 ps. The reference switches were then released by
``nor(trk, trke)``, from the early edge of tracking to its late edge.

That break-before-make was lost when the arrays moved to local reference rails. The rail
switches opened on trk and trkb while every bit was forced to 1, but at the end of phase I
railp reconnected to vrefp on the falling trk, one inverter delay before trkb turned off the
PMOS halves of the track switches, so outp was pulled towards 0.93 V through the array just
before Cs opened. railp now reaches vrefp through two PMOS in series: one gated by trk opens
the rail as soon as tracking starts, and one gated by an inverter behind trkb closes it only
after both halves of every track switch are off. railn reconnects on trkb itself, which turns
the PMOS halves off on the same edge, after trk has turned the NMOS halves off.

Tracking error read past the sampling edge
------------------------------------------

At ff_cold the early phase I falls only 25 ps before phase I, closer than the 0.1 ns grid of the
settle bench's record, so the bench read the array bottom plates after they had left the
outputs and reported 410 mV. It now reads the tracking error 1 ns before the sampling edge
(0.44 mV at ss_cold on a 200 mV step, ``signoff sim`` of the settle bench on the cells of this
issue; an earlier figure of 45 uV in these notes was stale). The 25 ps between the two edges at ff_cold was thin for bottom-plate sampling.
The clock generator that replaced that cell leads by at least 0.37 ns at ff_cold (clockgen
bench, schematic).

Whole-circuit transients stopped with 'timestep too small'
-----------------------------------------------------------

The dc and sine decks stopped at the first clock edges after reset, and the trim deck after 2 to
40 us. ngspice reported 'trouble with node vdd', but that is only the first free node of the
matrix. The kit's PSP103 is loaded through OSDI without Newton limiting, so a large Newton step
makes it return NaN, and every retry at a smaller step starts again from the NaN iterate. Two
things led the iterates there and are removed, and a third stop remains:

- The clock generator made its non-overlap from analog hold ramps, a long-channel NMOS
  discharging 53 fF into a NOR input. While a ramp crossed the NOR threshold the iterates in the
  delay chain reached -10 V and +89 V. ``luazero_clockgen`` now takes its gaps from a line of
  three delay cells and has no capacitors and no long-channel devices of its own.
- ``chgtol=1e-12`` switched off truncation-error control on femtofarad nodes, so floating nodes
  inside standard-cell stacks drifted to -1 V and +2.6 V and phase edges came out early. The
  option is gone and the default holds.
- With the gate-only clock generator in place the dc deck still stopped at the first rising
  clock edge after reset with 1 ns clock edges from the bench, and at the eleventh to
  thirteenth rising edge with 0.2 ns edges, each time on the first step after the edge's
  breakpoint. ``rshunt=1e10``, ``cshunt=1e-15``, ``itl4=50``, ``maxord=1``, a 5 ns largest
  step and a run without KLU each left the stop at one of those two edges. A clock without
  breakpoints (a tanh of a sine) stopped on the first falling edge.

With 0.5 ns clock edges, as an on-chip clock buffer gives them, the dc deck at tt converts for
42 clocks after reset and stops on the first step after the 43rd rising edge (16.72 us). Edges
of 0.3 ns, a 5 ns largest step, or a reset released one clock later each stop it at 15.47 us,
and 0.7 ns edges at 4.53 us. The sine deck at tt stopped the same way 105 clocks after reset
(36.41 us). Up to the stop the codes and the role rotation are right. After the trim DAC's
select nets got their wire loads, the clean-clone run stopped the dc deck 38 clocks after reset
at tt (15.47 us), 42 at ss_hot, 38 at ff_cold and at the reset release at ss_cold.

Cause, shown with the Newton-limiting shim (README, "Simulator aid"): the same dc deck, with the
same cells, options and corner libraries, run through the shim, which evaluates the kit's own
PSP103 at node voltages clamped to -1.5 V to 2.7 V and counts the clamps. In the first three
clocks after reset, where the first 3,000 clamps were traced, the Newton iterates left the
rails by volts at every rising and falling clock edge: at the second rising edge after reset
phie went to +4.05 V and phieb to -5.9 V, and inner nodes of the SAR logic's track-enable
gates to +9 V, 0.37 ns after the bench's clock started to rise; over the whole record the iterates reached
-240 V and +417 V. With the clamp the run went past 16.72 us and completed its 145 clocks, no
accepted time point had a clamped last evaluation, and the record converted as the stopped
one had (start-up at once, 0.385 % FS, role rotation right). Without limiting, where such an
iterate lands decides whether PSP103 returns NaN, which is why every option and edge time only
moved the stop. The stop is the simulator's missing limiting, not the circuit: the rows that
need the whole record stand in ``signoff/pending`` with reasons that start with 'tool:', and the
shim's runs in ``make check`` give their figures.

The stop points keep moving with the netlist. In the clean-clone run of ea6b22d the sine deck
ran to the end under signoff (0.124 % FS, 183 uW) and the dc deck at tt was still running when
its 40 minutes ended, so the sine rows left the pending list and the dc deck got 75 minutes. The
trim DAC's wider drivers (2aa1fec) then stopped the sine deck at 15.47 us again, and the sine
rows went back on the list with the shim's sine run back in CI.

The comparator inputs, which floated after the last decision and were kicked 0.4 V below
ground by the input pair's reset, are now held at vcmi outside phase S. That change alone did
not move the stop.

CPU time per clock
------------------

The first cut took about 86 CPU-s a clock for the clock generator, SAR logic and comparator
alone. A six-gate busy loop led each of the four decisions, and the logic held 778
transistors. The SAR logic now has one delay gate in the comparator loop, a five-flop register
that reads as the DAC code (decided bits, trial bit, zeros and a done marker), a two-flop role
ring and 510 transistors. The SAR arrays and the sampler drive their bottom plates from local
reference rails, which takes the break-before-make gates out of every bit.

The kit's flip-flops and latches were still 316 of those 510 transistors, and every one is a
model instance that is evaluated at every Newton iteration. The register, the role ring and the
output latches are now drawn from transistors (20 for a flip-flop with reset, 10 for a latch),
which brings the logic to 378 transistors and the whole circuit to 963. A short scratch dc run
of the schematic at tt through the shim (ramp, reset and 21 clocks, both versions at once on
the machine) took 667 CPU-s against 774 for the kit's cells, with about the same number of time
points (11,378 against 11,385). Both converted, with codes of 10 to 12 (mean 10.85 over 20 clocks) and 9 to 13
(mean 10.95) around the ideal 10.9.

The specification asks for SAR control from the kit's cells, so the register, the role ring
and the output latches went back to ``sg13g2_dfrbp_1``, ``sg13g2_dfrbpq_1`` and
``sg13g2_dlhrq_1`` (finding 22). With the comparator-clock delays of finding 24 the logic holds
534 transistors and the whole circuit 1,130. The dc deck at tt through the shim then took
2,024 s for the ramp, reset and 145 clocks in the clean-clone run of 75bdb3a, and two short
runs at ss_cold gave 16.6 CPU-s a clock (README).

Settle bench read its step 9 % high at ff_cold
----------------------------------------------

The 200 mV step read 219.5 mV at ff_cold and 201 mV elsewhere. No extra charge reached the
integrator. The bench took the starting value at the 50 % point of phase I's rising edge, by
which time the Cs switches conduct and the summing node has jumped, and how far it had moved
depended on the edge rate. The bench now reads the starting value 0.5 ns earlier, inside the
non-overlap gap, and the step reads 199.78 mV at tt and 199.93 mV at ff_cold (settle bench,
schematic).

Early-phase lead of the gate-only clock generator
-------------------------------------------------

The first gate-only cut gave a lead of 0.23 ns at ff_cold. The bench's clock went straight into
the loaded early-phase gates, and phie and phi passed through the same number of stages. An
inverter on the clock input and one more stage in front of phib bring the early-phase lead to 0.37 ns at
ff_cold (clockgen bench, schematic).

Integrator outputs 150 mV apart in reset at ss_cold
---------------------------------------------------

In reset the outputs were shorted by an NMOS and PMOS pair at mid-rail, which gets about 0.48 V
of gate drive at 1.08 V and -40 C, so the opamp's own open-loop drive held the outputs 150 mV
apart. The first-stage outputs, which sit near 0.35 V where an NMOS is well on, are now shorted
in reset, so the second stage has no differential drive, and each output is pulled to vcm by a
wide PMOS whose well sits on vcm for a lower threshold. In a scratch reset deck (not kept) of
an earlier state of this fix the outputs sat equal at 0.6002, 0.6001, 0.6082 and 0.6006 V at tt,
ss_hot, ss_cold and ff_cold, and a full-supply operating point in reset converged at each of
those corners. The dc bench at tt reads 0.0 mV between the outputs and 0.6002 V of common mode
at reset release.

Input buses floated in phase I
------------------------------

With the input switches off in phase I the input buses floated, and the stability bench's
operating point, which starts from phase I, lost its footing on them. The buses are now held at
vcm whenever the input switches are off, which also makes the Cs bottom plates sample vcm in
calibration and in reset.

Stability bench operating point
-------------------------------

The stability bench recomputes the operating point for each ac run. At tt and ss_cold that
operating point failed and ngspice fell back to a transient operating point, in which the 1e9 H
loop-break inductors are open and the summing nodes float (0.58 V against a vcmi of 0.37 V at
ss_cold), so the margins came from a wrong point. With ``rshunt=1e12`` alone, source stepping at
tt then settled on a second solution with a loop gain of 0.0006 at 1 kHz. The bench now has
``rshunt=1e12`` and a ``.nodeset`` of the opamp's nodes near their tt values; every one of its
four operating points converges by gmin stepping at tt, ss_hot, ss_cold and ff_cold
(``signoff sim`` runs), and the post script fails when the run log shows a transient-op
fallback (``measure.check_operating_points``). Phase margin moved from 73.1 to 76.0 deg at tt and
from 80.4 to 93.6 deg at ss_cold.

Power read 'failed' at the end of the sine run
----------------------------------------------

The first sine run to complete (through the shim) printed power_uw = 181 and then, after the
linearize that writes the record, evaluated its ``.meas`` lines a second time on the linearized
plot, which holds no supply current, and printed power_uw failed. The early stops had hidden
this. The supply currents are now measured with ``meas`` in the control section, before
linearize, and power_uw is printed once.

Trim steps spread at ff_cold
----------------------------

At ff_cold the steps between adjacent trim codes spread from 0.144 to 0.452 mV in a clean-clone
run, where tt gave 0.290 to 0.319 mV. After the trim DAC's select nets got their wire loads
(3 fF each, gate nets that carry no charge to the summing node) a ``signoff sim`` run at ff_cold
read 0.284 to 0.395 mV, and ss_cold read 0.202 to 0.352 mV, 1.6 uV above the 0.2 mV row. The
cause of the earlier spread was not found then.

It was numerical. In the clean-clone run of ea6b22d the ff_cold steps read 0.0023 and 0.606 mV
on either side of code 126, with every other step near 0.3 mV: the output change over that one
clock was 0.3 mV off. Each step is a 0.3 mV change of a differential output that sits a few
hundred millivolts from zero, and ngspice's default reltol of 1e-3 lets each output err by
about 0.6 mV. The trim deck now sets ``.option reltol=1e-4``, and the same ff_cold run reads
0.287 to 0.329 mV (``signoff sim``, schematic, 15 minutes of wall time beside other runs).

Settle and trim benches started from a fallback operating point
---------------------------------------------------------------

In the clean-clone run of commit cbcc90e the operating point at time zero failed at ff_cold and
ss_cold for the settle bench and at ss_cold for the trim bench, and ngspice fell back to a
transient operating point (signoff notes it for both benches). At time zero the supplies of
these benches were at 0 V while some of their logic sources (the held code y = 1000, the reset,
the calibration short and trim6) already sat at vdig, so gate inputs stood above a dead supply.
Those sources now follow the supply: the fixed levels hang from the vdig source and the reset
rises with the supply ramp. With the change the operating points of the settle bench at ff_cold
and ss_cold and of the trim bench at ss_cold converge without gmin or source stepping
(``signoff sim`` runs of the schematic). The settle figures moved by less than 0.03 ns and 5 uV, and the smallest
trim step at ss_cold from 0.2016 to 0.2034 mV. The dc and sine decks still hold trim6 on its own
source from time zero. Their operating points converged without a fallback, and any change to
those decks moves their stops.

The dc window read the loop's own start-up
------------------------------------------

The 128-clock window of dc_accuracy began at the first code after reset release. Over N clocks
the loop gives the sum of x - y as w[N] - w[0] less the residue terms, so the integrator's
charge-up from zero cost about 0.3 V / 128 = 2.3 mV, and an ideal loop read 297.69 mV, the
0.385 % FS that the tt run had reported. The window now starts 16 clocks after reset release
(later if start-up is later), and start-up needs every 16-clock window from there on to hold two
different codes and a mean within 20 mV of the input, so a loop stuck on code 11, 8 mV from
0.3 V, fails. The same tt record of the earlier cells then reads 0.042 % FS (scratch run through
the shim, schematic).

The SAR misjudged at ss_cold
----------------------------

Through the shim with +0.3 V in, the residue at ss_cold spanned about 1.7 LSB and the codes
jumped between 9 and 13. The quantizer bench, which drives the arrays with 46 known levels
(every code-band centre and a quarter LSB either side of every threshold), gave 19 wrong codes
at ss_cold and 2 at tt (through the shim, schematic). The comparator was clocked before its
inputs had settled, for three reasons:

- The next comparator clock followed a capture by one delay cell and the comparator's reset,
  about 1 ns at ss_cold, while an MSB bottom plate took about 4 ns to fall from 0.92 to 0.30 V
  through its NMOS reference switch, whose source sits on vrefn (0.27 V) and gets little gate
  drive at ss_cold.
- The first decision came 0.4 ns after phs, while the bottom plates were still leaving the
  tracked level for the code 1000.
- The 0.5 um switches between the top plates and the comparator inputs delayed those inputs
  by about 1 ns.

The comparator clock now falls one more delay cell after the capture, so three delays and the
comparator reset separate a capture from the next decision, and the first decision waits two
delay cells after phs. The NMOS reference switches and the railn switch are three times wider
and the compare switches four times. The quantizer bench gives no wrong code at tt, ss_hot,
ss_cold and ff_cold, and the longest conversion grew from 9.8 to 12.9 ns at tt and is 20.0 ns at
ss_hot (through the shim, schematic). In the whole circuit at ss_cold the residue now spans
94.0 mV, from -3.3 to 90.7 mV, and the largest integrator state is 477 mV (dc deck through the
shim, ``make limshim-corners`` on the cells of ea6b22d). The kit's model stops the quantizer
deck as it stops the dc deck, so its row stands pending with a 'tool:' reason and CI holds it
through the shim at tt.

Trim bit 6 kept its smallest step at ss_cold
--------------------------------------------

Bit 6 now moves on phi like the other bits (finding 19), but the smallest step at ss_cold was
still the 63 to 64 pair, 0.204 mV, and 0.198 mV once the trim deck ran at reltol 1e-4 (``signoff
sim``, schematic). The capacitor ratios do not explain it: the kit scales the mim's area term by
10 % at the capacitor corners and leaves its perimeter term, which moves the 63 to 64 step by
only +1.6 % of a unit at wcs. At code 63 bit 6 swings down while bits 0 to 5 swing up, each
through its own NMOS driver to vrefn, and those drivers have their sources on vrefn (0.27 V) and
little gate drive at ss_cold, as the SAR arrays' did. Three variants were run at ss_cold (scratch
copies, ``signoff sim``): reset switches of the series capacitor three times wider alone gave
0.151 mV at 63; the NMOS drivers three times wider gave 0.226 mV at 91, and both together 0.219
mV at 95. The drivers are now three times wider.

A smaller effect remains at ss_cold alone. The mean step falls with the code's place in its
group of four, from 0.337 to 0.314, 0.288 and, across the group boundary, 0.252 mV, while
ff_cold reads 0.293 to 0.304 mV at every place. Something settles over a few clocks after each
reset at ss_cold. In operation the trim code is static, where such a memory scales every step
alike, so it costs the bench's reading of single clocks more than the calibration. Its cause is
not found.

Integrator gain at its full-scale state
---------------------------------------

The swing bench holds the opamp with its phase-I load open-loop at dc, with the switched-
capacitor cmfb replaced by its dc equivalent (cmc sits vcm - vbp below the output common mode),
and reads the differential gain where the output is 0.73 V differential, the largest state the
loop reaches at full scale, against the gain at zero. It reads 81.0 % at tt, 46.9 % at ss_hot,
93.3 % at ss_cold and 97.1 % at ff_cold (``signoff sim``, schematic), with the output common mode
within 7 mV of its mid-scale value everywhere. In the whole circuit at ss_cold (dc deck through
the shim, cells of ea6b22d) the output common mode sits at 0.640 to 0.651 V while converting,
where the review had seen 0.591 to 0.667 V: it moves by 11 mV with the swing and sits about
45 mV above vcm, an offset that the switched cmfb leaves at ss_cold. The highest output there
is 0.887 V, 0.19 V below the supply.

The gain falls because the first stage runs out of room. The output stage has a gain of only
about 9 (its PMOS current sources have l = 0.13 um), so a 0.37 V swing on one output needs
about 41 mV on the first-stage output behind it, and at ss_hot that output has about 80 mV
between the NMOS cascode's triode edge and the PMOS cascode's, whose gate sits on ground. Four
attempts, none kept (``signoff sim`` of the swing bench in scratch copies):

- The output common mode set 50 and 80 mV lower in the bench: 56.6 and 56.1 % at ss_hot.
- The output PMOS at l = 0.26 um (160 to 240 um wide): the gain at mid-scale rose by about
  6 dB, but the density no longer matched the vbp diode and the common mode moved up by 24 to
  63 mV, so the ratio fell to 25 to 35 % at ss_hot.
- First-stage loads and output NMOS twice as wide, to lower the first-stage output: the NMOS
  cascodes went into triode, 39.8 % at ss_hot.
- Every PMOS mirrored from vbp at l = 0.26 um, with the diode: the operating points moved
  (vcmi among them), 49.1 % at ss_hot and 65.0 % at ss_cold.

The row ``fullscale_gain`` stands pending with these figures. A mend needs an output stage
with more gain, or a first stage with more room, and the stability and settling rows taken
again after it.

Opamp gain collapsed at ff, 85 C and 1.08 V
-------------------------------------------

At that crossed corner the stability bench read a phase-I loop gain of 40 dB and the swing bench
an open-loop gain of 49 dB at mid-scale, against 57 dB and 66 dB at the worst locked corner
(``make crossed``, schematic, cells of ea6b22d). The fast loads need less gate voltage when hot,
so the first-stage outputs sit at 0.28 V, while vbnc holds the NMOS cascode sources at 0.18 V;
the cascodes have 0.10 V across them and leave saturation. The dc deck was not run there then;
the next section has it and the mend.

DC accuracy on the limit with fast devices at 85 C
--------------------------------------------------

A later review ran the whole modulator at ff, 85 C and 1.32 V with bcs passives, a crossing
that the crossed set did not hold, and found 12 of the 128-clock windows that start from the
16th to the 32nd clock after reset release 0.615 and 0.729 % FS off, with the project's window
from the 16th clock on the limit by chance. The dc deck now prints the worst of those 17
windows (row ``dc_accuracy_windows``), and ``sim/crossed_corners.toml`` holds that corner as
ff_hot_hv. On the opamp of 557cb4c the deck through the shim, with its 500 ohm sources, read
every window at 297.0 mV, 0.50 % FS, at ff_hot_lv and ff_hot_hv alike, and the model's
agreement at ff_hot_hv at 0.229 % FS against at most 0.2 (scratch copy, opamp extracted). The
review's case drove the inputs through 1 kohm a side.

The stability bench's operating point (extracted opamp, each vdsat from the same point on the
schematic) shows the whole first stage short of room at 85 C with fast devices: the tail sits at
vcmi plus the pair's vsg, 0.61 V at 1.08 V and 0.64 V at 1.32 V against 0.75 V at tt, and below
it the input pair had 0.12 and 0.13 V (vdsat 0.16 and 0.17 V), the PMOS cascodes 0.21 and 0.22 V
(0.23 and 0.24 V), the NMOS cascodes 0.10 V (0.16 and 0.17 V) and the loads 0.18 and 0.20 V
(0.18 and 0.19 V). The first-stage outputs, set by the loads' gate voltage, sit at 0.28 and 0.30
V, less than the two NMOS vdsats together, so no cascode bias saturates both NMOS devices there.
The phase-I loop gain was 40.4 and 38.8 dB.

Attempts (stability, swing and opamp_ac benches through the shim on schematic variants in
scratch copies, six corners each; gains are the stability bench's phase-I loop gain):

- A vbnc that follows the loads: a diode-connected replica of the loads under a wide replica
  of the cascodes (2.8 and 32 um, 1 um long). The NMOS cascodes keep 0.19 and 0.20 V at ff,
  85 C, but the loads fall to 0.10 and 0.11 V, and the loop gain there rises only to 43.6 and
  42.9 dB. The stack's offset from the loads' gate voltage grows with temperature, so smaller
  ones (a 12 or 16 um replica, or a 1 um load replica under 64 um) that leave the loads more
  room at 85 C take the cascodes to 0.08 to 0.10 V at ss_cold and the full-scale gain at
  ff_cold from 97 % to 58 to 77 %.
- A self-cascode vbnc (a triode device under a cascode replica): the cascode sources stay
  at 0.14 to 0.17 V at every corner, 47.5 and 46.8 dB at ff, 85 C, with the cascodes at 0.13 V
  there, but the full-scale gain at ff_cold falls to 87.6 %.
- A tail 0.26 um long, against the tail current that rises to 43 uA at ff, 85 C and 1.32 V
  (19 to 44 uA over the six corners): the mirror from the 0.13 um vbp diode then gives 26 to
  100 uA, and the loop gain at ss_cold falls to 41 to 44 dB.
- PMOS cascodes 20 or 30 um wide: the input pair gets its room, but the wider devices on o1
  cost 4 to 9 degrees of phase margin.

The mend keeps vbnc a fixed diode (1 um by 4 um, vbnc 0.44 V at tt), gives the PMOS cascodes a
0.5 um channel, whose lower vsg takes the pair's drains from 0.55 to 0.50 V at tt, and the NMOS
cascodes twice the width (32 um). On the extracted opamp the input pair then has 0.17 and 0.18 V
at ff, 85 C (vdsat 0.16 and 0.17 V) and the phase-I loop gain is 46.7 and 45.8 dB, while the
NMOS cascodes stay at 0.09 V: at those two corners no fixed or following vbnc saturates them
without taking the loads or the full-scale gain at the cold corners out of their range, and the
loads keep their room instead. The dc deck through the shim reads a worst window of 0.385 % FS
at ff_hot_lv and 0.500 % FS, on the limit, at ff_hot_hv, whose first window reads 0.385; the
loop model, run from the same block runs for 4000 clocks, puts the converter's error there at
-0.32 % FS, all of it from the opamp's gain (a tenfold gain leaves -0.03 %). With the review's 1
kohm sources (a scratch variant of the deck) the worst window reads 0.385 % FS at both
crossings. The locked corners keep their rows: the worst window reads 0.156 to 0.188 % FS, the
opamp's open-loop gain 66.7 dB at ss_hot, where it read 65.8, and the phase margins rise by 1 to
4 degrees. The figures are in the README and ``doc/crossed_corners.rst``.

Opamp phase margin short at ff_cold into the plan's load
--------------------------------------------------------

The opamp's own bench (``benches/opamp_ac.sp``) drives it open loop into 2.2 pF per side, the
phase-I load of the plan, and reads the phase margin where the gain is 1/0.44, the phase-I
feedback factor. With the compensation capacitors as first drawn (four 8 um units a side,
0.39 pF, the size chosen on the stability bench) it read 53.9 deg at ff_cold on the extracted
opamp and 56.9 deg on the schematic, against at least 60 (``signoff run`` of
``signoff/opamp.toml`` and ``signoff sim --schematic`` in scratch copies). The stability bench,
with the real phase-I load, had 68.8 deg there, so the plan's stand-in is the harder load. The
units are now 9 um (0.5 pF a side): 67.1 deg at ff_cold on the extracted opamp as finally
drawn. The modulator's phase margin on the extracted opamp reads 76.0 deg at ff_cold (68.8 deg
before, on the schematic), and its settling at ss_cold 80.1 ns against 69.9 ns before (limit
120).

Opamp gain at ss_hot under the plan's 66 dB
-------------------------------------------

The same bench reads 65.8 dB of open-loop gain at ss_hot (68.6 dB at tt), against the plan's
budget of 66 dB, with the bias network of ``luazero_bias`` at the same sizes in the bench. The
first stage's NMOS cascodes have 0.11 V across them against a vdsat of 0.15 V there, the same
shortage of headroom as in the full-scale gain above and in design review finding 15. The row
``dc_gain`` of ``signoff/opamp.toml`` stands pending until that mend.

KLayout runs at once lost the kit's PCells
------------------------------------------

Two ``make layout`` runs started together in two checkouts, and one of them stopped with the
kit's PCell library unable to load one of its modules. The library writes a preprocessed copy
of each module under ``TMPDIR`` and deletes it once loaded, so runs that share ``TMPDIR`` remove
each other's copies. Every KLayout run from the Makefile now gets a ``TMPDIR`` of its own.

Stability bench misread by the default sparse solver
----------------------------------------------------

On one version of the drawn opamp the stability bench read 65.2 deg and 47.5 dB of loop gain at
tt, against 81.8 deg and 60.2 dB on a version whose wiring differed by a few femtofarads on the
tail net. The operating points of the two agreed to 0.1 mV. The current-injection ratio Ti was
309 at 1 kHz where the schematic gave 4e6, and with ``.option pivrel=0.1`` the same netlist read
81.7 deg, so the error came from the pivoting of ngspice's default sparse solver, not from the
circuit. The current into the load side at 1 kHz is about 1e-7 of the injected current, which
leaves that solver no accuracy to spare. The bench now runs with KLU, which gives 81.7 deg and
60.1 dB on the same netlist and agrees with the default solver at the other three corners
(``signoff sim`` in scratch copies).

Output common mode pulled down by clock wiring in the drawn opamp
-----------------------------------------------------------------

With the first drawn opamp the dc deck through the shim read the output common mode at 0.563
to 0.579 V while converting at tt, where the schematic had held 0.599 to 0.603 V. The settle
bench through the shim showed the same drop within two clocks of reset release (0.592 V against
0.600 V on the schematic). Dropping the extracted capacitors from the netlist a group at a time
(scratch runs of the settle bench through the shim) put it down to the clock lines: without
their couplings the common mode stayed at 0.600 V, while without those of cmc or of the refresh
capacitor nodes it did not move. The clock tracks had been the last in each channel, so the
clock columns rose past every other column of the row, and the cmc and sense tracks lay in an
order that gave cmc 15.8 fF to senn and 3.4 fF to senp. The clocks now take the tracks next to
each row, cmc runs between senp and senn with a trunk on either side, and the partners' trunks
sit at equal places: cmc carries 2.3 fF to phsb instead of 3.5 fF, and 15.6 and 15.0 fF to
the two sense nets. The dc deck through the shim now reads 0.596 to 0.603 V at tt, 0.597 to
0.604 V at ss_hot and 0.596 to 0.604 V at ff_cold (scratch runs of ``make limshim-run`` and
``make limshim-corners``).

Phase I end and phase S start inside one time step at ff_cold
-------------------------------------------------------------

The dc post failed at ff_cold on the drawn opamp with 'no phase I ends between phase S 85 and
phase S 86'. The simulator had taken the fall of phi and the rise of phs in one 1 ns step, so
the interpolated crossings came out equal and the post did not find the end of phase I ahead of
the start of phase S. The non-overlap there is about 0.4 ns. A phase I end inside the time step
that holds the start of phase S now counts as ahead of it; a phase I that ends a whole step
after phase S starts still fails (tcltest cases post-20 and post-21).

SNDR of the coherent record read with a rectangular window
----------------------------------------------------------

The plan read SNDR from 32000 clocks holding exactly 91 periods under a rectangular window.
On an ideal loop the model read 83.0 dB at -4 dBFS but 69.6 dB at -3.9 dBFS, and over six
noise seeds at tt 71.3 to 75.3 dB. The tone is coherent, but the shaped quantization noise
above the band is not, and the rectangular window's sidelobes, which fall as 1/f, carry it
into the band. A Hann window on the same record keeps the tone in three bins and reads 82.4
and 83.0 dB on the two ideal records and 75.5 to 76.1 dB over the six seeds (scratch runs of
the model). ``spectrum::hann_sndr_db`` is the measurement of the model bench.

CI past its time limit with the loop model
------------------------------------------

The clean-clone ``.ci/run`` of commit c70466d, the first with the model bench, passed its tests,
but its specification rows took 4,932 s against 2,929 s before, and its planted faults ran past
the 120 minutes of the whole run. Two causes were seen in the run's folders. The 20 sample runs
of the model bench, about 3 CPU-minutes each, started ahead of the last trim samples, so the
two trim runs of 25 CPU-minutes each started 55 minutes in. With a third fault in
``signoff/luazero.toml`` signoff ran each fault two corners at a time, so the trim fault took
two rounds of 23 minutes where it had taken one. The model's offset no longer comes from an
88 CPU-s transient of the phase-I circuit but from the opamp's closed-loop offset, which brings
a model run to about 2 CPU-minutes, and the sampler fault runs with ``--release`` only
(``signoff/pending``, ``fault_model_circuit_release_only``). Moving the crossed-compensation
fault to ``signoff/opamp.toml`` was tried and does not work: the opamp's own ac bench does not
read the crossed capacitors as a loss of phase margin.

SNDR of the mismatch samples below 72 dB
----------------------------------------

The model bench read 60.3 to 74.0 dB over the five mismatch samples at the four corners, with
sample 3 the worst at each (``signoff sim`` of the model bench in scratch copies), while the
nominal runs read 75.9 to 76.8 dB. The Cs groups are each drawn as one capacitor, and their
mismatch of 0.1 to 0.3 % leaves level errors in the feedback DAC that the loop does not shape.
With the nominal Cs groups put back alone, the two worst samples at tt rose to 77.9 and 78.6 dB
(scratch runs of the model, noise off). The fix is data-weighted averaging of Cs as 15 unit
elements. It is not built, and ``sndr_worst_seed`` stays in ``signoff/pending``.

Opamp noise frozen on the summing nodes left out of the model
-------------------------------------------------------------

The first model added the opamp's noise only where the tracking pair samples the integrator,
where the loop shapes it, and read 75.9 to 76.8 dB of nominal SNDR over the corners. The
summing nodes also carry the opamp's noise when Cs and the trim leave them at the end of phase
I and when P and H leave them at the end of phase S, and that noise is not shaped. The model
now adds both, each from a ``.noise`` run of that phase's network (``benches/model/frozen.sp``),
and reads 72.4 to 74.1 dB nominal over the four corners (``signoff sim`` of the model bench in
a scratch copy, noise an estimate). Read on the summing node itself rather than on the leaving
plates behind their switches, the same deck gave 182 and 374 uV at tt and 69.3 dB at ss_hot,
and its figure still rose with the top of the sweep at 10 GHz, so the plates are read. The
opamp's input-referred density, 18.7 nV/rtHz at tt, is the cause; the plan's budget needs 11.

Model's residue gain with the comparator evaluating
---------------------------------------------------

With the comparator side of the converting pair in the array parameters, the model's residue
gain is 0.951 at tt, 0.957 at ss_hot and ss_cold and 0.944 at ff_cold, while the dc bench fits
0.962 to 0.981 to the transistors. ``caps.sp`` reads the comparator side, its wiring and the
third array's open compare switch as 86 fF a side evaluating and 31 fF in reset at tt, and the
model takes the evaluating value, because ``done`` opens the compare switches at about the time
the comparator clock falls. The reset value would give 0.982. The charge that the comparator
keeps at the split is set by its state at that instant, which neither small-signal reading
gives; a transient block run of the split would. The transistors' codes replayed into the
model one clock at a time show a second cause: the phase S step of the transistors is 4.2 to
5.6 mV higher than the model's when the converted code is odd and 1.4 to 1.9 mV lower when the
held code is odd, a dump charge tied to the least significant bit that the model does not
have (a fit of the replay's phase S differences on the dc records of the four corners, outside
the project's code). The project row ``model_residue_gain`` misses at every corner until both
are in the model (``signoff/pending``).

Opamp gain reversed at mismatch samples
---------------------------------------

The model bench now reads the opamp's gain and its phase at 10 Hz at seven output states and
fails a run whose phase lies beyond 90 degrees. At sample 4 of tt, ss_hot and ff_cold and at
samples 3 and 4 of ss_cold the gain is reversed, at 60.0 to 91.8 dB, at -0.73 V of differential
output and at 0 V for sample 3 of ss_cold (signoff run in the clean-clone run of 162f1d2): the
first-stage loads cancel their conductance only as far as they match, and mismatch can turn the
stage's conductance negative at any output state, mid-scale included; a modulator with such a
sample converts with a dc error several times the dc row's limit (seen in a whole-modulator run
at a typical sample outside the project's benches; no bench of the project runs one). Those runs
give no figure, so
``offset_in_trim_range`` stands in ``signoff/pending`` until the first stage is redesigned with
loads whose gain is set by output conductance.

KLU in the trim bench
---------------------

``.option klu`` in the trim bench saved 4 % of its analysis time. In a 31-clock run at tt the
device evaluations took 837 of 922 s and the matrix factor and solve 47 s with KLU against 64 s
with Sparse 1.3, with the same steps to the last digit and the same 70,700 iterations. The
bench's cost is the number of clocks times about 630 time points a clock at reltol 1e-4.

Trim bench with eight codes between resets
------------------------------------------

Groups of eight codes in place of four would take the trim bench from 199 clocks to 171. The
integrator runs down by 42 to 62 mV a clock under the sampler's code 8, so a group of eight
ends near -0.56 V, where the opamp's gain sags at ss_hot and the linear leak fit no longer
holds at the group's last codes. To centre the levels, each group's settling clock was given
sampler code 5, which lifts the integrator by 220 mV before the codes run down through zero.
The first code clock after the lift then read 12 mV more than the next ones at ss_cold (54 mV
against 42 mV in the leak group), because the two tracking arrays reconnect to the outputs
with the previous clock's state and a share of that clock's step stays behind. The leak fit
read -24,148 ppm and the steps -6.1 to 10.7 mV at ss_cold, and 0.245 to 0.386 mV at ss_hot
with the extremes at the group edges (``signoff sim`` of the trim bench at each corner in
scratch copies). The bench keeps four codes a group. A second settling clock after the lift
would bring back the clean first clock but leave 188 clocks, 6 % under 199.

CI over its aim of 75 minutes
-----------------------------

The clean-clone ``.ci/run`` of commit c24710c exited 0 after 6,554 s, with the trim fault on
the short carry bench and the three faults in one round of 384 s. The nine trim runs took
19,798 of its 43,595 CPU-s, and the shim's dc and sine runs ran about 84 minutes each, where
the same dc deck had taken 56 CPU-minutes with fewer runs beside it. ``signoff run`` starts its
runs in the order of the rows, and with eight at once the last two trim samples waited for the
whole-circuit decks to stop and then ran alone on an idle machine for their last 25 minutes.
``make check`` now gives ``signoff run`` twelve runs at once and the trim bench 120 minutes, so
that every trim run starts within the first minutes; that was not run whole on a clean clone.
