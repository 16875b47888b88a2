Crossed corners
===============

The locked corners pair slow devices with the low supply and fast devices with the high one.
The specification's ranges also allow the crossings below, and each block's shortest bench was
run at each of them through the Newton-limiting shim. The corners are defined in
``sim/crossed_corners.toml`` and are not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - ss_cold_hv
     - ss
     - 1.32
     - -40
     - wcs
   * - ff_hot_lv
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_hot_hv
     - ff
     - 1.32
     - 85
     - bcs
   * - sf_typ
     - sf
     - 1.2
     - 27
     - typ
   * - fs_typ
     - fs
     - 1.2
     - 27
     - typ
   * - ss_bcs
     - ss
     - 1.08
     - 85
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - -40
     - wcs

The kit has no sf or fs diode corner, so sf_typ and fs_typ use the typical diodes.

Results
-------

The opamp rows (stability, settle and swing benches) come from runs on the cells and layout of
commit 162f1d2, with the opamp extracted, in a scratch copy
(``tclsh sim/limshim/rundeck.tcl BENCH CORNER``). The clock generator and quantizer rows come
from ``make crossed`` on the cells of commit ea6b22d (schematic), whose clock generator and SAR
blocks are the present ones, and the clock generator alone was run at ff_hot_hv on the present
cells; the quantizer holds no opamp and was not run at ff_hot_hv. The trim rows come from
``make crossed`` on the cells of commit 2aa1fec, with the opamp before 162f1d2, and were
not run again or at ff_hot_hv. The dc rows come from ``make limshim-corners`` on the cells and
layout of commit 162f1d2 in a scratch copy, with the opamp extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ff_hot_hv
     - sf_typ
     - fs_typ
     - ss_bcs
     - ff_wcs
     - Row
   * - phase_margin (deg)
     - 84.8
     - 75.1
     - 72.9
     - 82.8
     - 83.6
     - 84.3
     - 83.3
     - at least 60
   * - cm_phase_margin (deg)
     - 112.3
     - 121.1
     - 121.4
     - 114.7
     - 114.4
     - 117.1
     - 112.7
     - at least 60
   * - differential dc loop gain (dB)
     - 65.1
     - 46.7
     - 45.8
     - 55.3
     - 62.5
     - 57.6
     - 61.3
     -
   * - settling (ns)
     - 49.1
     - 36.1
     - 29.6
     - 39.8
     - 41.8
     - 50.0
     - 32.6
     - at most 120
   * - tracking error (mV)
     - 0.012
     - 0.002
     - 0.002
     - 0.003
     - 0.003
     - 0.012
     - 0.001
     -
   * - opamp gain at mid-scale (dB)
     - 73.4
     - 55.7
     - 55.2
     - 65.7
     - 70.3
     - 66.7
     - 70.3
     -
   * - full-scale gain against mid-scale (%)
     - 109.5
     - 36.2
     - 53.8
     - 101.4
     - 71.3
     - 52.5
     - 99.5
     - at least 90 (pending)
   * - clock gap (ns)
     - 0.499
     - 0.670
     - 0.521
     - 0.586
     - 0.598
     - 0.880
     - 0.399
     - at least 0.3
   * - early-phase lead (ns)
     - 0.484
     - 0.587
     - 0.441
     - 0.538
     - 0.559
     - 0.843
     - 0.369
     - at least 0.3
   * - quantizer code errors
     - 0
     - 0
     - not run
     - 0
     - 0
     - 0
     - 0
     - 0
   * - longest conversion, quantizer (ns)
     - 11.7
     - 13.6
     - not run
     - 12.8
     - 13.0
     - 20.0
     - 8.7
     -
   * - trim step, smallest to largest (mV)
     - 0.229 to 0.349
     - 0.259 to 0.321
     - not run
     - 0.292 to 0.308
     - 0.290 to 0.314
     - 0.250 to 0.364
     - 0.288 to 0.330
     - 0.2 to 0.5
   * - dc_accuracy, window from clock 16 (% FS)
     - not run
     - 0.271
     - 0.385
     - not run
     - not run
     - not run
     - not run
     - at most 0.5
   * - worst window from clock 16 to 32 (% FS)
     - not run
     - 0.385
     - 0.500
     - not run
     - not run
     - not run
     - not run
     - at most 0.5
   * - model_agreement (% FS)
     - not run
     - 0.115
     - 0
     - not run
     - not run
     - not run
     - not run
     - at most 0.2

Every row that holds at the locked corners holds at the crossings that were run, but for the
full-scale gain, which stands pending from the locked corners already (``doc/failures.rst``).
At ff_hot_hv the worst dc window lands on the limit of 0.5 % FS. The other dc rows at the two
fast, hot crossings are in the README's results table.

With fast devices at 85 C the first stage has the least room of any corner: the tail sits at
vcmi plus the input pair's vsg, 0.61 V at 1.08 V and 0.64 V at 1.32 V, against 0.75 V at tt,
and holds the input pair, the PMOS and NMOS cascodes and the loads beneath it. The first-stage
outputs, set by the loads' gate voltage, sit at 0.28 and 0.30 V, less than the NMOS cascode's
and the load's vdsat together, so the NMOS cascodes have 0.09 V across them against a vdsat of
about 0.15 V, while the input pair has 0.17 and 0.18 V and the loads their vdsat (stability
bench's operating point, extracted opamp). The phase-I loop gain there is 46.7 and 45.8 dB,
against 58.1 dB at ss_hot, the worst locked corner, and the cascodes stand in
``signoff/pending`` as ``crossed_ff_hot_lv_gain``; the attempts with a vbnc that follows the
loads are in ``doc/failures.rst``.
