# guided-trip comparator

guided-trip is a continuous-time comparator for a microcontroller on SKY130. It decides in about 55 ns at 20 mV of overdrive in fast mode and in about 0.7 us in low-power mode, where it draws 2.7 uA. A 5-bit current trim DAC and a search in SystemVerilog cancel its offset, and two pins set 0, 10, 20 or 40 mV of hysteresis. It runs from 1.62 to 1.98 V over -40 to 85 C, on 1.8 V devices only, and was sized by structural constraints: every mirror, cascode and differential pair meets the sizing rules at the balanced trip point, at trim codes -15, 0 and +15, and a rule checker of ours checks them in every sign-off run. Each of its four blocks (bias, core, second stage and output buffer) is drawn by a Magic script from the kit's device generators, and every row is judged on the extracted netlists.

```
 IBIAS  FAST
   |     |
 +-v-----v-+  NBIAS NCAS PBIAS PCAS PDAC
 |  bias   |----------+---------------------+
 +---------+          |                     |
        +-------------v----- core ---+  +---v----------+  +---------------+
 INP -->| preamp   FOLDP FOLDN       |->| second_stage |->| output_buffer |--> OUT
 INN -->|    ^        trim_dac       |  +--------------+  +---------------+   |
        +----|-----------------------+                                       |
             TRIM, CENTER <--- trim_search (SystemVerilog) <--- CLK, OUT <----+
```

A PMOS-input folded cascode (preamp) drives a common-source second stage and a current-starved buffer, whose Schmitt trigger and unstarved inverters give OUT sub-nanosecond edges. The trim DAC steers binary groups of PMOS units into one folding node or the other, and the hysteresis pulls 6, 12 or 24 copies of one DAC unit from the folding node that the decision leaves quiet. The bias block scales every current by 20 between the modes, and the DAC by 15. The design and its pins are described in [the datasheet](doc/datasheet.md).

## Results

Every figure below comes from one CI run (`.ci/run`, which runs `make check`) on a clean clone of this version. `signoff run signoff/comparator.toml` covers the corners tt, ss_cold, ss_hot and ff_hot with every block extracted from its layout and the wires between the blocks estimated in `comparator.spice`. signoff labels a row "on the schematic" when its deck loads the kit's sky130_fd_sc_hd__buf_1 from the kit's SPICE netlist, which has no layout to extract. Each block's own configuration (`signoff/bias.toml`, `core.toml`, `second_stage.toml`, `output_buffer.toml`) checks its DRC and LVS and one row on the block alone. The worst value over the corners, modes, common modes and samples is given.

| Row | Limit | Result | Where |
|---|---|---|---|
| function_tt, function | 0 errors | 0 (no wrong sample, and no excursion of OUT after a change of FAST with the input 20 mV from the trip point at code 0) | every corner |
| delay_fast | at most 80 ns | 58.7 ns | ff_hot, cm 0.6 |
| delay_lp | at most 3000 ns | 741 ns | ff_hot, cm 0.6 |
| supply_fast | at most 60 uA | 50.9 uA | tt, input at the trip point |
| supply_lp | at most 3 uA | 2.68 uA | tt, input at the trip point |
| saturation_margin | at least 50 mV | 59.2 mV | ss_cold, cm 0, fast |
| sizing_rules | 0 violations | 0 | every corner, both modes, three trim codes |
| clamp_stability | 1/abs(1+T) at most 1.3 | 1.281 | ff_hot, low power (1.252 to 1.281 over the corners, modes and the overdrives 20, 100 and 300 mV) |
| offset_sigma | at most 4 mV | 1.73 mV | tt, 30 samples |
| residual | at most 2 mV | 1.00 mV | tt, fast, 240 runs |
| trim_span | at least 18 mV | 18.5 mV | ss_cold, fast, 240 runs |
| model_delay | at most 20% | 7.0% | ff_hot (2.9% tt, 0.6% ss_cold, 1.2% ss_hot), worse edge of each |
| logic_bench | 0 failures | 0 of 160 cases | Icarus, the search logic around the model |
| logic_reset | 0 unknowns | 0 | Icarus |
| flow_violations | 0 | 0 | stock OpenROAD flow, sky130hd, routed |
| flow_setup_slack | at least 0 ns | 798 ns | slow and fast Liberty corners, 5% derate, 1 MHz |
| flow_hold_slack | at least 0 ns | 0.09 ns | same run |
| delay_lp_stretch (stretch) | at most 1500 ns | 741 ns | ff_hot, cm 0.6 |
| drift (stretch) | at most 1.5 mV | 0.61 mV | tt, 30 samples, code found at 27 C in fast mode |
| out_transition (ours) | at most 2 ns | 0.56 ns | ss_cold, low power, OUT's 10 to 90% rise into one buf_1 input and 20 fF |
| hysteresis_off (ours) | at most 1 mV | 0.41 mV | tt, fast; rising less falling trip point, each from a slow ramp from its own side, HYST 00 |
| hysteresis_10 (ours) | 7 to 13 mV | 8.42 to 11.48 mV | ss_cold fast to ff_hot low power, HYST 01 |
| hysteresis_20 (ours) | 14 to 26 mV | 16.51 to 22.83 mV | same, HYST 10 |
| hysteresis_40 (ours) | 28 to 52 mV | 32.87 to 46.17 mV | same, HYST 11 |
| hysteresis_centre (ours) | at most 1 mV | 0.66 mV | tt, low power, 30 samples (0.22 mV in fast mode) |
| folding_branch (ours) | at least 0.25 | 0.240 | ff_hot, low power, code -15; pending (0.39 to 0.45 in fast mode) |
| delay_hysteresis_fast, delay_hysteresis_lp (ours) | at most 80 and 3000 ns | 68.6 and 790 ns | ff_hot and ss_hot, HYST 11, 20 mV beyond the trip point in effect |
| supply_hysteresis_fast, supply_hysteresis_lp (ours) | at most 60 and 3 uA | 52.9 and 2.83 uA | tt, HYST 11 |
| sizing_rules_hysteresis, saturation_margin_hysteresis (ours) | 0 violations, at least 50 mV | 0, 59.2 mV | every corner, both modes, HYST 11 |
| clamp_stability_hysteresis (ours) | at most 1.3 | 1.294 | ff_hot, low power, HYST 11 |
| model_delay_1mv, model_delay_100mv, model_delay_lp_1mv, model_delay_lp_20mv (ours) | at most 20% | at most 1.06% | every corner, worse edge from 100 mV on the other side |
| model_hysteresis, model_hysteresis_lp (ours) | at most 20% | 1.12 to 1.90% | every corner, HYST 11, against the transistors' trip points held in each state |
| bias: DRC, LVS, bias_mode_ratio | clean, match, 19 to 21 | clean, match, 19.15 | signoff/bias.toml, ss_hot |
| core: DRC, LVS, trim_span_core | clean, match, at least 18 mV | clean, match, 20.1 mV | signoff/core.toml, ss_cold |
| second stage: DRC, LVS, stage_threshold | clean, match, 0.45 to 0.7 V | clean, match, 0.425 V at ff_hot, low power (0.689 V at ss_cold, fast) | signoff/second_stage.toml, pending, marked out of reach |
| output buffer: DRC, LVS, buffer_idd_fast, buffer_idd_low_power, buffer_schmitt_margin | clean, match, at most 6 and 0.3 uA, at least 100 mV | clean, match, 3.00 uA, 0.150 uA, 238 mV | signoff/output_buffer.toml, ff_hot, ff_hot and ss_cold fast |

