# THEDA

THEDA is a differential-difference instrumentation amplifier for the ECG channel of a wearable
patch SoC on IHP SG13G2. Two weak-inversion PMOS pairs are cross-coupled so that their currents
sum at one node, so the common-mode rejection rests on the input devices and their tails and not
on matched resistors. It runs from 3.0 to 3.6 V over 0 to 70 C, draws about 10 uA (10.13 uA at
tt in the CI run under "Results at tt"), has a gain of 10 or 50 chosen by a pin, and a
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
| theda_out | cells/theda_out.spice | common-source push-pull, floating class-AB pair with translinear stacks (Iq 2 uA), Miller capacitors with nulling resistors |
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

## Results at tt

Figures at the typical corner (3.3 V, 27 C) from `signoff run signoff/theda.toml` in `.ci/run` on
a fresh clone of commit d19d6db, 2026-12-24, verdict SIGNOFF OPEN (the open items are the rows of
the model, the controller RTL and its flow, which are not built yet). The table is printed by
`scripts/results_table.py --config signoff/theda.toml` from that run's `spec/values.csv`. Rows
with several values list their range at tt (common modes, settings and mismatch samples). Every
row was also met at ss_cold and ff_hot in the same run, and `build/signoff/theda/spec/table.md`
holds the worst value of each row after a run. The sign-off command labels every value
"schematic" while any cell is simulated from its SPICE netlist; the Gm stage is read extracted
from `build/layout/theda_gm.gds` in every bench that contains it, and the netlist column says so
(the level-shifter and divider rows run on those blocks alone).

| Row | tt | Unit | Values | Netlist |
|---|---|---|---|---|
| gain | 9.999 to 10 | V/V | 3 | theda_gm extracted, other cells schematic |
| cmrr | 128 to 132.2 | dB | 120 | theda_gm extracted, other cells schematic |
| psrr | 82.06 to 82.53 | dB | 4 | theda_gm extracted, other cells schematic |
| noise | 4.953 | uVrms | 1 | theda_gm extracted, other cells schematic |
| phase_margin | 72.88 | deg | 1 | theda_gm extracted, other cells schematic |
| supply_current | 10.13 | uA | 1 | theda_gm extracted, other cells schematic |
| psrr_10k | 42.13 to 43.85 | dB | 4 | theda_gm extracted, other cells schematic |
| cmrr_divider_mismatch | 0.005869 to 0.007522 | dB | 15 | theda_gm extracted, other cells schematic |
| startup_iq | 0.0001014 | % | 1 | theda_gm extracted, other cells schematic |
| function_typical | 0.002919 to 0.01036 | % | 2 | theda_gm extracted, other cells schematic |
| function | 0.01558 | % | 1 | theda_gm extracted, other cells schematic |
| gain_spread | 9.961 to 10.05 | V/V | 6 | theda_gm extracted, other cells schematic |
| wake_up | 46.86 to 47.3 | us | 2 | theda_gm extracted, other cells schematic |
| gain_settle | 80.15 to 80.16 | us | 2 | theda_gm extracted, other cells schematic |
| powerdown_current | 0.001785 | uA | 1 | theda_gm extracted, other cells schematic |
| powerdown_park | 0.005 | mV | 1 | theda_gm extracted, other cells schematic |
| powerdown_enable_held | 0.004444 | V | 1 | theda_gm extracted, other cells schematic |
| level_shift_delay | 3.106 to 17.76 | ns | 2 | schematic |
| level_shift_static | 0.09003 to 0.09118 | nA | 2 | schematic |
| level_shift_powerup_y | 1.714e-09 to 9.644e-07 | V | 2 | schematic |
| level_shift_powerup_yb | 3.3 to 3.3 | V | 2 | schematic |
| divider_ratio10 | 10 | V/V | 1 | schematic |
| divider_ratio50 | 50 | V/V | 1 | schematic |
| divider_lag | 2.862 | deg | 1 | schematic |
| branch_saturation | 0.05632 to 0.5732 | V | 8 | theda_gm extracted, other cells schematic |
| core_saturation | 0.04102 to 1.431 | V | 12 | theda_gm extracted, other cells schematic |

