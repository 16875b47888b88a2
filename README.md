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

The blocks, the top level `cells/luazero.spice` and the five benches exist. The stability and
settle benches run at every corner. The whole-circuit benches (dc, sine) do not yet get past
the first S phase after reset, and the trim bench stops after 2 to 40 us at most corners:
ngspice stops with 'timestep too small' (see `doc/failures.rst`). Their rows, the loop model,
the calibration logic and the drawn opamp stand in `signoff/pending`.

## Results

Figures from the schematic (no block is drawn yet), from `signoff run signoff/luazero.toml`
as recorded in `spec/values.csv` by that run. Rows that are not listed were not measured.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| phase_margin (deg) | 74.9 | 85.3 | 84.1 | 70.4 | at least 60 |
| differential crossover (MHz) | 52.6 | 27.6 | 47.1 | 55.4 | |
| cm_phase_margin (deg) | 108.1 | 96.1 | 91.6 | 110.7 | at least 60 |
| settling to 0.1 % of 200 mV (ns) | 24.6 | 40.7 | 60.0 | 14.9 | at most 120 |
| tracking error on the arrays (mV) | 0.0001 | 0.003 | 0.045 | 0.001 | |
| trim step, smallest to largest (mV) | stopped | stopped | stopped | 0.292 to 0.299 | 0.2 to 0.5 |
| dc_accuracy, startup, sine_tracking, power | not measured | not measured | not measured | not measured | |

All figures are from the schematic (no block is drawn yet), from the project's
`signoff run signoff/luazero.toml` in `.ci/run` on a clean clone of this revision (stability and
settle benches, and the one trim run that completed). The tracking error is the voltage on the tracking arrays against the integrator
output 1 ns before the arrays sample. That whole CI run took 457 s of wall time on an 8-core
machine; the dc, sine and trim runs in it stop early, so a run in which they complete will take
longer. The whole circuit has about 1,420 MOSFETs, 1,140 of
them in standard cells. Its CPU time per modulator clock is not recorded yet, because no
whole-circuit run has reached steady conversion. A scratch block transient (schematic, not kept
in the repository) of the clock generator, SAR logic and comparator alone, with a stand-in for the arrays, took 855 CPU-s for 10 clocks at tt
(gear, reltol=1e-4; about 6.5 us per device evaluation and 2,400 time points a clock), far
above the 5 CPU-s per clock planned for the whole circuit.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy
and pytest, and `signoff`, the sign-off command installed on the project's machines. The last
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
