# THEDA

THEDA is a differential-difference instrumentation amplifier for the ECG channel of a wearable
patch SoC on IHP SG13G2. Two weak-inversion PMOS pairs are cross-coupled so that their currents
sum at one node, so the common-mode rejection rests on the input devices and their tails and not
on matched resistors. It runs from 3.0 to 3.6 V over 0 to 70 C, draws about 12 uA (see the
`supply_current` row under "Results"), has a gain of 10 or 50 chosen by a pin, and a
power-down pin.

## Block diagram

```
                 VDDD (1.2 V)                    VDD (3.0 to 3.6 V), VSS
                      |
 EN  (1.2 V) --[theda_ls]-- EN_H, EN_HB ---------> bias, output stage
 G50 (1.2 V) --[theda_ls]-- G50_H, G50_HB -------> feedback switches

 IBIAS (SoC sinks 0.5 uA) --[theda_bias]-- VBP VBPC VBN VBNC VBPO VBNO --> Gm stage, output stage

 INP, INN (port 1) --+
                     +--[theda_gm]-- GP (source), GN (sink) --[theda_out]--+-- OUT
 FB,  REF (port 2) --+   X, Y and mirrors                      class AB    |   10 pF || 50 kOhm to REF
   ^                                                                       |
   +-- switch (G50_H) -- T10 / T50 --[theda_fb: 45 + 4 + 1 rppd units, OUT to REF]
```

The loop holds v(FB) - v(REF) at (gm1/gm2)(v(INP) - v(INN)), so the gain is the divider's ratio
times the ratio of the two ports' transconductances. Each pair sits in n-wells tied to its own
tail node, so gm1/gm2 does not move with the common mode.

| Block | File | Contents |
|---|---|---|
| theda_bias | cells/theda_bias.spice | PMOS cascode master on the SoC's 0.5 uA sink, NMOS master, cascode-gate generators, power-down switch and pulls |
| theda_gm | cells/theda_gm.spice | two 1 uA cascode tails, the quad (200/5 um each), low-voltage cascode NMOS mirrors at X and Y, turn-round, 2 uA GP source and GN sink |
| theda_out | cells/theda_out.spice | common-source push-pull (Iq 3.7 uA), floating class-AB pair with a cascoded NMOS and translinear stacks, Miller capacitors with nulling resistors |
| theda_fb | cells/theda_fb.spice | 50 rppd units of 7.5 kOhm, taps T10 and T50, hv transmission gates |
| theda_ls | cells/theda_ls.spice | 1.2 V to VDD latch level shifter, no static current, powers up with Y low |
| theda | cells/theda.spice | top level |

## Pins

| Pin | Function |
|---|---|
| VDD, VSS | 3.0 to 3.6 V supply |
| VDDD | 1.08 to 1.32 V core supply of the control pins |
| IBIAS | reference current, 0.5 uA sunk by the SoC |
| INP, INN | AC-coupled electrode inputs, common mode 0.8 to 1.6 V |
| REF | 1.5 V reference; the load and the divider return here |
| OUT | output, 1.0 to 2.0 V into 10 pF parallel 50 kOhm to REF |
| EN | high enables; low powers down (OUT parked at REF) |
| G50 | high selects gain 50, low gain 10 |

Drive EN low before VDDD is removed: the control latches hold their state without VDDD.

## Results

Every row of the three configurations, from `.ci/run` on a fresh clone of commit ed12b61 with an
empty HOME, 2026-12-25. CI prints `signoff/pending`, runs the unit tests (28 s), then `signoff run`
on each configuration in `signoff/`, the three side by side; the whole run took 26 min 58 s on 8
cores, of which `signoff/theda.toml` took 26 min 26 s (1282 s of rows and 303 s of planted faults,
which ran after them), `signoff/theda_gm.toml` 80 s and `signoff/theda_out.toml` 138 s. Added up
over their runs, the rows' largest costs were the CMRR mismatch runs (60 runs, 2756 s), the
model benches (15 runs, 2128 s) and the start-up runs with 20 seeds at each corner (63 runs,
1549 s), each run timed while the others shared the cores. The CI run of commit 8256e73 gave the
same figures in 38 min 3 s, before the model bench stopped running its THD comparison twice
(`doc/design_notes.rst`).
`signoff run signoff/theda.toml` and `signoff run signoff/theda_out.toml` ended SIGNOFF PASS;
`signoff run signoff/theda_gm.toml` ended SIGNOFF OPEN, open only on the two rows that
`signoff/pending` holds with a reason starting 'tool:' (below). Only SIGNOFF PASS is signed off,
so the Gm-stage configuration is not signed off. The rest of `signoff/pending`, under keys
with no colon, lists the parts of the plan not built yet (the other cells' layouts, the macro and
the chopped mode); `.ci/run` prints the whole list before it runs the checks. The tables are
printed by `scripts/results_table.py VALUES --every --config CONFIG` from each run's `spec/values.csv` and
the sign-off's own `spec/table.md` beside it. Limit, Worst, Where (corner, with common mode,
supply or mismatch sample), Least, Greatest and Status are copied from the sign-off's table; the
script adds tt (the value or range at the typical corner, 3.3 V and 27 C), the number of values
and the Source, which says what was simulated. The sign-off command itself labels every figure
"schematic" while any cell is simulated from its SPICE netlist; the Gm and output stages are read
extracted from `build/layout/` in every bench that contains them, as each run's `cells.spice`
says.

