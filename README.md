# guided-trip comparator

guided-trip is a continuous-time comparator for a microcontroller on SKY130. It decides in about 55 ns at 20 mV of overdrive in fast mode and in about 0.8 us in low-power mode, where it draws 2.8 uA. A 5-bit current trim DAC and a search in SystemVerilog cancel its offset. It runs from 1.62 to 1.98 V over -40 to 85 C, on 1.8 V devices only, and was sized by structural constraints: every mirror, cascode and differential pair meets the sizing rules at the balanced trip point, at trim codes -15, 0 and +15, and a rule checker of ours checks them in every sign-off run. The core (preamplifier and trim DAC) is drawn by a Magic script from the kit's device generators and every row is judged on its extracted netlist.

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

A PMOS-input folded cascode (preamp) drives a common-source second stage and a current-starved inverter buffer. The trim DAC steers binary groups of PMOS units into one folding node or the other. The bias block scales every current by 20 between the modes, and the DAC by 15. The design and its pins are described in [the datasheet](doc/datasheet.md).

## Results

Every figure below comes from one CI run (`.ci/run`, which runs `make check`) on a clean clone of this version. `signoff run signoff/comparator.toml` covers the corners tt, ss_cold, ss_hot and ff_hot with the core extracted from its layout and the bias, second stage and output buffer from their schematics (signoff labels such rows "on the schematic" because those three blocks are not drawn). `signoff run signoff/core.toml` checks the drawn core alone. The worst value over the corners, modes, common modes and samples is given.

| Row | Limit | Result | Where |
|---|---|---|---|
| function_tt, function | 0 errors | 0 | every corner |
| delay_fast | at most 80 ns | 61.6 ns | ff_hot, cm 0.6 |
| delay_lp | at most 3000 ns | 959 ns | ff_hot, cm 0 |
| supply_fast | at most 60 uA | 53.3 uA | tt, input at the trip point |
| supply_lp | at most 3 uA | 2.82 uA | tt, input at the trip point |
| saturation_margin | at least 50 mV | 54.5 mV | ss_cold, cm 0.6, fast |
| sizing_rules | 0 violations | 0 | every corner, both modes, three trim codes |
| offset_sigma | at most 4 mV | 1.72 mV | tt, 30 samples |
| residual | at most 2 mV | 0.98 mV | ff_hot, low power, 240 runs |
| trim_span | at least 18 mV | 19.0 mV | ss_cold, fast, 240 runs |
| clamp_stability | at least 45 degrees | no crossover (loop gain below 1) | pending |
| model_delay | at most 20% | 12.4% | ss_hot (7.3% tt, 1.5% ss_cold, 3.7% ff_hot) |
| logic_bench | 0 failures | 0 of 148 cases | Icarus, the search logic around the model |
| logic_reset | 0 unknowns | 0 | Icarus |
| flow_violations | 0 | 0 | stock OpenROAD flow, sky130hd, routed |
| flow_setup_slack | at least 0 ns | 798 ns | slow and fast Liberty corners, 5% derate, 1 MHz |
| flow_hold_slack | at least 0 ns | 0.10 ns | same run |
| delay_lp_stretch (stretch) | at most 1500 ns | 959 ns | ff_hot, cm 0 |
| drift (stretch) | at most 1.5 mV | 0.71 mV | tt, 30 samples, code found at 27 C in fast mode |
| core: DRC, LVS, trim_span_core | clean, match, at least 18 mV | clean, match, 20.2 mV | signoff/core.toml, ss_cold |
| core area | | 34,079 um2 | signoff/core.toml |

The planted faults (a bias cascode drawn too long for the sizing rules, the second stage's bias pins swapped at the top level for the model's delay, a magnitude bit decided without its sign for the logic bench, and a DAC drain left unwired in the layout for LVS) were each caught in the same run. The CI run took 24 min 51 s on a clean clone held to two cores of an eight-core machine.

The clamp loop's gain stays below unity at every frequency, so it has no phase margin to print and its row stays pending (see the design review). Two process-skew crossings outside the locked corners miss the sizing rules after four recorded attempts on the bias block (see the design notes). These three stand in `signoff/pending` with their reasons and best figures, so the verdict is SIGNOFF OPEN.

## Tools

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything failing is on the pending list. It also needs ngspice 45 with d_cosim and `vlnggen`, xschem, Magic (which draws the core), Icarus Verilog 13 (the search logic's benches and the real-number model), Verilator 5, tclsh 8.6, the sky130A kit under `PDK_ROOT`, and OpenROAD with Yosys and the stock OpenROAD flow scripts under `FLOW_HOME` (the search logic's flow). `signoff` runs KLayout and Netgen for the core's DRC and LVS. gnuplot (Debian's gnuplot-nox, which `make plots` installs when it is missing) draws the datasheet plots and KLayout's Python module the layout picture.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the netlists, the core's layout (build/layout/core.gds) and the search logic's simulation library, then runs the typical-corner function bench of the whole comparator |
| `make check` | what CI runs: the tests of the search logic, the rule checker, the benches' measurements, the model bench, the flow's report reader and the plots' readings, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make crossings` | the rules, function and trim benches at eight crossings of the ranges outside the locked corners, process skews among them (not in CI) |
| `make plots` | redraws the datasheet's plots at tt (core extracted from its layout) and the layout picture; about 5 minutes on one core, not in CI |
| `make flow` | takes `trim_search` through the stock OpenROAD flow into build/flow, as the sign-off's flow bench does |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells with their symbols |
| `spice/` | the hand-written `core` and `comparator` levels |
| `layout/` | `core.tcl`, the Magic script that draws the core |
| `rtl/` | `trim_search.sv` |
| `model/` | `comparator.sv`, the real-number model of the comparator |
| `bench/` | the benches, the calibration, drift and model commands, the search logic's bench and reset test, and the d_cosim wrapper |
| `flow/` | the stock OpenROAD flow's design configuration, constraints and hooks for `trim_search`, and the script that runs it and reads its reports |
| `rules/` | the sizing-rule checker |
| `signoff/` | the sign-off configurations (`comparator.toml`, `core.toml`), the locked limits and the pending list |
| `tests/` | tests of the logic, the checker and the benches, test cases and the planted faults |
| `doc/` | datasheet, design review, design notes, the plots and their gnuplot scripts |
