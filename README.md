# guided-trip comparator

guided-trip is a continuous-time comparator for a microcontroller on SKY130. It decides in about 35 ns at 20 mV of overdrive in fast mode and in about 0.5 us in low-power mode, where it draws 2.4 uA. A 5-bit current trim DAC and a search in SystemVerilog cancel its offset. It runs from 1.62 to 1.98 V over -40 to 85 C, on 1.8 V devices only, and was sized by structural constraints: every mirror, cascode and differential pair meets the sizing rules at the balanced trip point, and a rule checker of ours checks them in every sign-off run.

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

Every figure below comes from one CI run (`.ci/run`, which runs `make check`) on a clean clone of this version, in which `signoff run signoff/comparator.toml` covers the corners tt, ss_cold, ss_hot and ff_hot. All of them are simulated on the schematic (the xschem leaves with estimated junction areas and wire loads); no layout exists yet. The worst value over the corners, modes and common modes is given.

| Row | Limit | Result | Where |
|---|---|---|---|
| function_tt, function | 0 errors | 0 | every corner |
| delay_fast | at most 80 ns | 43.3 ns | ff_hot, cm 0.6 |
| delay_lp | at most 3000 ns | 557 ns | ff_hot, cm 0.6 |
| supply_fast | at most 60 uA | 46.1 uA | tt |
| supply_lp | at most 3 uA | 2.37 uA | tt |
| saturation_margin | at least 50 mV | 60.1 mV | ss_cold, cm 0, fast |
| sizing_rules | 0 violations | 0 | every corner, both modes |
| offset_sigma | at most 4 mV | 1.65 mV | tt, 30 samples |
| residual | at most 2 mV | 1.01 mV | ff_hot, low power, 240 runs |
| trim_span | at least 18 mV | 18.9 mV | ss_cold, fast |
| delay_lp_stretch (stretch) | at most 1500 ns | 557 ns | ff_hot, cm 0.6 |

The rows of the real-number model, the logic's sign-off bench and flow, the drift stretch row, the layout of the core and three planted faults are not built yet. They stand in `signoff/pending` with their reasons, so the verdict is SIGNOFF OPEN.

## Tools

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything failing is on the pending list. It also needs ngspice 45 with d_cosim and `vlnggen`, xschem, Icarus Verilog 13, Verilator 5, tclsh 8.6 and the sky130A kit under `PDK_ROOT`. ImageMagick draws the datasheet plots.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the netlists and the search logic's simulation library, then runs the typical-corner function bench of the whole comparator |
| `make check` | what CI runs: the tests of the search logic, the rule checker and the benches' measurements, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make crossings` | the rules, function and trim benches at four crossings of the ranges outside the locked corners (not in CI) |
| `tclsh doc/plots.tcl` | redraws the datasheet's plots at tt after `make build` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells with their symbols |
| `spice/` | the hand-written `core` and `comparator` levels |
| `rtl/` | `trim_search.sv` |
| `bench/` | the benches, the calibration command and the d_cosim wrapper |
| `rules/` | the sizing-rule checker |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the logic, the checker and the benches, test cases and the planted fault |
| `doc/` | datasheet, design review, design notes and plots |
