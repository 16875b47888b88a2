Crossed corners
===============

The locked corners pair slow devices with the low supply and fast devices with the high one.
The specification's ranges also allow the crossings below, and each block's shortest bench was
run once at each of them through the Newton-limiting shim (``make crossed``, schematic). The
trim bench ran on the cells of commit 2aa1fec, the others on those of ea6b22d, which differ
only in the trim DAC's narrower NMOS drivers, part of the phase-I load. The corners
are defined in ``sim/crossed_corners.toml`` and are not part of CI.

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

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - sf_typ
     - fs_typ
     - ss_bcs
     - ff_wcs
     - Row
   * - phase_margin (deg)
     - 78.2
     - 70.3
     - 74.7
     - 76.0
     - 77.9
     - 74.8
     - at least 60
   * - cm_phase_margin (deg)
     - 113.6
     - 124.4
     - 116.3
     - 115.8
     - 119.4
     - 113.7
     - at least 60
   * - differential dc loop gain (dB)
     - 64.1
     - 40.3
     - 55.3
     - 60.6
     - 56.5
     - 60.3
     -
   * - settling (ns)
     - 39.4
     - 35.1
     - 31.7
     - 34.5
     - 40.7
     - 27.0
     - at most 120
   * - tracking error (mV)
     - 0.013
     - 0.002
     - 0.003
     - 0.002
     - 0.016
     - 0.001
     -
   * - clock gap (ns)
     - 0.499
     - 0.670
     - 0.586
     - 0.598
     - 0.880
     - 0.399
     - at least 0.3
   * - early-phase lead (ns)
     - 0.484
     - 0.587
     - 0.538
     - 0.559
     - 0.843
     - 0.369
     - at least 0.3
   * - quantizer code errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - longest conversion (ns)
     - 11.7
     - 13.6
     - 12.8
     - 13.0
     - 20.0
     - 8.7
     -
   * - opamp gain at mid-scale (dB)
     - 73.5
     - 49.4
     - 65.6
     - 69.4
     - 65.8
     - 69.9
     -
   * - full-scale gain against mid-scale (%)
     - 110.8
     - 40.8
     - 97.4
     - 63.0
     - 46.9
     - 97.1
     - at least 90 (pending)
   * - trim step, smallest to largest (mV)
     - 0.229 to 0.349
     - 0.259 to 0.321
     - 0.292 to 0.308
     - 0.290 to 0.314
     - 0.250 to 0.364
     - 0.288 to 0.330
     - 0.2 to 0.5

Every row that holds at the locked corners holds at the crossings, but for the full-scale gain,
which stands pending from the locked corners already (``doc/failures.rst``).

ff_hot_lv is the one crossing where a block leaves its design range. The opamp's open-loop gain
at mid-scale falls to 49 dB and the phase-I loop gain to 40 dB, against 66 dB and 57 dB at the
worst locked corner. The first-stage outputs sit at 0.28 V there, because the fast loads need
less gate voltage when hot, while the NMOS cascode gate (vbnc) holds the cascode sources at
0.18 V, so the cascodes have only 0.10 V across them and leave saturation. No row misses at the
crossing, but a 40 dB loop gain makes the integrator leak about 1 % a clock, which may cost dc
accuracy there; the dc deck was not run at the crossings. It stands in ``signoff/pending`` as ``crossed_ff_hot_lv_gain``. The mend is a
cascode bias that follows the loads' gate voltage, and it belongs with the full-scale gain
mend, which reworks the same first stage.