| Block | Area |
|---|---|
| bias | 9,698 um2 |
| core | 36,522 um2 |
| second stage | 233 um2 |
| output buffer | 545 um2 |

The planted faults (a bias source drawn too long for the sizing rules, the second stage's bias pins swapped at the top level for the model's delay, a magnitude bit decided without its sign for the logic bench, the hysteresis steering's polarity inverted for the 40 mV hysteresis row, and a DAC drain left unwired in the layout for LVS) were each caught in the same run. The latest CI run took 12 min 5 s on a clean clone on an eight-core machine, with the comparator's table at 594 s and its faults at 118 s. The run of the version before took 29 min 49 s on a machine of the same kind with the same benches, so the margin under 30 minutes depends on the machine (design notes, CI time with the hysteresis).

`signoff run` gives SIGNOFF PASS for the bias, the core and the output buffer, and SIGNOFF OPEN for the comparator, whose folding-branch row of ours misses at ff_hot in low power and stands in `signoff/pending` (design notes, Folding branch under overdrive), and for the second stage, whose own row stands there too: its threshold misses the plan's window at ff_hot in low power, because one common-source device spreads wider than the window over the modes and corners (design notes, Second stage threshold). Two process-skew crossings outside the locked corners miss the sizing rules after seven recorded attempts on the bias block, and stand in the pending list too (design notes, Crossings).

## Tools

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything failing is on the pending list. It also needs ngspice 45 with d_cosim and `vlnggen`, xschem, Magic (which draws the four blocks), Icarus Verilog 13 (the search logic's benches and the real-number model), Verilator 5, tclsh 8.6, the sky130A kit under `PDK_ROOT`, and OpenROAD with Yosys and the stock OpenROAD flow scripts under `FLOW_HOME` (the search logic's flow). `signoff` runs KLayout and Netgen for the blocks' DRC and LVS. gnuplot (Debian's gnuplot-nox, which `make plots` installs when it is missing) draws the datasheet plots and KLayout's Python module the layout pictures.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the netlists, the four layouts (build/layout/CELL.gds) and the search logic's simulation library, then runs the typical-corner function bench of the whole comparator |
| `make check` | what CI runs: `signoff run` on each configuration in `signoff/`, all at once, beside the tests of the search logic, the rule checker, the benches' measurements, the model bench, the flow's report reader and the plots' readings; then each configuration's log in turn and `signoff/pending` |
| `make crossings` | the rules, function and trim benches at nine crossings of the ranges outside the locked corners, process skews among them (not in CI) |
| `make plots` | redraws the datasheet's plots at tt (every block extracted from its layout) and the layout pictures; about 9 minutes on one core, not in CI |
| `make flow` | takes `trim_search` through the stock OpenROAD flow into build/flow, as the sign-off's flow bench does |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the six leaf cells with their symbols |
| `spice/` | the hand-written `core` and `comparator` levels |
| `layout/` | the Magic scripts that draw the blocks (`bias.tcl`, `core.tcl`, `second_stage.tcl`, `output_buffer.tcl`) and `draw.tcl`, the drawing procedures they share |
| `rtl/` | `trim_search.sv` |
| `model/` | `comparator.sv`, the real-number model of the comparator |
| `bench/` | the analog decks (the hysteresis, its centre and the folding branch under overdrive among them), the calibration, drift and stability commands and their measurements; `bench/logic/` the search logic's bench and reset test; `bench/model/` the model bench; `bench/cosim/` the d_cosim wrapper |
| `flow/` | the stock OpenROAD flow's design configuration, constraints and hooks for `trim_search`, and the script that runs it and reads its reports |
| `rules/` | the sizing-rule checker: options, reading, recognition and judging |
| `signoff/` | the sign-off configurations (`comparator.toml` and one for each drawn block), the locked limits and the pending list |
| `tests/` | tests of the logic, the checker and the benches, test cases and the planted faults |
| `doc/` | datasheet, design review, design notes, the plots, the layout pictures and their scripts |
