# Luazero

Luazero is a self-calibrating second-order delta-sigma modulator in IHP SG13G2 at 1.2 V. It
digitises the diagnostics inputs of an optical-link transceiver (laser bias, received power,
supply, temperature) through one shared differential input of ±0.6 V full scale, sampled at
3.2 MHz over a 50 kHz band. A single switched-capacitor integrator closes a loop around a 4-bit
asynchronous SAR quantizer, and the SAR residue is fed back through the same integrator, so one
opamp gives NTF = (1 - z^-1)^2. A 7-bit capacitive trim DAC at the summing node cancels the
offset that the loop cannot shape. Every block is at transistor level on the kit's sg13_lv
devices, cap_cmim and sg13g2_stdcell cells.

```
            vinp/vinn                         luazero_opamp
 bootstrap ---> luazero_sampler ---+--> sump/sumn -|>---+--> outp/outn --+
                (Cs, Cf, reset)    |                    |                |
 luazero_trim_dac (7 bit) ---------+     luazero_bias   |                |
                                   |    (vcmi, biases)  |   three SAR arrays A, B, C
                                   +--- residue dumps <-+-- (track, convert, dump, swap)
                                                             |        |
                              luazero_comparator <-----------+        |
                                     |                                |
 clk -> luazero_clockgen --> luazero_sar_logic (roles, bits, code[3:0]) 
```

## Status

Every block, the top level `cells/luazero.spice` and the benches of the transistor rows exist,
all as schematics. The whole modulator converts at every locked corner. With the kit's PSP103,
to which ngspice 45 applies no Newton limiting, the dc, sine and quantizer decks stop with
'timestep too small' before their records end, at a point that moves with any change of the
netlist (`doc/failures.rst`). Those rows stand in `signoff/pending` with reasons that start
with 'tool:', and the same decks run through the project's Newton-limiting shim (see
"Simulator aid" below) stand in for them: `make check` holds dc, sine and quantizer at tt to
their rows, and `make limshim-corners` runs dc at the other corners. The opamp's gain at the
full-scale state (row `fullscale_gain`), the loop model, the calibration logic and the drawn
opamp stand in `signoff/pending` too.

Reset holds the clock generator in phase S. There the Cs bottom plates sample vcm with the
bootstrapped switches off, the SAR array top plates and the comparator inputs sit on vcmi, the
first-stage outputs of the opamp are shorted and its outputs are pulled to vcm, so every
capacitor plate and latch has a path to a defined level.

## Results