`signoff/theda.toml` (SIGNOFF PASS):

| Row | Limit | Worst | Where | Least | tt | Greatest | Unit | Values | Status | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| gain | at least 9.9, at most 10.1 | 9.999 | ss_cold | 9.999 | 9.999 to 10 | 9.9999 | V/V | 9 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| cmrr | at least 70 | 124.99 | ff_hot sample 18 | 124.99 | 126.1 to 174.8 | 174.76 | dB | 360 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| psrr | at least 60 | 68.136 | ff_hot | 68.136 | 81.29 to 81.69 | 88.37 | dB | 12 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| noise | at most 10 | 5.4049 | ff_hot | 4.6999 | 4.953 | 5.4049 | uVrms | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| phase_margin | at least 55 | 75.088 | ff_hot | 75.088 | 75.48 | 76.082 | deg | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| supply_current | at most 15 | 11.791 | tt | 11.791 | 11.79 | 11.791 | uA | 1 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| thd | at most -60 | -72.2 | ff_hot vdd=3.0 | -74.11 | -73.53 | -72.2 | dB | 3 | met on the schematic (stretch) | real-number model fitted at the corner to the transistors (theda_gm, theda_out extracted) |
| psrr_10k | at least 40 | 40.718 | ff_hot | 40.718 | 40.9 to 42.59 | 42.593 | dB | 12 | met on the schematic (stretch) | theda_gm, theda_out extracted, other cells schematic |
| cmrr_divider_mismatch | at most 1 | 0.069374 | ff_hot sample 4 | 0.00018789 | 0.0004771 to 0.06764 | 0.069374 | dB | 45 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| startup_iq | at most 5 | 0.00010688 | ff_hot | 6.4993e-05 | 6.499e-05 | 0.00010688 | % | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| function_typical | at most 1 | 0.015336 | tt | 0.0060567 | 0.006057 to 0.01534 | 0.015336 | % | 2 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| function | at most 1 | 0.016923 | ff_hot | 0.011248 | 0.01268 | 0.016923 | % | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| model_bandwidth | at most 10 | 0.8167 | ff_hot | 0.563 | 0.6826 | 0.8167 | % | 3 | met on the schematic | real-number model fitted at the corner to the transistors (theda_gm, theda_out extracted) |
| logic_bench | at most 0 | 0 | tt | 0 | 0 | 0 | failures | 1 | met | controller RTL with the real-number model, Icarus |
| logic_reset | at most 0 | 0 | tt | 0 | 0 | 0 | failures | 1 | met | controller RTL with the real-number model, Icarus |
| flow_setup | at least 0 | 3.7985 | tt | 3.7985 | 3.799 | 3.7985 | ns | 1 | met | routed controller, OpenROAD |
| flow_hold | at least 0 | 0.1482 | tt | 0.1482 | 0.1482 | 0.1482 | ns | 1 | met | routed controller, OpenROAD |
| flow_route | at most 0 | 0 | tt | 0 | 0 | 0 | violations | 1 | met | routed controller, OpenROAD |
| gain_spread | at least 9.9, at most 10.1 | 9.9486 | ss_cold cm=0.8, 3sigma of 20 samples | 9.9486 | 9.95 to 10.04 | 10.044 | V/V | 18 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| loop_gain_10hz | at least 60 | 72.153 | ff_hot | 72.153 | 72.57 | 72.569 | dB | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| loop_crossover | at least 30, at most 55 | 40.062 | ff_hot | 40.062 | 41.67 | 41.673 | kHz | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| startup_iq_mismatch | at most 5 | 0.00011193 | ss_cold sample 5 | 0 | 0 to 0.0001098 | 0.00011193 | % | 60 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| wake_up | at most 244.1 | 53.095 | ss_cold cm=1.6 | 48.157 | 50.78 to 51.29 | 53.095 | us | 6 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| wake_up_g50 | at most 244.1 | 169.95 | ff_hot cm=1.6 | 164.93 | 164.9 to 166.3 | 169.95 | us | 6 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| gain_settle | at most 244.1 | 84.249 | ff_hot cm=0.8 | 80.979 | 80.98 to 80.99 | 84.249 | us | 6 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| gain_settle_down | at most 244.1 | 12.57 | ff_hot cm=1.6 | 12.209 | 12.21 to 12.21 | 12.57 | us | 6 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| ready_wake | at most 1 | 4.4229e-07 | tt | 6.3636e-08 | 4.423e-07 | 4.4229e-07 | % | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| ready_gain_down | at most 1 | 7.3086e-07 | tt | 2.9267e-07 | 7.309e-07 | 7.3086e-07 | % | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| ready_gain_up | at most 1 | 6.8535e-07 | tt | 1.7205e-07 | 6.853e-07 | 6.8535e-07 | % | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| ready_wake_time | at least 485.28, at most 491.28 | 488.28 | tt | 488.28 | 488.3 | 488.28 | us | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| ready_gain_down_time | at least 485.28, at most 491.28 | 488.28 | tt | 488.28 | 488.3 | 488.28 | us | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| ready_gain_up_time | at least 485.28, at most 491.28 | 488.28 | tt | 488.28 | 488.3 | 488.28 | us | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| powerdown_current | at most 0.1 | 0.0031698 | ff_hot | 0.0019381 | 0.002152 | 0.0031698 | uA | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| powerdown_park | at most 10 | 0.005 | tt | 0.004 | 0.005 | 0.005 | mV | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| powerdown_enable_held | at most 0.5 | 0.12119 | ss_cold | 8.4586e-05 | 0.02533 | 0.12119 | V | 3 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| level_shift_delay | at most 1000 | 21.999 | ss_cold | 1.7877 | 3.106 to 17.76 | 21.999 | ns | 6 | met on the schematic | schematic |
| level_shift_weak_crossing | at most 1000 | 18.584 | ss_cold vdd=3.6 vddd=1.08 | 4.7128 | - | 18.584 | ns | 2 | met on the schematic | schematic |
| level_shift_static | at most 10 | 0.31991 | ff_hot | 0.079603 | 0.09003 to 0.09118 | 0.31991 | nA | 6 | met on the schematic | schematic |
| level_shift_powerup_y | at most 0.3 | 1.1381e-06 | ff_hot | 8.8624e-10 | 1.714e-09 to 9.644e-07 | 1.1381e-06 | V | 6 | met on the schematic | schematic |
| level_shift_powerup_yb | at least 2.7 | 2.9999 | ss_cold | 2.9999 | 3.3 to 3.3 | 3.6 | V | 6 | met on the schematic | schematic |
| divider_ratio10 | at least 9.99, at most 10.01 | 10 | tt | 10 | 10 | 10 | V/V | 3 | met on the schematic | schematic |
| divider_ratio50 | at least 49.95, at most 50.05 | 50.001 | tt | 50 | 50 | 50.001 | V/V | 3 | met on the schematic | schematic |
| divider_lag | at most 5 | 3.1456 | ss_cold | 2.5963 | 2.862 | 3.1456 | deg | 3 | met on the schematic | schematic |
| branch_saturation | at least 0.03 | 0.0548 | ss_cold | 0.0548 | 0.0563 to 0.4193 | 0.51746 | V | 24 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| core_saturation | at least 0.03 | 0.035817 | ff_hot | 0.035817 | 0.04102 to 1.431 | 1.7987 | V | 36 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| model_closed_loop_bandwidth | at least 1 | 8.8018 | ff_hot | 8.8018 | 9.14 | 9.1398 | kHz | 3 | met on the schematic | real-number model fitted at the corner to the transistors (theda_gm, theda_out extracted) |
| thd_transistor | at most -66 | -72.091 | ff_hot vdd=3.0 | -74.821 | -74.15 to -73.46 | -72.091 | dB | 6 | met on the schematic | theda_gm, theda_out extracted, other cells schematic |
| model_thd_50hz | at most 3 | 0.1066 | ff_hot vdd=3.0 | 0.01256 | 0.03591 to 0.07265 | 0.1066 | dB | 6 | met on the schematic | real-number model fitted at the corner to the transistors (theda_gm, theda_out extracted) |
| model_thd_10hz | at most 3 | 1.664 | ff_hot vdd=3.6 | 0.7453 | 0.9617 to 1.376 | 1.664 | dB | 6 | met on the schematic | real-number model fitted at the corner to the transistors (theda_gm, theda_out extracted) |
| model_bandwidth_g10 | at most 10 | 5.136 | tt | 4.971 | 5.136 | 5.136 | % | 3 | met on the schematic | real-number model fitted at the corner to the transistors (theda_gm, theda_out extracted) |
| model_bandwidth_g50_window | at least 6.5, at most 12.5 | 8.8018 | ff_hot | 8.8018 | 9.14 | 9.1398 | kHz | 3 | met on the schematic | real-number model fitted at the corner to the transistors (theda_gm, theda_out extracted) |
| model_psrr_1k | at most 2 | 0.00969 | ff_hot | 0.009231 | 0.009231 | 0.00969 | dB | 3 | met on the schematic | real-number model fitted at the corner to the transistors (theda_gm, theda_out extracted) |
| model_cmrr_1k | at most 2 | 0.5639 | ff_hot | 0.2682 | 0.3631 | 0.5639 | dB | 3 | met on the schematic | real-number model fitted at the corner to the transistors (theda_gm, theda_out extracted) |
| model_noise | at most 1.5 | 0.1603 | ff_hot | 0.1319 | 0.145 | 0.1603 | dB | 3 | met on the schematic | real-number model fitted at the corner to the transistors (theda_gm, theda_out extracted) |
| logic_unknown_inputs | at most 0 | 0 | tt | 0 | 0 | 0 | failures | 1 | met | controller RTL with the real-number model, Icarus |

