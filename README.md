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

Every block, the top level `cells/luazero.spice` and six benches exist. The stability, settle,
clock generator and trim benches run to the end at every corner they were tried at, and the
whole modulator converts at tt: with +0.3 V in, the codes settle within a few clocks to 10, 11
and 12 around the ideal 10.9, and the three SAR arrays take their roles in the order
P(n+1) = H(n-1), H(n+1) = P(n). The dc deck still stops with 'timestep too small' on the first
step after a rising clock edge, 13 to 45 clocks after reset depending on the bench's clock edge
(`doc/failures.rst`), so dc_accuracy and startup have no figure yet, and the sine deck stops
the same way 105 of its 145 clocks after reset. Those rows, the sine rows, the other corners of
the transistor rows, the loop model, the calibration logic and the drawn opamp stand in `signoff/pending`.

Reset holds the clock generator in phase S. There the Cs bottom plates sample vcm with the
bootstrapped switches off, the SAR array top plates and the comparator inputs sit on vcmi, the
first-stage outputs of the opamp are shorted and its outputs are pulled to vcm, so every
capacitor plate and latch has a path to a defined level.

## Results

Figures from the schematic (no block is drawn yet), from `signoff sim signoff/luazero.toml
BENCH --corner CORNER` runs of this revision on a loaded 8-core machine, as printed by those
runs, except the trim steps at ss_hot, ss_cold and ff_cold, which come from a `signoff run` of
`.ci/run` on a clean clone of this revision. Rows that are not listed were not measured.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| phase_margin (deg) | 73.1 | 83.6 | 80.4 | 76.3 | at least 60 |
| differential crossover (MHz) | 48.3 | 27.6 | 49.5 | 55.0 | |
| differential DC loop gain (dB) | 63.6 | 57.0 | 69.0 | 66.0 | |
| cm_phase_margin (deg) | 114.1 | 116.3 | 124.2 | 117.3 | at least 60 |
| settling to 0.1 % of 200 mV (ns) | 33.5 | 50.9 | 69.8 | 21.5 | at most 120 |
| settle bench step (mV) | 199.78 | 199.64 | 199.80 | 199.93 | |
| tracking error on the arrays (mV) | 0.0007 | 0.017 | 0.40 | 0.0005 | |
| clock non-overlap gap (ns) | 0.589 | 0.880 | 0.714 | 0.399 | at least 0.3 (project row) |
| early-phase lead (ns) | 0.546 | 0.843 | 0.760 | 0.369 | at least 0.3 (project row) |
| trim step, smallest to largest (mV) | 0.290 to 0.319 | 0.258 to 0.354 | 0.205 to 0.354 | 0.144 to 0.452 | 0.2 to 0.5 |
| trim step over five mismatch samples (mV) | 0.272 to 0.348 | | | | 0.2 to 0.5 |

The stability bench recomputes the operating point for each of its ac runs. In a scratch check
that operating point failed at tt and ss_cold and fell back to a transient one with the
loop-break inductors open, so the margins in the table are not trusted until the bench holds
its operating point (`signoff/pending`, stability_bench_op). A scratch copy of the bench with
`rshunt=1e12` and a `.nodeset` from a checked operating point read phase margins of 76.0, 83.6,
93.6 and 69.1 deg at tt, ss_hot, ss_cold and ff_cold.

The tracking error is the voltage on the tracking arrays against the integrator output 1 ns
before the arrays sample. The clock generator's gap is measured from the falling phase at 10 %
of vdig to the rising one at 10 %, and the early-phase lead between the 50 % points of an early phase and
its main phase.

## Size and CPU time

The whole circuit has 1,095 MOSFETs (counted from the subcircuits, standard cells flattened):

| block | MOSFETs |
|---|---|
| luazero_sar_logic | 510 |
| luazero_sar_array, three | 276 |
| luazero_sampler | 78 |
| luazero_trim_dac | 76 |
| luazero_clockgen | 58 |
| luazero_comparator | 29 |
| luazero_opamp | 29 |
| luazero_bootstrap, two | 20 |
| top-level reset and clock gates | 10 |
| luazero_bias | 9 |

The dc run at tt (`signoff sim`, schematic) took 1,408 CPU-s of analysis up to its stop 42
clocks after reset, about 32 CPU-s a clock, on a machine that ran ten other ngspice jobs at the
same time. There is no CPU-s figure per clock at ss_cold yet: the dc run at ss_cold in the
clean-clone `.ci/run` stopped 4 ns after the reset release, before its first clock. A scratch run (not kept) of an earlier state of the same circuit, with a two-cell
delay line in the clock generator and four other jobs on the machine, took about 22 CPU-s a
clock, with about 400 accepted time points a clock, 270 of them in the 10 ns of the SAR
conversion, and 9 ms of device evaluation per Newton iteration.

A clean-clone `.ci/run` of this revision, before the two clock generator rows were given their
reason, took 3,533 s of wall time on an 8-core machine: 2,824 s for the specification rows,
bound by the sine run, and 705 s for the planted fault. It ended SIGNOFF FAIL only because
those two rows lacked the reason that the cell has no vdd supply; with the reason added, a
sign-off run of the clock generator rows alone passes them. The whole `.ci/run` has not been
repeated on the final revision.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy
and pytest for the bench scripts and their tests, and `signoff`, the sign-off command installed on the project's machines. The last
line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failure stands in `signoff/pending`.

## Use

On a fresh machine these two commands do all the set-up:

| command | what it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make` | runs the main job, the dc bench at typical through `signoff sim` |
| `bash .ci/run` | installs what it needs and runs `make check`: the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make sim BENCH=settle CORNER=ss_cold` runs one bench at one corner.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one subcircuit per block; `luazero.spice` is the top level that benches include |
| `benches/` | ngspice decks and the scripts that turn their waveforms into figures |
| `python/luazero/measure.py` | the measurements (sampling, sinc3 tracking, phase margin, settling, trim steps) |
| `tests/unit/` | unit tests of the measurements; `tests/cases/` holds their hand-written inputs |
| `tests/faults/` | planted faults that `signoff run` applies to a copy |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review findings and design failures |
