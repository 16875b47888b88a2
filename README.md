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

### Operating conditions

Every bench that holds the references, vcm or the bias sets them to these values, and every
figure in this README holds for them. The source impedances are those of `benches/dc.sp`.

| pin | condition | source impedance |
|---|---|---|
| vdd, vdig | 1.2 V at tt; 1.08 to 1.32 V at the other corners, each setting its own | 0.5 ohm |
| vrefp | 0.93 V | 10 ohm |
| vrefn | 0.27 V | 10 ohm |
| vcm | 0.6 V | 10 ohm |
| ibias | 10 uA sunk by the pin (an NMOS diode to vss in `luazero_bias`) | current source from vdd |
| vinp, vinn | common mode 0.6 V, differential full scale ±0.6 V | 500 ohm a side |
| clk, rst_n | 3.2 MHz clock, 0 to vdig | 50 ohm |

Code c of code[3:0] stands for (2c − 15)/15 × (vrefp − vrefn), from −0.66 V at code 0 to
+0.66 V at code 15 with these references, so the mean of those levels over the 128-clock dc
window is the differential input, and every "% FS" in the project is of 0.6 V.

## Status

Every block, the top level `cells/luazero.spice` and the benches of the transistor rows exist.
The opamp with its common-mode feedback is drawn (see "Opamp layout" below), and every bench
that holds the opamp simulates the netlist extracted from that layout, in signoff and through
the shim alike; the other blocks are schematics. The whole modulator converts at every locked
corner. With the kit's PSP103, to which ngspice 45 applies no Newton limiting, the dc, sine and
quantizer decks stop with 'timestep too small' before their records end, at a point that moves
with any change of the netlist (`doc/failures.rst`). Those rows stand in `signoff/pending` with
reasons that start with 'tool:', and the same decks run through the project's Newton-limiting
shim (see "Simulator aid" below) stand in for them: `make check` holds dc, sine and quantizer
at tt to their rows, and `make limshim-corners` runs dc at the other locked corners and at the
crossings of fast devices at 85 C. The loop model
(see "Loop model" below) takes its parameters from block runs at each corner and mismatch
sample, with the opamp's noise frozen on the summing nodes, its gain against the output state
and the comparator's capacitance on the converting pair, and meets the sndr row by 0.8 dB. Its per-sample SNDR misses the project row `sndr_worst_seed`, and at five mismatch
samples the opamp's gain is reversed, so the model bench fails there and `offset_in_trim_range`
stands in `signoff/pending`. Mismatch can reverse the first stage's gain at any output state,
mid-scale included, and a modulator with such a sample converts with a dc error several times
the dc row's limit. The model's residue gain sits 0.017
below the transistors' at tt (project row `model_residue_gain`). The opamp's gain at the
full-scale state (row `fullscale_gain`) and the calibration logic stand in `signoff/pending`
too. With fast devices at 85 C the opamp's first stage has the least room of any corner: its
NMOS cascodes are out of saturation there (`crossed_ff_hot_lv_gain`), and at ff, 85 C and
1.32 V the worst dc window reads 0.500 % FS, on the limit.

Reset holds the clock generator in phase S. There the Cs bottom plates sample vcm with the
bootstrapped switches off, the SAR array top plates and the comparator inputs sit on vcmi, the
first-stage outputs of the opamp are shorted and its outputs are pulled to vcm, so every
capacitor plate and latch has a path to a defined level.

## Results