The row `thd` is the specification's stretch row, and its figure is the real-number model's
(1 Vpp at 50 Hz, gain 50, 3.0 V), fitted at each corner. The same distortion on the transistors
is the row `thd_transistor` (at 3.0 and 3.6 V at every corner), and the rows `model_thd_50hz` and
`model_thd_10hz` hold the model within 3 dB of the transistors at 50 Hz and 10 Hz.
`model_bandwidth_g10`, `model_psrr_1k`, `model_cmrr_1k` and `model_noise` compare the model with
the transistors where no fit looked: the closed-loop bandwidth at gain 10, the rejections at
1 kHz, and the in-band noise of a seeded model record. `loop_crossover` and
`model_bandwidth_g50_window` are windows that half and double the Miller capacitors both leave.
`startup_iq_mismatch` is `startup_iq` for each of 20 mismatch seeds at every corner, and the three
`ready_*_time` rows hold READY's rise to 16 clock periods (488.28 us) after each pin change, on
the transistors.

`signoff/theda_gm.toml` (SIGNOFF OPEN):

| Row | Limit | Worst | Where | Least | tt | Greatest | Unit | Values | Status | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| gm_ratio | at least 0.995, at most 1.005 | 0.99992 | ss_cold | 0.99992 | 0.9999 to 1 | 1 | V/V | 9 | met | theda_gm extracted, other cells schematic |
| latch_up_ties | at most 0 | no value | - | - | - | - | violations | 0 | not measured | drawn layout |
| wide_metal_spacing | at most 0 | no value | - | - | - | - | violations | 0 | not measured | drawn layout |
| gm_area | at most 40000 | 30498 | the bounding box of theda_gm | 30498 | - | 30498 | um2 | 1 | met | drawn layout |