What is not built yet (the real-number model, the controller RTL and its flow, and the
datasheet) is listed in `signoff/pending`, which the sign-off prints.

The inputs of the `function` and `scenario` transients carry supply ripple: a 217 Hz sine of
60 mVpp on VDD (the burst rate of a radio) and a 1 kHz sine of 60 mVpp on VSS, both off the test
signals and their harmonics.

## Gm stage layout

![Gm stage layout](doc/theda_gm_layout.png)

The Gm stage is drawn by one Magic Tcl script, `layout/theda_gm.tcl`, with the kit's device
procedures and plain boxes and wires; `make layout` runs it into `build/layout/theda_gm.gds`
(155.65 um by 145.82 um, 22,697 um2, as that script prints it). The quad sits in common centroid
with each pair in its own n-well tied to its tail, halves on a diagonal, fingers A B B A and
dummies at the row ends; both tails and their cascodes share one axis in common centroid, and
the mirrors are interleaved. `signoff/theda_gm.toml` runs DRC, LVS and extraction on it, and
`signoff/theda.toml` reads the extracted Gm stage in every row. The picture is made by
`scripts/layout_png.py` (KLayout) from that GDS. `layout/own_rules.py` measures the latch-up
tie distance (LU.b) and the wide-metal spacing on the GDS; `tests/test_layout_rules.py` runs it on
the built Gm stage.

In the CI run of commit d19d6db (2026-12-24), `signoff run signoff/theda_gm.toml` passed DRC, LVS
(area figure 22,739 um2, which the sign-off command measures itself), extraction and the layout
fault `quad_well_on_wrong_tail`, with verdict SIGNOFF OPEN: its rows `latch_up_ties` and
`wide_metal_spacing` stay open in `signoff/pending` with a reason starting 'tool:', because the
sign-off command refuses the figures of a command bench that never reads the extracted netlist,
and the rule script reads the GDS. `tests/test_layout_rules.py` runs the same script on the built
GDS in CI and holds both counts at 0.

## Schematic views

`xschem/` holds an xschem schematic of each block and of the top on the kit's sg13g2_pr symbols,
with the reasons for the sizes beside the devices. The SPICE files in `cells/` stay the simulated
source: `make views` netlists every view with xschem and matches it against `cells/` with
netgen, and `tests/test_views.py` runs that target, so a view that drifts from its netlist fails
CI. See `xschem/README.md`.

## Tools

The project needs `signoff`, the sign-off command installed on this machine kind. Only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list. It also needs ngspice 45, Magic and netgen (layout, extraction, LVS and the views' check),
xschem, and the IHP SG13G2 PDK under `$PDK_ROOT`. Python 3 with numpy, pytest and the klayout
module runs the gain measurement, the rule script and their tests.

## Commands

```
make            # regenerate the test input, then run the typical main function (scenario at tt)
make test       # what CI runs: unit tests, then signoff run on each configuration in signoff/
make layout     # draw the Gm stage into build/layout/theda_gm.gds
make views      # netlist the xschem views and match them against cells/
make crossings  # outside CI: the crossings of the proof range, into crossings/results.md
```

`make crossings` runs the shortest bench of each block, and loop, gain and noise, at the crossings
of the proof range that the signed-off corners do not reach, with the Gm stage extracted, and
writes `crossings/results.md`, failures too. Its run of 2026-12-24 met every row at all seven
crossings; the lowest phase margin was 69.8 degrees (ff, 0 C, 3.6 V) and the highest
`powerdown_enable_held` 0.32 V against its 0.5 V limit (ff, 70 C, 3.0 V).

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the top level |
| benches | ngspice decks, the shared fixture and the gain measurement |
| layout | Magic Tcl script of the Gm stage, and the own rule script |
| xschem | schematic views of the blocks and the top |
| scripts | test-input generator, results table, layout picture, views and crossings runners |
| signoff | configurations, the locked limits and the pending list |
| crossings | configuration and results of the crossings |
| tests | unit tests, test inputs (`cases`) and planted faults (`faults`) |
| doc | design review, design notes and the layout picture |