The whole-circuit figures come from the dc deck through the Newton-limiting shim, outside
signoff and not a sign-off, with the opamp extracted from its layout: `make limshim-corners` and
`make limshim` on the cells and layout of commit 162f1d2 in scratch copies, at the four locked
corners and at the two crossings of fast devices at 85 C (ff_hot_lv at 1.08 V, ff_hot_hv at
1.32 V, bcs passives; `doc/crossed_corners.rst`). Every one of those runs had no accepted time
point clamped. `make check` runs the same deck at tt in CI.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_lv | ff_hot_hv | limit |
|---|---|---|---|---|---|---|---|
| dc_accuracy, +0.3 V in, window from clock 16 (% FS) | 0.156 | 0.156 | 0.042 | 0.156 | 0.271 | 0.385 | at most 0.5 |
| worst of the 17 windows from clock 16 to 32 (% FS) | 0.188 | 0.156 | 0.156 | 0.156 | 0.385 | 0.500 | at most 0.5 (project row) |
| clock at which the worst window starts | 20 | 24 | 25 | 25 | 21 | 21 | |
| mean output, window from clock 16 (mV) | 299.06 | 299.06 | 299.75 | 299.06 | 298.38 | 297.69 | 300 ideal |
| startup (clocks) | 0 | 0 | 0 | 0 | 0 | 0 | at most 64 |
| residue gain k | 0.9682 | 0.9793 | 0.9756 | 0.9639 | 0.9662 | 0.9595 | 0.93 to 1.05 (project row) |
| residue span (mV) | 78.3 | 87.6 | 96.5 | 67.2 | 85.7 | 88.3 | at most 105 (project row) |
| residue, lowest to highest (mV) | 8.8 to 87.1 | 0.1 to 87.7 | -3.8 to 92.7 | 20.4 to 87.6 | 2.1 to 87.8 | 1.3 to 89.6 | one LSB is 88 |
| rotation errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 (project row) |
| longest SAR conversion (ns) | 13.0 | 20.0 | 18.0 | 9.0 | 14.0 | 10.4 | at most 40 (project row) |
| largest integrator state (mV) | 458 | 449 | 454 | 441 | 453 | 454 |  |
| output common mode while converting (V) | 0.596 to 0.603 | 0.597 to 0.604 | 0.633 to 0.648 | 0.596 to 0.604 | 0.581 to 0.588 | 0.581 to 0.590 | |
| lowest / highest output (V) | 0.369 / 0.828 | 0.374 / 0.823 | 0.412 / 0.867 | 0.377 / 0.818 | 0.356 / 0.809 | 0.355 / 0.809 | |
| differential output at reset release (mV) | 0.0 | 0.0 | 0.0 | 0.0 | -0.1 | 0.0 |  |
| output common mode at reset release (V) | 0.6002 | 0.6002 | 0.6082 | 0.6006 | 0.5976 | 0.5973 |  |

The mean of one window moves in steps of one code level over 128 clocks, so dc_accuracy takes
the values 0.042, 0.156, 0.271, 0.385 and 0.500 % FS here (one step is 0.115 % FS), and the
17 windows from clock 16 to 32 spread over one or two steps. At ff_hot_hv the worst window
lands on the limit. The loop model, with the parameters that the dc post extracted at that
corner (noise off) and run for 4000 clocks in a scratch run, puts the converter's error there
at -0.32 % FS (-0.31 at ff_hot_lv, -0.07 at tt), all of it from the opamp's finite gain: with
ten times the gain it reads -0.03 % FS.

The block figures come from `signoff run` in the clean-clone `.ci/run` of commit 162f1d2, as the
benches printed them, with the opamp extracted in every bench that holds it. The schematic
phase margins beside them come from the same stability bench through the shim on the same cells
in a scratch copy.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| phase_margin, extracted (deg) | 83.4 | 88.7 | 96.9 | 78.8 | at least 60 |
| phase_margin, schematic (deg) | 85.8 | 91.1 | 99.1 | 81.2 | |
| differential crossover, extracted (MHz) | 31.0 | 22.3 | 25.4 | 44.8 |  |
| differential DC loop gain, extracted (dB) | 60.2 | 58.1 | 67.1 | 60.8 |  |
| cm_phase_margin, extracted (deg) | 114.4 | 114.7 | 117.5 | 115.3 | at least 60 |
| common-mode DC loop gain, extracted (dB) | 10.3 | 10.8 | 10.8 | 9.6 |  |
| settling to 0.1 % of 200 mV, extracted (ns) | 40.5 | 59.9 | 80.9 | 27.5 | at most 120 |
| settle bench step, extracted (mV) | 200.19 | 199.90 | 200.08 | 200.53 |  |
| tracking error on the arrays, extracted (mV) | 0.0027 | 0.0191 | 0.3924 | 0.0013 |  |
| clock non-overlap gap (ns) | 0.589 | 0.880 | 0.714 | 0.399 | at least 0.3 (project row) |
| early-phase lead (ns) | 0.546 | 0.843 | 0.760 | 0.369 | at least 0.3 (project row) |
| trim step, smallest to largest, extracted (mV) | 0.290 to 0.317 | 0.261 to 0.350 | 0.228 to 0.351 | 0.289 to 0.332 | 0.2 to 0.5 |
| code pairs of the smallest / largest step | 22-23 / 31-32 | 2-3 / 3-4 | 99-100 / 0-1 | 2-3 / 31-32 | |
| trim step over five mismatch samples, extracted (mV) | 0.281 to 0.343 | | | | 0.2 to 0.5 |
| opamp gain at mid-scale, extracted (dB) | 69.0 | 66.7 | 74.8 | 70.2 |  |
| gain at the full-scale state, extracted (% of mid-scale) | 87.0 | 52.5 | 92.6 | 99.5 | at least 90 (project row, pending) |