`signoff/theda_out.toml` (SIGNOFF PASS):

| Row | Limit | Worst | Where | Least | tt | Greatest | Unit | Values | Status | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| out_iq | at least 3, at most 4.4 | 3.1611 | ss_cold vdd=3.0, 3sigma of 20 samples | 3.1611 | 3.206 to 3.925 | 3.9403 | uA | 12 | met | theda_out extracted, other cells schematic |
| out_area | at most 30000 | 15505 | the bounding box of theda_out | 15505 | - | 15505 | um2 | 1 | met | drawn layout |

`latch_up_ties` and `wide_metal_spacing` of the Gm stage have no value in the sign-off: it
refuses the figures of a command bench that does not read `$SIGNOFF_NETLIST`, and the rule
script measures the drawn GDS. The output-stage configuration has no such rows for that reason.
In the same CI run, `tests/test_layout_rules.py` drew both stages, ran that script on each and
held all four counts at 0.

Planted faults in that run, each a patch in `tests/faults/` that the sign-off applies to a copy:

| Fault | Row that must fail | What the run gave | Verdict |
|---|---|---|---|
| `divider_tap_off_by_one` (the gain-10 tap switches wired one unit above T10) | `gain` | 8.33254 V/V (at least 9.9, at most 10.1) at ss_cold; 9 values from 8.3325 to 8.3333, 9 outside | caught |
| `miller_caps_doubled` (both Miller capacitors twice their length, in the schematic and the layout script) | `model_bandwidth_g50_window` | 4.4231 kHz (at least 6.5, at most 12.5) at ff_hot; 3 values from 4.4231 to 4.5755, 3 outside | caught |
| `model_out_nan` (the model's OUT is NaN while enabled) | `logic_bench` | 83 failures (at most 0) at tt | caught |
| `ready_count_by_if` (the settle count loaded by an `if`, which reads an unknown change as false) | `logic_unknown_inputs` | 138 failures (at most 0) at tt | caught |
| `ready_ignores_gain_change` (ready does not fall on a gain change) | `logic_bench` | 67 failures (at most 0) at tt | caught |
| `ready_one_clock_early` (ready rises one clock before the settle count ends) | `logic_bench` | 9 failures (at most 0) at tt | caught |
| `quad_well_on_wrong_tail` (the tap of one quad-half well joined to the other tail's column) | LVS of `theda_gm` | device and net mismatch (22 PMOS in the layout against 20) | caught |
| `pair_wells_to_vdd` (the schematic ties the pairs' wells to VDD, the layout to their tails) | LVS of `theda_gm` | port VDD lacks 4 bodies | caught |

One more planted case is a test's, not the sign-off's: `tests/test_layout_centroids.py` applies
`tests/faults/quad_fingers_swapped.patch` (two fingers of the quad's halves swapped in the layout
script) to a copy, rebuilds its GDS, and passes only if the quad's halves then lie more than 5 um
apart, five times the check's 1 um. In the unit tests of that CI run it did. The halves land
10.64 um apart, and LVS of the patched copy still matches, since the swapped fingers are the same
size (`scripts/layout_centroids.py` and `signoff run signoff/theda_gm.toml --only lvs` on a patched
copy of commit 4e552c8).

The inputs of the `function` and `scenario` transients carry supply ripple: a 217 Hz sine of
60 mVpp on VDD (the burst rate of a radio) and a 1 kHz sine of 60 mVpp on VSS, both off the test
signals and their harmonics.

## Layout

Two of the five blocks are drawn: the Gm stage and the output stage. Each has its own Magic Tcl
script in `layout/`, drawn with the kit's device procedures and plain boxes and wires, and the
shared procedures of both later scripts are in `layout/draw.tcl`. `make layout` writes
`build/layout/theda_gm.gds` and `build/layout/theda_out.gds`. Every row of `signoff/theda.toml`
simulates both cells as extracted by Magic, and `signoff/theda_gm.toml` and
`signoff/theda_out.toml` run DRC, LVS, extraction and a row on each block alone. The divider, the
bias and the level shifters are still simulated from their schematic netlists.

### Gm stage

![Gm stage layout](doc/theda_gm_layout.png)

The Gm stage is drawn by one Magic Tcl script, `layout/theda_gm.tcl`, with the kit's device
procedures and plain boxes and wires; `make layout` runs it into `build/layout/theda_gm.gds`
(223.12 um by 136.69 um, 30,498 um2, as that script printed it on commit 3c40ad2). The quad
sits in common centroid with each pair in its own n-well tied to its tail, halves on a diagonal,
fingers A B B A and dummies at the row ends, inside a p-tap ring at VSS that is joined to the
NMOS ladder. Both tails and their cascodes share one axis in common centroid. Each mirror's
diode is interleaved with its outputs in one row, with dummies at the ends: the X diode with the
X output, the Y diode between the two halves of the GN sink, and the turn-round diode between
the two halves of the GP source. The turn-round row lies beside the NMOS rows, so GP and GN
leave together on the east edge, 1.2 um apart, where theda_out is to be placed.
`signoff/theda_gm.toml` runs DRC, LVS and extraction on it, and `signoff/theda.toml` reads the
extracted Gm stage in every row. The picture is made by `scripts/layout_png.py` (KLayout) from
that GDS. `layout/own_rules.py` measures the latch-up tie distance (LU.b) and the wide-metal
spacing on the GDS; `tests/test_layout_rules.py` runs it on the built Gm stage.
`tests/test_layout_centroids.py` holds the printed centroids of every matched group within
1 um of each other, and `tests/test_layout_placement.py` checks the ring around the quad and the
GP and GN pins on the built GDS.

In the CI run under "Results", `signoff run signoff/theda_gm.toml` passed DRC, LVS, extraction,
`gm_ratio` and the layout faults `quad_well_on_wrong_tail` and `pair_wells_to_vdd`, with verdict
SIGNOFF OPEN on the two 'tool:' rows, and the sign-off measured the cell at 30,498 um2.

### Output stage

![Output stage layout](doc/theda_out_layout.png)

`layout/theda_out.tcl` draws the class-AB stage in 164.95 um by 94.00 um (15,505 um2, the
`out_area` figure of the CI run under "Results"). The NMOS rows sit in a p-tap ring at VSS and
the PMOS rows in an n-tap ring at VDD. Every device of the translinear loops is at L = 4 um, four
times the gate area of the first drawing, so that mismatch moves Iq less. Each stack diode is two
fingers among those of the device that it sets, in the same orientation and of the same finger
size, placed so that the row reads the same from either end: MDP1 among the fourteen MP fingers
(dummy, 3 MP, MDP1, 8 MP, MDP1, 3 MP, dummy), MDN1 among the fourteen MN fingers in the same way,
and MDP2 and MDN2 each as the second and fifth of six fingers with the floating device's four. The
script prints each diode's centroid beside its partner's, and `tests/test_layout_centroids.py`
reads them again from Magic's extraction of the built GDS. The two Miller capacitors are equal 50
by 45 um cap_cmim blocks stacked on the east side with their nulling rppd resistors beside them,
and their top plates reach OUT on the east edge. GP and GN enter on the west edge, 1.2 um apart,
facing the Gm stage's pins. Magic writes no EXTBlock for rppd, so each resistor is a cell of its
own that carries it as a mask hint (`doc/design_notes.rst`). The row `out_iq` of
`signoff/theda_out.toml` holds the output devices' quiescent current within its design window,
3.0 to 4.4 uA (3.7 uA within 20%) at 3 sigma of 20 fixed-seed mismatch samples, at every corner
and at 3.0 and 3.6 V, with the stage biased by theda_bias and driven by theda_gm. The planted
circuit fault `miller_caps_doubled` patches both the schematic and this script and rebuilds the
layout, so the extraction carries it.

## Schematic views

`xschem/` holds an xschem schematic of each block and of the top on the kit's sg13g2_pr symbols,
with the reasons for the sizes beside the devices. The SPICE files in `cells/` stay the simulated
source: `make views` netlists every view with xschem and matches it against `cells/` with
netgen, and `tests/test_views.py` runs that target, so a view that drifts from its netlist fails
CI. See `xschem/README.md`.

## Real-number model

`model/theda.sv` is THEDA in real numbers for the SoC's simulations: real INP, INN, REF, VDD and
VSS, logic EN and G50, real OUT. It follows the circuit's own mechanism. Each port is its swept
DC curve (current into the output gates against the port's input), and the two currents drive the
output gates as one node, tied to OUT by the Miller capacitors. The output stage is its swept
output current against the gates' mean voltage under the load. At 50 Hz the Miller capacitors
carry the gate swing, so the harmonics of that curve come out divided by the loop gain at their
own frequency, as in the transistors. OUT is limited at its measured swing and fed back through
the divider's ratio, and CMRR, PSRR (each GAIN + S1 s + S2 s^2) and seeded white and flicker noise
are added at the input. Each port's current lags its input by one pole, the lag of the Gm stage's
mirrors. The common-mode term is the nominal circuit's systematic part only; mismatch sets the
part's real CMRR. OUT's swing follows VDD, and the model warns when VDD - VSS leaves 3.0 to
3.6 V. The curves are read from a text file named by the parameter `CURVES` (default
`model/theda_curves_tt.txt`, written by the model bench at tt and committed with it); the scalar
defaults are the fits at tt, rounded.

The `model` bench (`model/characterise.py`, a command bench of `signoff/theda.toml`) characterises
the blocks at the corner that signoff sets through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`
(`model/char/`: closed loop with the output stage's DC sweep, each port's DC and AC sweep, open
loop, rejection, .noise, swing, the gates' own capacitance with the Miller capacitors carrying no
current, and the Miller capacitors read from theda_out in the netlist). It fits the parameters
(`model/fit.py`, tested by `tests/test_model_fit.py`), runs the fitted model in Icarus
(`model/theda_char_tb.sv`), and runs the transistor decks `benches/thd.sp`, `psrr.sp`, `cmrr.sp`
and `noise.sp` on the same netlist. Each of its three parts makes the same fit first. The main
part, the bench `model`, compares the closed-loop bandwidth at gain 50 (`bw_err_pct`, `bw_khz`)
and the THD of 1 Vpp at 50 Hz and 10 Hz at gain 50 (`thd_gap_db`, `thd10_gap_db`), and runs at
every supply that its rows name. The bench `model_check` (`--part checks`) compares where no fit
looked, at each corner's own supply: the bandwidth at gain 10 (`bw10_err_pct`), PSRR from either
rail and CMRR at 1 kHz (`psrr1k_gap_db`, `cmrr1k_gap_db`), and the noise from 0.5 to 150 Hz of a
seeded 16 s model record (`noise_gap_db`). The bench `model_bw` (`--part bandwidth`) gives the
gain-50 bandwidth alone, for the window that half and double the Miller capacitors both leave, so
the Miller fault reruns no more than that. Each part prints `gate_cap_pf` and the figures of both
sides, and exits non-zero when a simulation or a fit fails.

`make long-records` runs the records that CI does not (`model/long_records.py`, into
`build/long/results.txt`). Each record uses the fit that the `model` bench makes at the record's own
corner and supply, run through `signoff sim`, so a 3.6 V record never borrows the 3.3 V fit. Its
run of 2026-12-25 on the tree of commit 4c1aa8c took 36 min 22 s with three fits or records side by
side and had no failure:

| Record | Fit | Figure |
|---|---|---|
| 10 s, 1 Vpp at 50 Hz output, gain 50, noise off | tt, 3.0 V | THD -73.53 dB |
| 10 s, the same | tt, 3.6 V | THD -74.18 dB |
| 10 s, the same | ss_cold, 3.0 V | THD -74.11 dB |
| 10 s, the same | ff_hot, 3.0 V | THD -72.20 dB |
| 10 s, the same | ff_hot, 3.6 V | THD -72.75 dB |
| 10 s gain-50 ECG record of the scenario's input, noise on, window 0.2 s to the end | tt, 3.3 V | gain 49.971, error 0.057% |

Each 10 s distortion record gives the same THD as the model bench's short record at its corner and
supply, to the 0.01 dB printed (the model bench's run on commit 1c70309).

## Controller

`rtl/theda_ctrl.sv` passes the SoC's asynchronous enable and gain requests through two-flop
synchronisers into registered EN and G50. A request reaches its pin on the third rising clock
edge after it is written. `ready` falls on that edge and rises exactly SETTLE cycles later if EN
is high, so it is low in reset, while EN is low and while the amplifier settles. SETTLE is
CLK_HZ x SETTLE_US rounded up to whole cycles, formed in 64 bits, and elaboration stops unless
CLK_HZ is 32768, the clock that the flow constrains. With SETTLE_US = 480, SETTLE is 16 cycles
(488.3 us).

`ready` is a plain register output, so a host that reads it right after writing a request can
still see the settled state of the previous setting. The host waits four clock periods (122.1 us)
after writing `en_req` or `g50_req` before it trusts `ready`. Three edges are enough in
simulation, and the fourth period covers a write that lands on an edge.

The settle time is twice the worst settling, and CI holds that: each settling row of the `settle`
bench allows half of the wait (244.1 us), at every corner and at CM 0.8 and 1.6 V, with a known
differential DC input, until OUT - REF stays within 1% of its step. `tests/test_settle_binding.py`
reads CLK_HZ and SETTLE_US from the RTL and fails if a row is missing or allows more. Figures from
`signoff sim signoff/theda.toml settle --corner CORNER` at tt, ss_cold and ff_hot on the tree of
commit 7507deb (2026-12-25):

| Row | Transition | Input | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| wake_up | EN rise at gain 10 | 5 mV | 46.9 to 47.3 us | 48.7 to 49.2 us | 44.0 to 44.3 us | 244.1 us |
| wake_up_g50 | EN rise at gain 50 | 2 mV | 157.2 to 158.2 us | 159.0 to 160.0 us | 159.7 to 160.4 us | 244.1 us |
| gain_settle | gain 10 to 50 | 2 mV | 80.2 us | 81.2 us | 83.0 us | 244.1 us |
| gain_settle_down | gain 50 to 10 | 2 mV | 11.4 us | 11.8 us | 11.8 us | 244.1 us |

These figures predate the output stage for distortion; the rows as they stand, with both drawn
stages extracted, are in the Results table above. Outside CI, the crossings run of commit 072c01a
gave 198.7 us for the wake-up at gain 50 at ss, 70 C, 3.0 V and CM 1.6 V, 81% of the row's limit.

`benches/ready.sp` runs the controller by d_cosim with READY brought out through a bridge at
{vddd} (wrapper `benches/theda_ctrl_ready_cosim.sv`). It enables the amplifier at gain 50 with
5 mV in, changes to gain 10, then back to gain 50, and prints OUT - REF at each rise of READY as
its distance from the settled value in percent of the step. In `signoff sim signoff/theda.toml
ready --corner CORNER` on the tree of commit 7507deb, READY rose 488.28 us after each pin change
at tt, ss_cold and ff_hot, and the rows `ready_wake`, `ready_gain_down` and `ready_gain_up` read at
most 1.04e-6 % (limit 1%). The deck gives d_cosim an output delay of 10 us, longer than its
largest step, because READY otherwise made Icarus report a time reversal (`doc/design_notes.rst`).

- `make logic` (bench `logic`): `tests/logic/theda_ctrl_tb.sv`, a self-checking bench around the
  model (reset, enable, gain change while enabled, a request toggling inside the synchroniser
  window, disable during settle, OUT within the gain window once ready rises), printing
  `bench_fail`. It checks that `ready` rises on exactly the SETTLE-th cycle after EN or G50 moves
  and that from the third edge after a write a high `ready` belongs to the requested setting.
  `tests/logic/theda_ctrl_reset_tb.sv` fails on any unknown output from the first clock edge after
  reset, printing `reset_fail`. On the tree of commit 7507deb, `bash scripts/run_logic.sh
  build/logic` printed `bench_fail = 0` and `reset_fail = 0`; on patched copies, the planted fault
  `ready_one_clock_early` gave `bench_fail = 9` and `ready_ignores_gain_change` 67.
- `make flow` (bench `flow`): the kit's stock OpenROAD flow under `$FLOW_HOME` by
  `scripts/run_flow.sh`, constraints in `flow/`, slow and fast Liberty with a 5% derate, printing
  `setup_slack_ns`, `hold_slack_ns` and `route_violations`. The routed block is extracted twice
  with the kit's OpenRCX rules (`$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx`): the slow
  corner is timed with the maximum rules and the fast corner with the minimum rules, since the
  platform has one nominal set only. `make flow` on the tree of commit 7507deb (2026-12-25, 62 s
  for the flow) printed `setup_slack_ns = 4.6505` (slow corner, the 5 ns bound on the asynchronous
  inputs), `hold_slack_ns = 0.1557` (fast corner, clk) and `route_violations = 0`.
- `tests/test_ctrl_clock.py` checks that Icarus and Yosys with `read_slang` stop at CLK_HZ =
  12 MHz with the RTL's message and read it at 32768 Hz, where SETTLE is 16 in 4 bits.
- In the `scenario` and `function` decks, EN and G50 come from `theda_ctrl` run by ngspice's
  d_cosim in Icarus (`benches/theda_ctrl_cosim.sv`, built by `make cosim`): the clock, reset and
  requests stay inside Icarus, and EN and G50 cross through bridges at {vddd} with 10 ns edges.

## Datasheet

`doc/datasheet.rst`: description, block diagram, pins, operating conditions, electrical
characteristics over the corners, mismatch, power sequencing, application circuit and curves,
from one named sign-off run.

## Tools

The project needs `signoff`, the sign-off command installed on this machine kind. Only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list. It also needs ngspice 45 with d_cosim's Icarus library, Magic and netgen (layout,
extraction, LVS and the views' check), xschem, Icarus Verilog (model, controller bench, d_cosim),
Yosys and OpenROAD with the flow under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`.
Python 3 with numpy, pytest and the klayout module runs the measurements, the fits, the rule
script and their tests. The datasheet's curves need matplotlib (Debian's `python3-matplotlib`,
run with `/usr/bin/python3`); CI does not draw them.

## Commands

```
make            # regenerate the test input, then run the typical main function (scenario at tt)
make test       # what CI runs: unit tests, then signoff run on each configuration in signoff/
make layout     # draw the Gm and output stages into build/layout/
make views      # netlist the xschem views and match them against cells/
make crossings  # outside CI: the crossings of the proof range, into crossings/results.md
make cosim      # compile the controller for d_cosim (build/cosim)
make logic      # controller bench and reset test in Icarus
make flow       # controller through the stock OpenROAD flow, with its slack
make long-records  # outside CI: 10 s model records, into build/long/results.txt
```

`make crossings` runs the shortest bench of each block, and loop, gain, noise and distortion, at
the crossings of the proof range that the signed-off corners do not reach, with the Gm and output
stages extracted, and writes `crossings/results.md`, failures too. Its run of 2026-12-25 on the
tree of commit 072c01a met every row at all seven crossings. The lowest phase margin was
72.6 degrees (ff, 0 C, 3.6 V), the lowest loop gain at 10 Hz 70.6 dB and the highest THD
-72.1 dB (both ss, 70 C, 3.0 V), the longest wake-up at gain 50 198.7 us against its 244.1 us
limit (ss, 70 C, 3.0 V, CM 1.6 V), and the highest `powerdown_enable_held` 0.32 V against its
0.5 V limit (ff, 70 C, 3.0 V).

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the top level |
| benches | ngspice decks, the shared fixture and the gain measurement |
| layout | Magic Tcl scripts of the Gm and output stages, their shared procedures, and the own rule script |
| xschem | schematic views of the blocks and the top |
| scripts | test-input generator, results table, datasheet curves, layout picture, views, crossings, logic and flow runners |
| model | real-number model, its characterisation bench, fits and long records |
| rtl | controller theda_ctrl |
| flow | the controller's constraints and slack script for the stock flow |
| signoff | configurations, the locked limits and the pending list |
| crossings | configuration and results of the crossings |
| tests | unit tests, test inputs (`cases`) and planted faults (`faults`) |
| doc | datasheet with its curves, design review, design notes and the layout pictures |
