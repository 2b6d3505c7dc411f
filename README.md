# guided-trip comparator

guided-trip is a continuous-time comparator for a microcontroller on SKY130. It decides in about 53 ns at 20 mV of overdrive in fast mode and in about 0.7 us in low-power mode, where it draws 2.8 uA. A 5-bit current trim DAC and a search in SystemVerilog cancel its offset. It runs from 1.62 to 1.98 V over -40 to 85 C, on 1.8 V devices only, and was sized by structural constraints: every mirror, cascode and differential pair meets the sizing rules at the balanced trip point, at trim codes -15, 0 and +15, and a rule checker of ours checks them in every sign-off run. Each of its four blocks (bias, core, second stage and output buffer) is drawn by a Magic script from the kit's device generators, and every row is judged on the extracted netlists.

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

A PMOS-input folded cascode (preamp) drives a common-source second stage and a current-starved buffer, whose Schmitt trigger and unstarved inverters give OUT sub-nanosecond edges. The trim DAC steers binary groups of PMOS units into one folding node or the other. The bias block scales every current by 20 between the modes, and the DAC by 15. The design and its pins are described in [the datasheet](doc/datasheet.md).

## Results

Every figure below comes from one CI run (`.ci/run`, which runs `make check`) on a clean clone of this version. `signoff run signoff/comparator.toml` covers the corners tt, ss_cold, ss_hot and ff_hot with every block extracted from its layout and the wires between the blocks estimated in `comparator.spice`. signoff labels a row "on the schematic" when its deck loads the kit's sky130_fd_sc_hd__buf_1 from the kit's SPICE netlist, which has no layout to extract. Each block's own configuration (`signoff/bias.toml`, `core.toml`, `second_stage.toml`, `output_buffer.toml`) checks its DRC and LVS and one row on the block alone. The worst value over the corners, modes, common modes and samples is given.

| Row | Limit | Result | Where |
|---|---|---|---|
| function_tt, function | 0 errors | 0 (no wrong sample and no excursion of OUT after a change of FAST) | every corner |
| delay_fast | at most 80 ns | 57.6 ns | ss_hot, cm 0.6 |
| delay_lp | at most 3000 ns | 734 ns | ff_hot, cm 0.6 |
| supply_fast | at most 60 uA | 53.3 uA | tt, input at the trip point |
| supply_lp | at most 3 uA | 2.82 uA | tt, input at the trip point |
| saturation_margin | at least 50 mV | 59.2 mV | ss_cold, cm 0, fast |
| sizing_rules | 0 violations | 0 | every corner, both modes, three trim codes |
| clamp_stability | 1/abs(1+T) at most 1.3 | 1.291 | ff_hot, fast, 300 mV overdrive (1.263 to 1.291 over the corners, modes and the overdrives 20, 100 and 300 mV) |
| offset_sigma | at most 4 mV | 1.17 mV | tt, 30 samples (1.43 mV on 100 samples, outside CI) |
| residual | at most 2 mV | 0.99 mV | ss_hot, low power, 240 runs |
| trim_span | at least 18 mV | 19.9 mV | ss_cold, fast, 240 runs |
| model_delay | at most 20% | 3.8% | ff_hot (0.8% tt, 1.2% ss_cold, 1.3% ss_hot) |
| logic_bench | 0 failures | 0 of 148 cases | Icarus, the search logic around the model |
| logic_reset | 0 unknowns | 0 | Icarus |
| flow_violations | 0 | 0 | stock OpenROAD flow, sky130hd, routed |
| flow_setup_slack | at least 0 ns | 798 ns | slow and fast Liberty corners, 5% derate, 1 MHz |
| flow_hold_slack | at least 0 ns | 0.10 ns | same run |
| delay_lp_stretch (stretch) | at most 1500 ns | 734 ns | ff_hot, cm 0.6 |
| drift (stretch) | at most 1.5 mV | 0.46 mV | tt, 30 samples, code found at 27 C in fast mode |
| out_transition (ours) | at most 2 ns | 0.48 ns | ss_cold, low power, OUT's 10 to 90% rise into one buf_1 input and 20 fF |
| bias: DRC, LVS, bias_mode_ratio | clean, match, 19 to 21 | clean, match, 19.29 | signoff/bias.toml, ss_hot |
| core: DRC, LVS, trim_span_core | clean, match, at least 18 mV | clean, match, 20.2 mV | signoff/core.toml, ss_cold |
| second stage: DRC, LVS, stage_threshold | clean, match, 0.45 to 0.7 V | clean, match, 0.424 V at ff_hot, low power (0.690 V at ss_cold, fast) | signoff/second_stage.toml, pending, marked out of reach |
| output buffer: DRC, LVS, buffer_idd_fast, buffer_idd_low_power, buffer_schmitt_margin | clean, match, at most 6 and 0.3 uA, at least 100 mV | clean, match, 3.03 uA, 0.154 uA, 238 mV | signoff/output_buffer.toml, ss_hot, ss_cold and ss_cold fast |