The carry bench read 0.2917 mV at tt, at the pair 15-16, in the same run.

The sine deck through the shim at tt with the opamp extracted (`make limshim` in the
clean-clone run of 162f1d2) reads a sinc3 tracking error of 0.056 % FS (limit 0.5) and 183 uW
of power (limit 300). The quantizer bench, which holds no opamp, converts every one of its 46
levels to the right code through the shim at every locked corner, with its longest conversion
at 12.9 ns at tt (`make limshim`, 162f1d2) and 20.0, 18.5 and
8.8 ns at ss_hot, ss_cold and ff_cold (`make limshim-run` on the cells of afbb08f, whose SAR
blocks are the final ones). Rows that are not listed were not measured. The crossed corners are
in `doc/crossed_corners.rst`.

The residue is the integrator output where the arrays track it, 1 ns before phase I ends,
against the level of the code that the following conversion gave. Its levels sit at the bottom
of each code band, so a right SAR gives residues from 0 to one LSB (88 mV). The residue gain is
the least-squares fit of k in w(end of S) - w(end of I before) = k (r[n] - r[n-1]). The dc
window is the 128 clocks from the 16th clock after reset release, and the project row
`dc_accuracy_windows` holds the worst of the 17 windows that start from the 16th to the 32nd
clock, for which the record holds 160 clocks.

The stability bench gives every node 1 Tohm to ground and a first guess near the tt operating
point, so each of its four operating points converges by gmin stepping at every corner, and its
post script fails when the run log shows a transient-op fallback. The tracking error is the
voltage on the tracking arrays against the integrator output 1 ns before the arrays sample. The
clock generator's gap is measured from the falling phase at 10 % of vdig to the rising one at
10 %, and the early-phase lead between the 50 % points of an early phase and its main phase.
The full-scale gain is the opamp's open-loop differential gain at 0.73 V differential output,
with the switched-capacitor cmfb replaced by its dc equivalent, against its gain at zero.

## Opamp layout