Every figure is from the schematic (no block is drawn yet). The whole-circuit figures come from
the dc deck through the Newton-limiting shim, outside signoff and not a sign-off: at tt from
`make limshim` in the clean-clone `.ci/run` of commit 75bdb3a, at the other corners from
`make limshim-corners` on the cells of commit ea6b22d (the trim DAC's NMOS drivers were widened
after it, and at the dc bench's code 64 they do not switch). Every one of those runs had no
accepted time point clamped.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| dc_accuracy, +0.3 V in (% FS) | 0.042 | 0.156 | 0.042 | 0.156 | at most 0.5 |
| mean output, 128 clocks (mV) | 299.75 | 299.06 | 299.75 | 299.06 | 300 ideal |
| startup (clocks) | 0 | 0 | 0 | 0 | at most 64 |
| residue gain k | 0.9719 | 0.9812 | 0.9786 | 0.9620 | 0.93 to 1.05 (project row) |
| residue span (mV) | 86.5 | 81.5 | 94.0 | 66.4 | at most 105 (project row) |
| residue, lowest to highest (mV) | 2.8 to 89.3 | 3.9 to 85.3 | -3.3 to 90.7 | 19.8 to 86.3 | one LSB is 88 |
| rotation errors | 0 | 0 | 0 | 0 | 0 (project row) |
| longest SAR conversion (ns) | 13.0 | 20.0 | 18.1 | 9.0 | at most 40 (project row) |
| largest integrator state (mV) | 460 | 441 | 477 | 439 |  |
| output common mode while converting (V) | 0.599 to 0.603 | 0.599 to 0.602 | 0.640 to 0.651 | 0.600 to 0.603 | |
| lowest / highest output (V) | 0.372 / 0.832 | 0.381 / 0.822 | 0.410 / 0.887 | 0.381 / 0.820 | |
| differential output at reset release (mV) | 0.0 | 0.0 | 0.0 | 0.0 |  |
| output common mode at reset release (V) | 0.6002 | 0.6001 | 0.6082 | 0.6006 |  |

The block figures come from `signoff run` in the same clean-clone run of 75bdb3a, as the
benches printed them.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| phase_margin (deg) | 75.7 | 83.5 | 93.6 | 68.8 | at least 60 |
| differential crossover (MHz) | 38.4 | 27.6 | 33.6 | 55.3 |  |
| differential DC loop gain (dB) | 59.2 | 57.0 | 65.7 | 59.7 |  |
| cm_phase_margin (deg) | 115.9 | 116.3 | 120.3 | 117.1 | at least 60 |
| common-mode DC loop gain (dB) | 9.4 | 10.1 | 10.0 | 8.4 |  |
| settling to 0.1 % of 200 mV (ns) | 33.4 | 50.8 | 69.9 | 21.4 | at most 120 |
| settle bench step (mV) | 199.78 | 199.64 | 199.80 | 199.93 |  |
| tracking error on the arrays (mV) | 0.0024 | 0.0235 | 0.4398 | 0.0010 |  |
| clock non-overlap gap (ns) | 0.589 | 0.880 | 0.714 | 0.399 | at least 0.3 (project row) |
| early-phase lead (ns) | 0.546 | 0.843 | 0.760 | 0.369 | at least 0.3 (project row) |
| trim step, smallest to largest (mV) | 0.292 to 0.313 | 0.253 to 0.360 | 0.226 to 0.354 | 0.287 to 0.330 | 0.2 to 0.5 |
| code pairs of the smallest / largest step | 123-124 / 31-32 | 2-3 / 3-4 | 91-92 / 4-5 | 2-3 / 31-32 | |
| trim step over five mismatch samples (mV) | 0.280 to 0.340 | | | | 0.2 to 0.5 |
| opamp gain at mid-scale (dB) | 68.6 | 65.8 | 74.9 | 69.9 |  |
| gain at the full-scale state (% of mid-scale) | 81.0 | 46.9 | 93.3 | 97.1 | at least 90 (project row, pending) |

The sine deck through the shim at tt (`make limshim`, 75bdb3a) reads a sinc3 tracking error
of 0.099 % FS (limit 0.5) and 183 uW of power (limit 300). The quantizer bench
through the shim converts every one of its 46 levels to the right code at every locked corner,
with its longest conversion at 12.9 ns at tt (`make limshim`, 75bdb3a) and 20.0, 18.5 and
8.8 ns at ss_hot, ss_cold and ff_cold (`make limshim-run` on the cells of afbb08f, whose SAR
blocks are the final ones). Rows that are not listed were not measured. The crossed corners are
in `doc/crossed_corners.rst`.

The residue is the integrator output where the arrays track it, 1 ns before phase I ends,
against the level of the code that the following conversion gave. Its levels sit at the bottom
of each code band, so a right SAR gives residues from 0 to one LSB (88 mV). The residue gain is
the least-squares fit of k in w(end of S) - w(end of I before) = k (r[n] - r[n-1]). The dc
window is the 128 clocks from the 16th clock after reset release.

The stability bench gives every node 1 Tohm to ground and a first guess near the tt operating
point, so each of its four operating points converges by gmin stepping at every corner, and its
post script fails when the run log shows a transient-op fallback. The tracking error is the
voltage on the tracking arrays against the integrator output 1 ns before the arrays sample. The
clock generator's gap is measured from the falling phase at 10 % of vdig to the rising one at
10 %, and the early-phase lead between the 50 % points of an early phase and its main phase.
The full-scale gain is the opamp's open-loop differential gain at 0.73 V differential output,
with the switched-capacitor cmfb replaced by its dc equivalent, against its gain at zero.

## Size and CPU time

The whole circuit has 1,130 MOSFETs (counted from the subcircuits, standard cells flattened):

| block | MOSFETs |
|---|---|
| luazero_sar_logic | 534 |
| luazero_sar_array, three | 285 |
| luazero_sampler | 78 |
| luazero_trim_dac | 78 |
| luazero_clockgen | 58 |
| luazero_comparator | 29 |
| luazero_opamp | 29 |
| luazero_bootstrap, two | 20 |
| top-level reset and clock gates | 10 |
| luazero_bias | 9 |

The SAR logic holds the kit's `sg13g2_dfrbp_1`, `sg13g2_dfrbpq_1` and `sg13g2_dlhrq_1` cells
for its register, role ring and output latches, and four `sg13g2_dlygate4sd3_1` cells that time
the comparator clock.

Each iteration evaluates the model of every MOSFET, so the cost follows the MOSFET count and the
number of iterations. ngspice's 'Total analysis time' is elapsed time, so the CPU figures here
come from the operating system. At ss_cold two scratch runs of the dc deck through the shim on
the cells of commit 2aa1fec, 4 and 20 clocks after reset, took 109.9 and 376.0 CPU-s
(`/usr/bin/time`, user time, beside a clean-clone CI run), so 16.6 CPU-s for each clock after
reset. At tt the whole dc deck through the shim took 2,024 s of analysis for the 2 us supply
ramp, the reset and 145 clocks in the clean-clone run of commit 75bdb3a, at full priority on a
core of its own beside the sign-off runs, which is about 14.0 CPU-s a clock with the ramp and
reset counted in. The aim is 15 CPU-s a clock at ss_cold (`signoff/pending`, cpu_per_clock).

A clean-clone `.ci/run` of commit 75bdb3a (empty HOME, `../shared` beside it, 8 cores) took
3,027 s of wall time and ended SIGNOFF OPEN, with exit 0: 98 pytest and 182 tcltest cases
passed, the specification rows took 2,219 s and the two planted faults 799 s, both caught, with
the shim's dc, sine and quantizer runs at tt (2,024, 2,026 and 525 s) beside them.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Tcl 8.6 with tcllib
(tcltest) for the bench post-processing, the measurements and their tests, Python 3 with numpy
and pytest for the bench scripts that are still in Python (settle, stability, sine), a C compiler
for the simulator aid below, and `signoff`, the sign-off command installed on the project's
machines. The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure stands in `signoff/pending`. The shim is C because
ngspice loads models only as compiled OSDI objects, which Tcl cannot provide.

## Simulator aid: the Newton-limiting shim

`sim/limshim/limshim.c` is a simulator aid, not part of the IP, and signoff never uses it. The
kit's PSP103 is compiled through OpenVAF without `$limit`, so ngspice 45 applies no Newton
limiting to it: a large Newton step makes the model return NaN and the run ends 'timestep too
small'. The shim is an OSDI object that ngspice loads in place of the kit's `psp103.osdi`. It
calls the kit's own model, but evaluates it, and builds the Newton right-hand side, at node
voltages clamped to -1.5 V to 2.7 V, a window outside every legitimate level of the circuit,
and reports each clamped evaluation as limited, so ngspice cannot accept an iteration that was
clamped. It counts the clamped evaluations and the accepted time points whose last evaluation
was clamped (which must be zero), and notes the lowest and highest iterate it saw.

`sim/limshim/rundeck.tcl` runs one bench at one corner through it, outside signoff: the same
deck, cells, corner libraries and options as `signoff sim` (the header is tested against two
that signoff wrote, `tests/fixtures/`), then the bench's own post script. After the figures it
holds each one to the `[[spec]]` rows of `signoff/luazero.limits.toml` and
`signoff/luazero.toml` and prints a line per row with its value, limit and verdict. At a
locked corner a row applies when it has no corners list or names that corner; at a crossed
corner only the rows without a corners list apply. A row that applies but is not met, or whose
figure was not printed, fails the run, and so do a stopped run, a failed post script, a missing
or garbled report and an accepted clamped point. The exception is a row listed in
`signoff/pending` with a reason that does not start with 'tool:', which is printed as a listed
miss. The rows pending for a 'tool:' reason stand in the list because signoff cannot simulate
their decks, so the shim's runs must meet them. Stretch rows are printed and never gate. The
shim's figures stand in for those rows; they are not a sign-off.

| command | what it runs through the shim |
|---|---|
| `make limshim` | dc, sine and quantizer at tt, one process each; `make check` runs it beside `signoff run` |
| `make limshim-corners` | dc at ss_hot, ss_cold and ff_cold, one process each |
| `make crossed` | the block benches in `CROSSED_BENCHES` at every corner of `sim/crossed_corners.toml`, `CROSSED_JOBS` at a time, with a summary |
| `make limshim-run BENCH=trim CORNER=ss_cold` | one bench at one corner, locked or crossed |

The dc deck at the other three corners is a make target of its own and not yet part of CI. The
clean-clone run of 75bdb3a took 50 minutes without them, with all 8 cores busy through its 37
minutes of specification rows, and each of the three runs costs about 45 CPU-minutes, so with
them CI would take an estimated 70 to 90 minutes of its 120. That was not tried, so they stand
as `limshim_corners_in_ci` in `signoff/pending`, and the results table gives their figures with
the commit they ran on.

The crossed corners are ss at -40 C and 1.32 V, ff at 85 C and 1.08 V, sf and fs at typical,
ss with bcs passives and ff with wcs passives. The kit's `cornerDIO.lib` has no sf or fs
section, so those two corners use the typical diodes. `make crossed` runs outside CI because
the trim bench alone takes 20 CPU-minutes or more a corner.

## Use

On a fresh machine these two commands do all the set-up:

| command | what it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make` | runs the main job, the dc bench at typical through `signoff sim` |
| `bash .ci/run` | installs what it needs and runs `make check`: the unit tests, then `signoff run` on every configuration in `signoff/` with the shim's runs beside it (`make limshim`), and prints `signoff/pending` |

`make sim BENCH=settle CORNER=ss_cold` runs one bench at one corner.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one subcircuit per block; `luazero.spice` is the top level that benches include |
| `benches/` | ngspice decks and the scripts that turn their waveforms into figures |
| `tcl/measure.tcl` | the measurements in Tcl (wrdata reading, sampling, codes, start-up, dc window, residue gain and span, rotation, conversion time, trim steps) |
| `python/luazero/measure.py` | the measurements still in Python (sinc3 tracking, phase margin, settling) |
| `tests/tcl/` | tcltest tests of the Tcl scripts, the row checks of the shim runner and the shim on one kit NMOS; `tests/fixtures/` holds run headers that signoff wrote |
| `tests/unit/` | pytest tests of the Python measurements; `tests/cases/` holds hand-written inputs of both |
| `sim/limshim/` | the Newton-limiting shim (C) and the Tcl scripts that run a deck through it and hold its rows |
| `sim/crossed_corners.toml` | the crossed corners, outside the locked set |
| `tests/faults/` | planted faults that `signoff run` applies to a copy |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review findings and design failures |
