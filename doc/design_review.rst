Design review findings
======================

The plan was reviewed before design work, and each finding below changed it. The table keeps
the failing case, its severity, the fix and the test or run that covers it. A part that is not
built yet is named, and its finding stays open in ``signoff/pending`` until that part lands.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 9.1 kHz falls between bins of a 16384-point record, so a Hann window reads 42 dB on an
       ideal loop.
     - blocks sndr
     - 32000 clocks after 512 settling clocks hold exactly 91 periods. The rectangular window
       of the plan was replaced by a Hann window on the same record (finding 25).
     - ``tcl/spectrum.tcl`` and its tests; the sndr row of the model bench.
   * - 2
     - The noise budget left out kT(C_P + C_H) of the residue dumps; at g = 0.5 SNDR fell to
       71.4 dB at ss_hot.
     - blocks sndr
     - g = 1 with Cs, Cf and each SAR array at 15 units of 53 fF per side (cells
       ``luazero_sampler`` and ``luazero_sar_array``).
     - The sndr row of the model bench, with kT/C of the dumps in the model's noise.
   * - 3
     - Cs, P and H all carry C·Vos onto the summing node, so the offset is (Cs + 2Cq)/Cs·Vos.
     - blocks offset_in_trim_range
     - g = 1 gives 3·Vos; input devices of at least 40 um² each.
     - offset_in_trim_range of the model bench, whose offset is the opamp's closed-loop offset
       times (Cs + 2Cq)/Cs; switch injection is left out of it.
   * - 4
     - A 0.6 V summing-node common mode leaves an NMOS pair's tail in triode at ss_cold.
     - blocks phase_margin, settling
     - The summing node, top plates and comparator inputs sit at vcmi from ``luazero_bias``,
       about 0.3 V, under a PMOS input pair; every switch on those nodes is an NMOS.
     - The stability and settle benches at ss_cold; the dc bench prints the SAR conversion
       time at each corner.
   * - 5
     - A settle bench loaded only with Cs and Cf reads 69 ns while the real integrator also
       drives two tracking arrays.
     - blocks settling
     - The settle bench carries the phase-I load of the stability bench and makes its 200 mV
       step by a Cs charge transfer with a code change.
     - The settle bench (settling row).
   * - 6
     - A sign-only search of the trim code ends a whole step away.
     - costs margin on offset_residual
     - Each sinc2 average is compared with half the nominal step.
     - The calibration logic and its bench (not built yet).
   * - 7
     - Feedback DAC mismatch is not shaped; SNDR from 64.6 to 72 dB over draws.
     - costs SNDR at mismatch seeds
     - Unit-element rotation of Cs is the planned remedy (see case 1 of the second review).
     - Per-seed SNDR of the model bench (project row ``sndr_worst_seed``).
   * - 8
     - SAR array mismatch is not shaped once the pair is split.
     - costs SNDR at mismatch seeds
     - Rotation P(n+1) = H(n-1), H(n+1) = P(n) in ``luazero_sar_logic``.
     - The dc bench counts rotation-order errors; per-seed SNDR of the model bench.
   * - 9
     - 2,300 MOSFETs at 18 CPU-s per clock put CI near 490 CPU-minutes.
     - blocks the 30-minute aim
     - About 1,500 MOSFETs; circuit faults aim at block benches; CPU per clock recorded.
     - README results (CPU per clock at tt and ss_cold, CI wall time).
   * - 10
     - A 128-clock mean keeps NTF terms at both ends; two loops 0.3 % apart in k differ by
       0.53 mV rms.
     - costs margin on model_agreement
     - The model starts from the transistor run's integrator state and held residue.
     - model_agreement, printed by the dc bench's post script.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With kit mismatch on 53 fF units the model gives 67 to 74 dB over seeds while the sndr
       row judges only the nominal case.
     - costs SNDR at mismatch seeds
     - The project row ``sndr_worst_seed`` holds every sample at every corner to 72 dB and is
       missed: the groups of Cs, drawn as one capacitor each, leave level errors of a few
       tenths of a millivolt that no loop shapes (finding 26). Data-weighted averaging of Cs
       as 15 unit elements is the fix, not built.
     - Row ``sndr_worst_seed`` of the model bench (pending).
   * - 2
     - A trim DAC whose series capacitor is never reset returns its charge in phase S, so the
       trim acts as a shaped quantizer offset while a phase-I step reads 0.3 mV.
     - blocks offset_residual
     - ``luazero_trim_dac`` resets both plates of its series capacitor to vcmi in S, like Cs,
       and lands its charge on the summing node in I.
     - The trim bench reads each step as the output change over whole clocks, so a charge
       returned in S cancels the step. The planted fault
       ``tests/faults/trim_series_cap_unreset.patch`` leaves out the reset switches, and the
       trim_step_min row catches it (-0.361 mV at tt, ``signoff sim`` of the patched copy, schematic; caught
       by ``signoff run`` in the clean-clone run of 75bdb3a).
   * - 3
     - Unboosted track switches at mid-rail barely conduct at ss_cold.
     - costs in-band error at ss_cold
     - Not needed: the transmission gates (3 um NMOS, 6 um PMOS on the 8-unit group) track a
       200 mV step to within 0.44 mV at ss_cold, 1 ns before the arrays sample (settle bench,
       schematic, ``track_error_mv``), against an 88 mV LSB, and the residue dumps carry the
       error as a first difference (finding 21).
     - The settle bench measures the voltage on the tracking arrays at each corner.

