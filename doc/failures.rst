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
vrefp or vrefn for about 100 ps. The reference switches are now released by
``nor(trk, trke)``, from the early edge of tracking to its late edge.

Tracking error read past the sampling edge
------------------------------------------

At ff_cold the early phase I falls only 25 ps before phase I, closer than the 0.1 ns grid of the
settle bench's record, so the bench read the array bottom plates after they had left the
outputs and reported 410 mV. It now reads the tracking error 1 ns before the sampling edge
(45 uV at ss_cold). The 25 ps between the two edges at ff_cold is thin for bottom-plate sampling
and is a finding against ``luazero_clockgen``.

Transient runs stop with 'timestep too small' (open)
----------------------------------------------------

The whole-circuit transients (dc, sine) stop at the first clock edges after reset, and the
trim bench after 2 to 40 us, with 'timestep too small' at vdd or vrefp. In the accepted time
points before one such stop, the middle node of the series PMOS pair in standard-cell NOR gates
(the sampler's reference-switch gates) had drifted to -1.3 V and then -1.7 V. That node floats
while both devices are off, and nothing in the kit's PSP transistors, loaded through OSDI, holds
it, so its voltage wanders numerically. A shunt of 1 nS from every node (``rshunt=1e9``) kept
those nodes inside the rails but did not stop the failures: the dc deck then stopped about 9 ns
after the first clock edge with every node inside the rails, and a trim run still stopped at
2.5 us, so the option is not used.

Also tried on the same failing decks, none of which removed the stop: ``method=trap``; ``gmin``,
``abstol``, ``vntol``, ``trtol``, ``pivtol``, ``pivrel``, ``rshunt`` from 1e7 to 1e11 and
``reltol=1e-4``; the KLU solver; a 10 ns and a 2 ns largest step; ideal phases in place of the
clock generator; either version of the SAR logic; a 1 mOhm supply source; removing the
bootstraps, the trim DAC or the decoupling. Each change moved the stop in time. A start from the
operating point at full supply stopped at its first time point. ``chgtol=1e-12`` is kept because
it roughly halved the CPU time (the trim steps moved by 3 % against the default). Every cap_cmim
binary group is now a single capacitor sized to its unit count, which cut the capacitor count
from about 420 to 50. On-chip supply and reference decoupling (``luazero_decap``) was added at
the same time, because a real die needs it. The cause is not found, so the dc, sine and trim
rows stand in ``signoff/pending``.

CPU time per clock far above the plan (open)
--------------------------------------------

A transient of the clock generator, SAR logic and comparator alone took about 86 CPU-s a clock
at every corner (gear, reltol=1e-4), where the plan allows 5 CPU-s a clock for the whole
circuit. Each PSP device evaluation costs about 6.5 us, and a clock needs about 2,400 time
points, 1,570 of them in the four decisions. Fewer devices in the logic and looser tolerances
are the levers; neither has been tried on the whole circuit, which does not run yet. It stands
in ``signoff/pending`` as ``cpu_per_clock``.