The opamp and its switched-capacitor common-mode feedback are drawn by
`layout/luazero_opamp.py`, which KLayout runs in batch with the kit's technology (`make
layout`, which writes `build/gds/luazero_opamp.gds`; the GDS is not committed). The script is
Python because KLayout and the kit's PCells have no Tcl binding. It places the kit's
`sg13_lv_nmos`, `sg13_lv_pmos` and `cap_cmim` PCells one at a time and draws every other shape
itself: gate straps, source and drain bars, tie strips, vias and the wires between devices.

![opamp layout](doc/luazero_opamp.png)

From the bottom up the block holds:

| rows | contents |
|---|---|
| NMOS | first-stage loads, NMOS cascodes and output drivers, mirrored about the vertical axis, with the first-stage reset switch on the axis and the CMFB NMOS switches at the ends |
| input pair | two rows of 10 um units in one well on the tail, ABBA over BAAB, with a dummy at each end of each row; the PMOS cascodes sit in wells of their own either side, because their bulk is their source |
| vdd well | output current sources mirrored about the tail source on the axis, CMFB PMOS switches, the CMFB reset switch |
| compensation | two rows of 9 um capacitor units, ABBA over BAAB, dummy at each end |
| CMFB | two rows of 5.75 um units: the sense capacitors (four units a side) in common centroid, one refresh unit a side, dummy at each end |

Every row has a tie strip beneath it: the substrate to vss, and each well to its own net
(vdd, tail, ap, an). A device's gate strap, source bar and drain bar end in pins that rise on
Metal3 into a channel of Metal4 tracks above the row, one track a net; devices right of the
axis are mirrored so that their pins mirror those of their partners. The tracks end on Metal3
trunks at the sides, the p-side nets on the left and the n-side nets on the right at equal
places, and the ports are labelled on the trunks. The two nets of a differential pair take
neighbouring tracks, or the tracks either side of the net that they share (the tail between ap
and an, cmc between senp and senn), and the tail, cmc and vbnc have a trunk on either side, so
that both halves see the same wiring. The clocks take the tracks next to each row, so that their
columns are short, and their trunks run outermost. The capacitor units bring their top plates out on TopMetal1 and their bottom plates
on Metal5. Dummies have every terminal on one net (tail for the pair, vss for the capacitors),
so LVS drops them, but they are in the extracted netlist.

The input pair and the capacitors are drawn as units, and the schematic lists every unit as an
instance of its own, so each takes its own mismatch draw. Magic extracts every finger as a
device of its own, so the extracted opamp has 96 MOSFETs (8 of them the pair's dummies) and 26
capacitors (8 dummies) where the schematic has 35 and 18.

`signoff run signoff/opamp.toml` judges the drawn block alone: zero DRC errors, an LVS match
of 53 devices and 18 ports, and the extracted netlist simulated at the four locked corners in
`benches/opamp_ac.sp`, which drives the opamp open loop into 2.2 pF per side (the plan's
phase-I load) with its biases made by the devices of `luazero_bias` at their own sizes. The
phase margin there is read where the gain is 1/0.44, the phase-I feedback factor. The block
ends SIGNOFF PASS in the clean-clone run of commit 162f1d2. The extracted
figures come from `signoff run signoff/opamp.toml` in the clean-clone run of commit 162f1d2, the
schematic ones from the same deck through the shim (`sim/limshim/rundeck.tcl`) on the same cells
in a scratch copy.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| open-loop gain, extracted (dB) | 69.0 | 66.7 | 74.8 | 70.2 | at least 66 |
| phase margin at 1/0.44, extracted (deg) | 77.1 | 81.2 | 80.3 | 70.9 | at least 60 |
| same, schematic (deg) | 80.3 | 84.2 | 83.5 | 74.2 | |
| unity-gain frequency, extracted (MHz) | 104.1 | 78.8 | 87.9 | 139.4 | |
| same, schematic (MHz) | 115.8 | 87.9 | 98.8 | 153.5 | |

The block measures 112.5 by 147.5 um (16,590 um2) and carries 649 fF of wiring capacitance,
capacitance only (`signoff run` of `signoff/opamp.toml` in the clean-clone run of 162f1d2). The
extracted wiring on the sensitive nets:

| net | wiring (fF) | net | wiring (fF) |
|---|---|---|---|
| o1p | 27.1 | o1n | 27.2 |
| xp | 55.2 | xn | 49.8 |
| ap | 24.2 | an | 27.2 |
| inp | 27.1 | inn | 25.1 |
| outp | 63.6 | outn | 58.8 |
| senp | 51.5 | senn | 47.6 |
| tail | 91.5 | cmc | 88.1 |

The opamp's schematic never carried estimated wire loads of its own. The estimates on the
top level's long nets (`cw_*` in `cells/luazero.spice` and `benches/phase_i_load.inc`, 40 fF on
each output among them) stand for the wiring between the blocks and stay until the top level is
drawn.

`make plots` draws `doc/luazero_opamp.png` from the GDS with `layout/plot_layout.py`; the PNG
is generated and committed. The planted layout fault `tests/faults/pair_gate_on_wrong_input.patch`
lands the gate strap of one inp unit on the inn track, and LVS must find it.

## Loop model

`model/luazero_loop.sv` is a real-number model of the loop in SystemVerilog, run by Icarus
Verilog through its testbench `model/luazero_model_tb.sv`. Each clock it does what the circuit
does: the tracking pair takes the integrator output, the pair converts it against its own group
capacitors, the comparator's input capacitance and the comparator offset, P dumps its residue
and the held array dumps its own with swapped plates, and phase I moves the sampled input and
the trim DAC's charge through the Cs groups onto Cf. At the pair's split the comparator side
keeps its share of the charge, so the residue that the dumps carry, and with it the residue
gain k, comes from the arrays' and the comparator's capacitances. Every charge transfer leaves
on the summing nodes the error of an opamp whose gain falls with the output state: 1/A is
taken linear between seven output levels of a block run, from -0.73 to +0.73 V differential,
so finite gain gives the gain error, the integrator's leak and the distortion of a gain that
sags at the full-scale state. Every capacitor is held per side, so mismatch enters as the block
runs drew it. With ideal parameters the model gives, code for code, the sequence of
`tests/tcl/reference_loop.tcl`, a short loop written from the loop equations (tests model-2 to
model-4 of `tests/tcl/model.test`).

Thermal noise is an estimate and is seeded: kT/C of Cs in both phases (4kT/Cs on the sampled
input), kT/C of each array on its tracked value, the opamp's noise sampled on the tracking pair,
and the opamp's noise frozen on the plates that leave the summing nodes: Cs and the trim at the
end of phase I, P and H at the end of phase S. The tracking-pair term comes from `.noise` as the
input-referred density at 1 MHz times the closed-loop noise gain over a one-pole noise
bandwidth. The two frozen terms come from `.noise` runs of the phase-I and phase-S networks
(`frozen.sp`), integrated over frequency on the leaving plates behind their switches, with only
the opamp's own noise generators summed, because the switches' kT/C is already in the model.
ngspice cannot give the noise of a clocked circuit, so every one of these figures is an
estimate.

The model bench (`benches/model.tcl`, a command bench) takes its parameters from block runs at
its own corner and mismatch sample, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with the
opamp extracted from its layout (`model/extract.tcl`, decks in `benches/model/`):

| parameters | block run |
|---|---|
| groups of Cs, Cf, the three arrays' groups and top plates, each trim bit, the comparator side of the converting pair | `caps.sp`: an ac drive on vrefp with each block in the state in which its charge reaches the integrator, read as the current of a held summing node, at one-hot codes; the comparator, its wiring and the third array's open compare switch evaluating |
| opamp gain and its phase at seven output states, closed-loop offset, noise density | `opamp.sp`: operating points under differential feedback, each state held by the feedback, open-loop ac at 10 Hz, `.noise` |
| frozen opamp noise of phases I and S, their feedback factors and noise bandwidths | `frozen.sp`: `.noise` and a 100 kHz ac run of each phase's network with the extracted opamp |
| comparator offset | `comparator.sp`: a 0.25 mV staircase of the input over 65 clocked decisions |

A gain whose phase at 10 Hz lies beyond 90 degrees at any output state is reversed: the stage's
conductance is negative and the integrator grows instead of leaking. The extraction fails the
run then, with the state, gain and phase named, so that a reversed gain is never read as a large
one (design review finding 32).

The input-referred offset is the opamp's closed-loop offset times (Cs + 2 Cq)/Cs, because Cs and
the two dumping arrays each carry it onto the summing node every clock. Switch injection, equal
on both sides but for mismatch, is left out of it (design review finding 35).

It then prints the offset before trim (mean output over 4032 clocks with the input shorted and
the trim at code 64), the trim's reach to codes 0 and 127 and the offset's share of the reach on
its side, and the SNDR of a -4 dBFS, 9.1 kHz sine over 32000 clocks after 512 three times: with
the whole noise estimate (`sndr_db`), without the frozen opamp noise (`sndr_unfrozen_db`) and
without any noise (`sndr_noiseless_db`). The record holds exactly 91 periods and is read under a
Hann window (tone in three bins, bins 0 and 1 left to the dc), because a rectangular window
carries the shaped noise above the band into it (design review finding 25). The bins come from a
mixed-radix FFT in Tcl (32000 = 2^8 5^3), 2.3 s a record where the direct sum took 15.6 s.

Figures of the model bench in the clean-clone run of commit 162f1d2 (`signoff run`, opamp
extracted, noise an estimate); a sample whose opamp gain is reversed gives no figure:

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| SNDR, nominal, noise estimate included (dB) | 73.19 | 72.79 | 74.61 | 73.33 | at least 72 (78 stretch) |
| SNDR, nominal, without the frozen noise (dB) | 78.69 | 77.66 | 77.66 | 77.48 | |
| SNDR, nominal, noiseless (dB) | 82.55 | 80.78 | 80.58 | 79.29 | |
| SNDR over the samples that run (dB) | 60.7 to 71.1 | 60.3 to 70.3 | 67.5 to 71.1 | 61.1 to 72.1 | at least 72 (project row, pending) |
| same, without the frozen noise (dB) | 60.9 to 73.7 | 60.6 to 72.2 | 67.8 to 72.3 | 61.4 to 74.8 | |
| frozen opamp noise, phase I / phase S, nominal (uV) | 132 / 255 | 134 / 254 | 101 / 183 | 123 / 238 | |
| opamp noise density, nominal (nV/rtHz) | 18.5 | 22.4 | 17.2 | 14.6 | |
| offset before trim over the samples that run (mV) | -7.44 to 0.92 | -7.31 to 0.81 | -7.31 to 1.22 | -7.57 to 1.05 | reported |
| share of the trim range over the samples that run (%) | 1.0 to 39.5 | 0.9 to 38.8 | 0.6 to 38.8 | 0.9 to 40.1 | at most 100 (pending) |
| opamp gain at mid-scale, nominal / samples that run (dB) | 69.0 / 59.9 to 80.2 | 66.7 / 59.5 to 74.0 | 74.8 / 59.8 to 78.6 | 70.2 / 59.6 to 84.8 | |
| samples with a reversed gain | 4 | 4 | 3, 4 | 4 | |
| model's residue gain k, nominal | 0.951 | 0.957 | 0.957 | 0.944 | |

Sample 1 reads the largest offset at every corner, -7.3 to -7.6 mV before trim, 39 to 40 % of
the trim range on its side. On the opamp before 162f1d2 no sample of the extracted opamp
read beyond -1.40 or 2.23 mV (clean-clone run of c24710c). On the schematic opamp samples 1 and
2 at tt read -3.49 and -0.96 mV now and -3.56 and -1.05 mV before (`signoff sim` with
`--schematic`, scratch copies), so the schematic's draws give the same offsets on both opamps;
the extracted netlist now holds 96 devices in place of 92, and why its sample 1 moved was not
traced.

The samples miss 72 dB mostly because the Cs groups are drawn as one capacitor each, and their
mismatch leaves level errors of a few tenths of a millivolt in the feedback DAC that no loop
shapes (design review finding 26). Data-weighted averaging of Cs as 15 unit elements is the fix;
it is not built (`signoff/pending`, `sndr_worst_seed`). The frozen opamp noise costs 4 to 6 dB
nominal, and the opamp's first stage is the mend (findings 29 and 31).

The dc bench's post script runs the same block runs at its corner, noise off, and runs the
model three times over the dc window from the transistor run's integrator state and held
residue at the window's first clock:

| run | figures | row |
|---|---|---|
| on its own decisions | `agree_pct_fs`, the difference of the two 128-clock means; `model_same_clocks` | model_agreement, at most 0.2 % FS |
| the same record | `model_residue_gain`, k fitted to the model's own phase ends as the dc bench fits it to the transistors', and `model_k_error`, their distance | model_residue_gain, at most 0.01 (project row) |
| the transistors' codes, restarted each clock from the transistor state | `replay_step_max_mv`, the largest difference of the integrator at every phase end | model_replay, at most 6 mV (project row) |

The means of the first run move in steps of 0.115 % FS, so a model with half the residue
feedback still agreed with them, while the other two rows fail it: in the tests of
`tests/tcl/dc_model.test` a model whose arrays are scaled to half or to 2 % fails both, and on
the tt record such models replay with 39 and 71 mV against 3.9 mV. The codes replayed without
restarts (`replay_max_mv`) let differences pile up by about 1/(1 - k) and read less for the
broken models than for the right one, so that figure is printed and holds no row.

Post script run on the records of the dc deck through the shim at each corner (`make
limshim-corners` and `make limshim` on the cells and layout of 162f1d2 in scratch copies; tt
also in its clean-clone run):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_lv | ff_hot_hv | limit |
|---|---|---|---|---|---|---|---|
| agree_pct_fs (% FS) | 0 | 0 | 0 | 0.115 | 0.115 | 0 | at most 0.2 |
| model_same_clocks | 10 | 13 | 3 | 12 | 4 | 4 | |
| residue gain k, transistors | 0.9682 | 0.9793 | 0.9756 | 0.9639 | 0.9662 | 0.9595 | 0.93 to 1.05 |
| residue gain k, model | 0.9507 | 0.9569 | 0.9566 | 0.9440 | 0.9437 | 0.9431 | |
| model_k_error | 0.0175 | 0.0224 | 0.0190 | 0.0199 | 0.0225 | 0.0164 | at most 0.01 (pending) |
| replay_step_max_mv (mV) | 3.91 | 3.85 | 5.00 | 4.05 | 4.95 | 4.97 | at most 6 |

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project,
whose named row must then fail.

| patch | slip | row that catches it | bench |
|---|---|---|---|
| `crossed_compensation.patch` | the cascode compensation capacitors drawn to the cascode nodes of the opposite sides | phase_margin | stability, four corners |
| `trim_series_cap_unreset.patch` | the reset switches of the trim DAC's series capacitors left out | trim_carry_step_min | trim_carry, typical |
| `sampler_msb_group_short.patch` | the 8-unit Cs groups drawn seven units long | sndr | model, four corners |
| `pair_gate_on_wrong_input.patch` | one input-pair unit's gate on the other input's track | LVS of `signoff/opamp.toml` | layout |

The trim fault leaves the series capacitors' inner plates floating, and a held code then moves
no charge at all, so every step at the carries reads near zero: 0.0004 mV at tt, 0.011 mV at
ss_hot and -0.008 mV at ff_cold, while ss_cold stops with 'timestep too small' on the floating
plate (`signoff sim` of `trim_carry` on a patched scratch copy). The carry bench
(`benches/trim_carry.sp`) runs the trim bench's circuit over four groups of four codes around
the carries of bits 4 to 6, 31 clocks against the full bench's 199, and its row holds the same
0.2 mV limit at typical; `trim_step_min` holds every code at every corner.

## Size and CPU time

The whole circuit has 1,136 MOSFETs in its schematics (counted from the subcircuits, standard
cells flattened):

| block | MOSFETs |
|---|---|
| luazero_sar_logic | 534 |
| luazero_sar_array, three | 285 |
| luazero_sampler | 78 |
| luazero_trim_dac | 78 |
| luazero_clockgen | 58 |
| luazero_comparator | 29 |
| luazero_opamp | 35 |
| luazero_bootstrap, two | 20 |
| top-level reset and clock gates | 10 |
| luazero_bias | 9 |

Every bench that holds the opamp simulates its extracted netlist, in which each finger is a
device of its own: 96 MOSFETs with the input pair's dummies, so the whole circuit simulates
1,197. The SAR logic holds the kit's `sg13g2_dfrbp_1`, `sg13g2_dfrbpq_1` and `sg13g2_dlhrq_1` cells
for its register, role ring and output latches, and four `sg13g2_dlygate4sd3_1` cells that time
the comparator clock.

Each iteration evaluates the model of every MOSFET, so the cost follows the MOSFET count and the
number of iterations, and device evaluation took 91 % of the trim bench's analysis time in a
31-clock run at tt (837 of 922 s, `doc/failures.rst`). ngspice's 'Total analysis time' is
elapsed time, so the CPU figures here come from the operating system: `make check` runs
`tcl/cpu_watch.tcl` beside everything, which reads every simulator process's CPU from `/proc`
every 2 s by the folder it runs in, and prints the sums by run at the end. The last 2 s of a
run are lost, and the Tcl of a command bench (the model's spectra) is not counted.

CPU of each run in the clean-clone `.ci/run` of commit cb335c3, whose cells, benches and
layout are those of 162f1d2 (empty HOME, `../shared` beside it, 8 cores, nothing else on the
machine, `signoff run` with 12 runs at once):

| run | corners and samples | CPU-s each | CPU-s in all |
|---|---|---|---|
| shim: dc at tt (160-clock record) | tt | 3,263 | 3,263 |
| shim: sine at tt | tt | 2,887 | 2,887 |
| shim: quantizer at tt | tt | 607 | 607 |
| trim (199 clocks, reltol 1e-4) | 4 corners, 5 samples at tt | 1,240 to 1,333 | 11,517 |
| dc under signoff, to its stop | 4 corners | 15 to 1,799 | 2,673 |
| sine under signoff, to its stop | tt | 1,973 | 1,973 |
| quantizer under signoff, to its stop | 4 corners | 10 to 616 | 1,367 |
| model, ngspice and Icarus only | 4 corners, nominal and 5 samples | 11 to 43 | 702 |
| trim_carry (31 clocks) | tt | 201 | 201 |
| settle | 4 corners | 62 to 71 | 261 |
| stability, swing, clockgen | 4 corners each | 2 to 27 | 171 |
| fault crossed_compensation: stability | 4 corners | 16 to 35 | 101 |
| fault sampler_msb_group_short: model | 4 corners | 44 to 58 | 194 |
| fault trim_series_cap_unreset: trim_carry | tt | 235 | 235 |
| unit tests, the layout and the fault builds | | | 280 |

Per modulator clock, the shim's dc run at tt took 3,263 CPU-s for the 172.5 clocks of its
ramp, reset and record, 18.9 CPU-s a clock. The aim is 15 at ss_cold (`signoff/pending`,
cpu_per_clock).

The whole run exited with status 0 after 3,774 s of wall time (63 minutes, inside the aim of
75), with 26,432 CPU-s of its own simulator processes (7.3 CPU-hours). `signoff/luazero.toml`
ended SIGNOFF OPEN and `signoff/opamp.toml` SIGNOFF PASS, 98 pytest and 318 tcltest cases
passed, and the three planted faults of `signoff/luazero.toml` were caught in one round of 242
s. The trim bench took 44 % of the CPU. Under signoff the dc deck stopped at 30.8, 15.5, 0.96
and 5.5 us at tt, ss_hot, ss_cold and ff_cold, against 54.0 us for the whole record, and the
sine deck at 33.3 us. With twelve signoff runs at once every trim run started in the first
minutes, and the shim's dc run at tt, the longest of the run, took 54 minutes.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the
kit's technology and PCells for the opamp's layout, Icarus Verilog for the loop model, Tcl 8.6
with tcllib (tcltest) for the bench post-processing, the measurements, the model's parameter
extraction and their tests, Python 3 with numpy
and pytest for the bench scripts that are still in Python (settle, stability, sine), a C compiler
for the simulator aid below, and `signoff`, the sign-off command installed on the project's
machines. The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure stands in `signoff/pending`. The shim is C because
ngspice loads models only as compiled OSDI objects, which Tcl cannot provide. The layout
script and its plot script are Python because KLayout and the kit's PCells have no Tcl
binding.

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
that signoff wrote, `tests/fixtures/`), then the bench's own post script. As in signoff, a
block that has a layout key in `signoff/luazero.toml` is simulated from the netlist extracted
from its layout (`build/extracted/{cell}.spice`), and `make` runs that extraction before the
run starts. The first line of the output names the extracted blocks. After the figures it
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
| `make limshim-corners` | dc at ss_hot, ss_cold and ff_cold and at the crossings ff_hot_lv and ff_hot_hv, one process each |
| `make crossed` | the block benches in `CROSSED_BENCHES` at every corner of `sim/crossed_corners.toml`, `CROSSED_JOBS` at a time, with a summary |
| `make limshim-run BENCH=trim CORNER=ss_cold` | one bench at one corner, locked or crossed |

The dc deck at the other three locked corners and at the two fast, hot crossings is a make
target of its own and not part of CI: each run took about an hour with eight to ten runs on
the 8 cores, and CI took 3,774 s of its 7,200 with the deck at tt alone (clean-clone run of
cb335c3). They stand
as `limshim_corners_in_ci` in `signoff/pending`, and the results table gives their figures with
the change they ran on.

The crossed corners are ss at -40 C and 1.32 V, ff at 85 C at 1.08 V and at 1.32 V, sf and fs
at typical, ss with bcs passives and ff with wcs passives. The kit's `cornerDIO.lib` has no sf or fs
section, so those two corners use the typical diodes. `make crossed` runs outside CI because
the trim bench alone takes 20 CPU-minutes or more a corner.

## Use

On a fresh machine these two commands do all the set-up:

| command | what it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make` | runs the main job, the dc bench at typical through `signoff sim` |
| `bash .ci/run` | installs what it needs and runs `make check`: the shim's runs (`make limshim`) and the unit tests start first and run beside `signoff run` on every configuration in `signoff/`; then it prints the tests, the shim's figures, the CPU of every simulator run and `signoff/pending` |