| Block | Area |
|---|---|
| bias | 10,929 um2 |
| core | 34,079 um2 |
| second stage | 233 um2 |
| output buffer | 545 um2 |

The planted faults (a bias source drawn too long for the sizing rules, the second stage's bias pins swapped at the top level for the model's delay, a magnitude bit decided without its sign for the logic bench, and a DAC drain left unwired in the layout for LVS) were each caught in the same run. The latest CI run took 24 min 5 s on a clean clone on an eight-core machine (earlier runs of the same figures took 23 min 18 s on that machine and 13 min 25 s on another; design notes, CI time with every block drawn).

`signoff run` gives SIGNOFF PASS for the comparator, the bias, the core and the output buffer, and SIGNOFF OPEN for the second stage, whose own row stands in `signoff/pending`: its threshold misses the plan's window at ff_hot in low power, because one common-source device spreads wider than the window over the modes and corners (design notes, Second stage threshold). Two process-skew crossings outside the locked corners miss the sizing rules after seven recorded attempts on the bias block, and stand in the pending list too (design notes, Crossings).

## Tools

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything failing is on the pending list. It also needs ngspice 45 with d_cosim and `vlnggen`, xschem, Magic (which draws the four blocks), Icarus Verilog 13 (the search logic's benches and the real-number model), Verilator 5, tclsh 8.6, the sky130A kit under `PDK_ROOT`, and OpenROAD with Yosys and the stock OpenROAD flow scripts under `FLOW_HOME` (the search logic's flow). `signoff` runs KLayout and Netgen for the blocks' DRC and LVS. gnuplot (Debian's gnuplot-nox, which `make plots` installs when it is missing) draws the datasheet plots and KLayout's Python module the layout pictures.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the netlists, the four layouts (build/layout/CELL.gds) and the search logic's simulation library, then runs the typical-corner function bench of the whole comparator |
| `make check` | what CI runs: the tests of the search logic, the rule checker, the benches' measurements, the model bench, the flow's report reader and the plots' readings, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make crossings` | the rules, function and trim benches at eight crossings of the ranges outside the locked corners, process skews among them (not in CI) |
| `make plots` | redraws the datasheet's plots at tt (every block extracted from its layout) and the layout pictures; about 9 minutes on one core, not in CI |
| `make flow` | takes `trim_search` through the stock OpenROAD flow into build/flow, as the sign-off's flow bench does |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells with their symbols |
| `spice/` | the hand-written `core` and `comparator` levels |
| `layout/` | the Magic scripts that draw the blocks (`bias.tcl`, `core.tcl`, `second_stage.tcl`, `output_buffer.tcl`) and `draw.tcl`, the drawing procedures they share |
| `rtl/` | `trim_search.sv` |
| `model/` | `comparator.sv`, the real-number model of the comparator |
| `bench/` | the analog decks, the calibration, drift and stability commands and their measurements; `bench/logic/` the search logic's bench and reset test; `bench/model/` the model bench; `bench/cosim/` the d_cosim wrapper |
| `flow/` | the stock OpenROAD flow's design configuration, constraints and hooks for `trim_search`, and the script that runs it and reads its reports |
| `rules/` | the sizing-rule checker: options, reading, recognition and judging |
| `signoff/` | the sign-off configurations (`comparator.toml` and one for each drawn block), the locked limits and the pending list |
| `tests/` | tests of the logic, the checker and the benches, test cases and the planted faults |
| `doc/` | datasheet, design review, design notes, the plots, the layout pictures and their scripts |