Findings of the review of the first landing
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The whole-circuit transient stopped with NaN a few ns after the first clock edge: the
       kit's PSP103 has no Newton limiting, and the clock generator's hold ramps drove the
       iterates to -10 V, +89 V and then NaN.
     - blocks dc_accuracy, startup, sine_tracking, power
     - Clock generator from gates and a three-cell delay line; default chgtol; reset holds
       phase S with every plate on a defined level (array top plates and comparator inputs
       on vcmi, Cs sampling vcm); benches drive the clock with 0.5 ns edges
       (``doc/failures.rst``).
     - The dc and sine benches at tt. They still stop on the first step after a clock edge;
       the same decks through the project's Newton-limiting shim (``make limshim``, README
       "Simulator aid") complete, with iterates clamped at the clock edges and no accepted time
       point clamped, which shows the stop to be the simulator's missing limiting. The rows
       stand pending with 'tool:' reasons and the shim's figures.
   * - 12
     - ``chgtol=1e-12`` switched off step control on femtofarad nodes, so stack nodes drifted
       to -1 V and +2.6 V and phase edges came out 1.35 ns early.
     - hides integration errors
     - Default chgtol in ``signoff/luazero.toml``.
     - The clockgen bench prints the gaps and leads at every corner (rows ``clock_gap`` and
       ``clock_lead`` of the project's configuration).
   * - 13
     - About 60 CPU-s a clock, most of it in the four decisions led by a six-gate busy loop.
     - blocks the CI budget
     - SAR logic with no busy loop, a five-flop register that is the DAC code and a two-flop
       role ring; arrays and sampler on local reference rails. The flip-flops drawn from
       transistors for a time went back to the kit's cells (finding 22).
     - CPU-s per clock at tt from the dc run's log, in the README.
   * - 14
     - The settle bench's 200 mV step read 219.5 mV at ff_cold.
     - misreads the settling row's step
     - No charge was missing. The bench read the starting value after the Cs switches had
       begun to conduct, and now reads it in the non-overlap gap.
     - The settle bench prints step_mv at every corner.
   * - 15
     - Loop gain 57 dB at ss_hot, common-mode loop gain about 9 dB.
     - may cost accuracy or swing
     - None needed for the dc rows. Through the shim the dc deck reads 0.156 % FS at ss_hot and
       ff_cold against 0.042 % at tt and ss_cold, inside the 0.5 % row, and the output common
       mode stays within 0.599 to 0.603 V at ss_hot (``make limshim-corners`` on the cells of
       ea6b22d). The common-mode loop gain is still about 9 dB; at ss_cold the output common
       mode sits at 0.640 to 0.651 V while converting.
     - dc_accuracy and the dc bench's output common mode at every corner (README), and the
       row dc_gain of ``signoff/opamp.toml``, which the drawn opamp misses at ss_hot with
       65.8 dB against 66 (pending).
   * - 16
     - In reset at ss_cold the integrator outputs sat 150 mV apart, because the mid-rail output
       short had too little gate drive.
     - startup at ss_cold
     - The first-stage outputs are shorted in reset, and the outputs are pulled to vcm by PMOS
       switches whose wells sit on vcm.
     - The dc bench prints the differential output and common mode at reset release.

Findings of the review of the converting modulator
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The 128-clock window began at the first code after reset release, so the integrator's
       charge-up cost about 2.3 mV and an ideal loop read the 0.385 % FS reported at tt; the
       start-up test passed any loop that moved, a loop stuck on code 11 included.
     - blocks dc_accuracy
     - The window starts 16 clocks after reset release, or at start-up if that is later.
       Start-up is the first clock from which every 16-clock window holds two codes and a mean
       within 20 mV of the input.
     - Tcl tests of ``benches/dc_post.tcl`` (ideal loop under 0.1 % FS, a known offset read
       back, a loop held 30 clocks starting near 30, a stuck loop failing); the dc row through
       the shim at every corner.
   * - 18
     - No transistor-level figure saw the residue feedback: k = 0, 1 or -1 all passed
       sine_tracking, and no row held rotation or conversion time.
     - hides a fault of the technique
     - The dc bench fits k from the integrator output at the end of each phase and prints the
       residue span; project rows hold k within 0.93 to 1.05, rotation errors at 0, the
       longest conversion within 40 ns and the span within 105 mV.
     - Rows ``residue_gain``, ``rotation_errors``, ``conversion_time``, ``residue_span``
       (through the shim while the kit's model stops the dc deck); Tcl tests of the k fit.
   * - 19
     - Trim bit 6 was selected by ``nor2(trim6, phib)`` and could move before phi opened the
       series capacitor.
     - costs trim_step_min
     - Bit 6 takes phi through the inverting input of ``sg13g2_nor2b_1`` and moves after phi,
       like bits 0 to 5. The smallest step at ss_cold stayed at the 63 to 64 pair until the
       trim DAC's NMOS drivers were made three times wider (``doc/failures.rst``).
     - The trim bench prints the code pair of its smallest and largest step at every corner.
   * - 20
     - railp reconnected on the falling trk while the PMOS halves of the track switches still
       conducted.
     - costs dc margin at corners
     - railp reaches vrefp through two PMOS in series, gated by trk and by an inverter behind
       trkb.
     - dc through the shim at every corner; ``doc/failures.rst``.
   * - 21
     - Two tracking-error figures disagreed (45 uV and 0.40 mV at ss_cold), and the track
       switches had been left as they were on the smaller one.
     - docs wrong
     - One figure, the settle bench's ``track_error_mv`` (README results table). The track
       switches stay unboosted: the error sits on the arrays' sample, so the SAR reads it
       against an 88 mV LSB, and the residue dumps carry it as a first difference, which
       shapes it out of the band.
     - The settle bench at every corner and the crossed corners.
   * - 22
     - The SAR control used the project's own flip-flops and latches.
     - departs from the specification
     - ``sg13g2_dfrbp_1``, ``sg13g2_dfrbpq_1`` and ``sg13g2_dlhrq_1`` again; the MOSFET aim
       is gone and the README keeps the count by block.
     - The cell list of ``luazero_sar_logic``; rotation and conversion rows.
   * - 23
     - The output common mode rose with the swing at ss_cold, and the opamp's gain at the
       full-scale state was never measured.
     - costs swing near full scale
     - Not mended. In the dc run at ss_cold the output common mode moves by 11 mV (0.640 to
       0.651 V) and the highest output is 0.887 V. The swing bench holds the opamp at 0.73 V
       differential with the cmfb's dc equivalent: the common mode stays within 7 mV of
       mid-scale at every corner, but the gain at that state falls to 47 % of mid-scale at
       ss_hot, because the first-stage outputs have little room between their cascodes
       (``doc/failures.rst``).
     - Row ``fullscale_gain`` (pending); the dc bench prints the output common mode and
       extremes at every corner.
   * - 24
     - At ss_cold the SAR misjudged by more than one LSB.
     - costs swing and in-band noise
     - The comparator was clocked before its inputs had settled. The comparator clock now waits
       three delays after each capture and two after phs, and the NMOS reference switches and
       the compare switches are wider (``doc/failures.rst``).
     - Row ``quantizer_code_errors`` of the quantizer bench at every corner; the dc bench's
       residue span.

Findings of the loop model
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - With the rectangular window the 32000-clock record of an ideal loop read 83.0 dB at
       -4 dBFS and 69.6 dB at -3.9 dBFS, because the shaped noise above the band leaks into it
       through sidelobes that fall as 1/f.
     - blocks sndr
     - A Hann window on the same coherent record, the tone taken as its three bins and bins 0
       and 1 left to the dc: 82.4 and 83.0 dB on the same two records.
     - Tests hann-1 to hann-4 of ``tests/tcl/spectrum.test``; the sndr rows.
   * - 26
     - Over the five samples the model bench read 60.8 to 72.6 dB at tt and 60.3 to 74.0 dB
       over the four corners. In scratch runs of the model on the parameters of the two worst
       samples at tt (with the offset of the first model bench), putting back the nominal Cs groups alone lifted them from 60.9 and
       63.9 dB to 77.9 and 78.6 dB (noise off), while the nominal opamp gain, comparator
       offset, offset, Cf or arrays moved them by 0.3 dB or less.
     - costs SNDR at mismatch samples
     - Not built: data-weighted averaging of Cs as 15 units of 53 fF, which shapes the level
       errors of the feedback DAC.
     - Row ``sndr_worst_seed`` of the model bench (pending).
   * - 27
     - The opamp's open-loop gain at tt moved from 68.6 dB nominal to 54.5 to 67.7 dB over the
       five samples. The first-stage loads sense the common mode with a pair of NMOS on each
       load node, whose differential conductances cancel only as far as the pair matches.
     - costs gain margin and leak at mismatch samples
     - None yet. The mend of the first stage's headroom (``fullscale_gain``) is to revisit the
       loads. The model takes each sample's gain, so its leak follows.
     - The gain printed by the model bench at every corner and sample.
   * - 28
     - The model's residue gain, set by the array and Cf capacitances and the opamp gain,
       comes out at 0.999, while the dc bench fits k = 0.962 to 0.981 to the transistors over
       the corners. Started from the transistor state, the model gave the same codes for 3 to
       13 clocks and then parted.
     - costs margin on model_agreement
     - None yet: the 128-clock means still agree (0.000 to 0.115 % FS over the corners). A
       residue-gain parameter from a block run of a dump would close the gap.
     - Rows model_agreement and residue_gain of the dc bench (through the shim).

Findings of the review of the drawn opamp and the loop model
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The model added the opamp's noise only on the tracking pair's sample, where the loop
       shapes it. The summing nodes also carry it when Cs and the trim leave them at the end
       of phase I and when P and H leave them at the end of phase S; with those two terms the
       nominal SNDR falls from about 76 dB to 71.2 to 71.6 dB at tt.
     - falsifies sndr
     - The model adds both frozen terms, each from a ``.noise`` run of that phase's network
       with the opamp's own generators summed on the leaving plates (``frozen.sp``). The
       nominal SNDR is now 72.4 to 74.1 dB over the corners. The opamp's density, 18.7 nV/rtHz
       at tt against the 11 that the budget needs, is mended with the redesigned first stage.
     - Row sndr of the model bench at every corner; the bench prints both frozen sigmas and
       ``sndr_unfrozen_db``.
   * - 30
     - A model with k = 0.5 or with the residue feedback all but removed still agreed with the
       transistors' 128-clock mean within 0.115 % FS, and the model's k (0.999) left out the
       comparator's input capacitance on the converting pair.
     - falsifies model_agreement
     - The comparator side of the pair is read in ``caps.sp`` and shares the pair's charge at
       the split in the model. The dc post fits k to the model's own record and replays the
       transistors' codes into the model, comparing the integrator at every phase end. The
       model's k (0.951 at tt) still sits below the transistors' (0.968), because the
       comparator's charge at the split is not a small-signal figure (``doc/failures.rst``).
     - Project rows ``model_residue_gain`` (pending) and ``model_replay`` of the dc bench
       through the shim; tcltest cases of ``tests/tcl/dc_model.test`` in which the residue
       feedback is halved or removed and both figures fail.
   * - 31
     - At ss_hot the first stage has 41 mV above vdsat on the input pair, 14 mV on the NMOS
       cascodes and 13 mV on the NMOS loads, and mismatch takes it.
     - blocks fullscale_gain and dc_gain
     - Not mended here: the first stage is redesigned and redrawn with lower-vdsat loads and
       cascodes and a replica-biased vbnc.
     - Rows ``fullscale_gain`` and the drawn opamp's ``dc_gain`` (both pending), the crossed
       corner ff_hot_lv.
   * - 32
     - Mismatch reverses the sign of the opamp's dc gain, and the decks read its magnitude, so
       a broken stage ranked as the best opamp.
     - falsifies the model's gain at samples
     - The model's block run reads the gain and its phase at 10 Hz at seven output states and
       fails at a phase beyond 90 degrees. It fails sample 4 at tt, ss_hot and ff_cold and
       samples 2 and 4 at ss_cold. The loads whose gain is set by output conductance come with
       the redesigned first stage.
     - The model bench at every corner and sample (``offset_in_trim_range`` pending for the
       failing samples).
   * - 33
     - The drawn opamp's partners do not see the same neighbours (outn to xp 5.43 fF against
       outp to xn 0.38 fF, and others).
     - docs wrong; small offset
     - Not mended here: the redrawn opamp gets a track order that gives each partner the same
       neighbours, and a listing of partner couplings.
     - The redrawn opamp's configuration.
   * - 34
     - The model took one gain for every output state, while the swing bench reads 46.9 % of
       the mid-scale gain at the full-scale state at ss_hot.
     - costs margin on sndr
     - The model's charge transfers take 1/A linear between seven output states of the
       opamp's block run at each corner and sample.
     - Row sndr at every corner; the bench prints ``gain_fullscale_pct``.
   * - 35
     - The model's offset is the opamp's closed-loop offset alone, without switch injection.
     - costs margin on offset_in_trim_range
     - Not mended here: the offset comes from a short closed-loop transient of the phase-I and
       phase-S networks once the calibration logic is built.
     - Rows ``offset_in_trim_range`` and ``offset_residual`` at every corner and sample.
   * - 36
     - CI took 6,977 of its 7,200 s, about 10 CPU-hours a run.
     - blocks every later landing
     - The trim bench runs on KLU, which saved 4 %; longer groups of codes between resets
       were tried and failed (``doc/failures.rst``), so it keeps 199 clocks. The trim fault
       runs on the short carry bench at typical alone, the sampler fault runs in every CI run
       again, the model's caps deck converges by gmin stepping and its spectra come from an
       FFT, the shim's runs and the unit tests start ahead of and beside signoff, and
       ``tcl/cpu_watch.tcl`` records the CPU of every run.
     - The wall time and per-run CPU of the clean-clone run in the README.
   * - 37
     - At ff, 85 C and 1.32 V the first stage lacked room; windows read up to 0.73 % FS
       through 1 kohm sources.
     - blocks dc_accuracy
     - PMOS cascodes 0.5 um long, NMOS cascodes 32 um wide.
     - Row ``dc_accuracy_windows``; crossing ff_hot_hv.
   * - 38
     - The README lacked operating conditions and a code's value, and put the reversed opamp
       gain near full scale alone.
     - misleads users
     - Conditions table and code value; reversal at any output state.
     - Documents only; no run.