`make sim BENCH=settle CORNER=ss_cold` runs one bench at one corner, `make layout` draws the
opamp and `make plots` redraws its plot in `doc/`. `tclsh benches/make_trim_codes.tcl` writes
the code files of the two trim benches, `benches/trim_codes.inc` and
`benches/trim_carry_codes.inc`, which are generated and committed with it.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one subcircuit per block; `luazero.spice` is the top level that benches include |
| `layout/` | the opamp's layout script and the script that plots a GDS (KLayout, Python) |
| `benches/` | ngspice decks and the scripts that turn their waveforms into figures |
| `tcl/measure.tcl` | the measurements in Tcl (wrdata reading, sampling, codes, start-up, dc window, residue gain and span, rotation, conversion time, trim steps) |
| `tcl/spectrum.tcl` | a mixed-radix FFT, bin powers and SNDR of a coherent record, rectangular and Hann |
| `tcl/cpu_watch.tcl`, `tcl/cpu_report.tcl` | the CPU of every simulator process by its run folder while `make check` runs, and its sum by run |
| `model/` | the loop model and its testbench (SystemVerilog), the parameter extraction from block runs and the model runner (Tcl) |
| `benches/model/` | the block decks of the parameter extraction; `benches/model.tcl` is the model bench |
| `python/luazero/measure.py` | the measurements still in Python (sinc3 tracking, phase margin, settling) |
| `tests/tcl/` | tcltest tests of the Tcl scripts, of the loop model against a reference loop, the row checks of the shim runner and the shim on one kit NMOS; `tests/fixtures/` holds run headers that signoff wrote |
| `tests/unit/` | pytest tests of the Python measurements; `tests/cases/` holds hand-written inputs of both |
| `sim/limshim/` | the Newton-limiting shim (C) and the Tcl scripts that run a deck through it and hold its rows |
| `sim/crossed_corners.toml` | the crossed corners, outside the locked set |
| `tests/faults/` | planted faults that `signoff run` applies to a copy |
| `signoff/` | the configurations (`luazero.toml` for the modulator, `opamp.toml` for the drawn opamp alone), the locked limits and the pending list |
| `doc/` | design review findings, design failures, crossed corners and the layout plot |
