# guided-trip comparator datasheet

guided-trip compares INP with INN and drives OUT high when INP is above INN. A PMOS-input folded-cascode preamplifier feeds a common-source second stage and a current-starved inverter buffer, so the inputs work from 0 V up to 0.6 V of common mode. FAST selects a fast mode or a low-power mode, in which every current is 20 times smaller. The offset is cancelled by a 5-bit trim DAC whose code a search logic finds with the inputs shorted.

The figures here are simulated with the core (preamplifier and trim DAC) extracted from its layout and the bias, second stage and output buffer from their schematics. Unless a line says otherwise they come from the CI run named in the README, the typical values from its runs at tt (1.8 V, 27 C) and the worst values from all four corners. The plots come from `make plots` on this version, at tt with the common mode at 0.3 V.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | common mode 0 to 0.6 V |
| IBIAS | analog in | 1 uA into the pin from a reference, returned to VSS inside; the pin sits near 0.9 V |
| FAST | digital in | 1 fast mode, 0 low-power mode |
| TRIM[4:0] | digital in | trim code in sign-magnitude: TRIM[4] is the sign (1 negative), TRIM[3:0] the magnitude |
| CENTER | digital in | adds half a step against the sign; driven by the search, low otherwise |
| OUT | digital out | 1 when INP is above INN plus the trip point; drives one sky130_fd_sc_hd input |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Input common mode | 0 to 0.6 V |
| Input source | 1 kOhm, edges of 1 ns in the benches |
| Bias reference | 1 uA, clamped to VDD |

## Characteristics

| Parameter | Condition | Typical | Worst over the corners | Limit |
|---|---|---|---|---|
| Delay at 20 mV overdrive | fast mode, from 100 mV on the other side | 55 ns | 62 ns (ff_hot) | 80 ns |
| Delay at 20 mV overdrive | low-power mode | 771 ns | 959 ns (ff_hot) | 3 us |
| Delay at 0.4 mV overdrive | fast mode | 527 ns | 586 ns (ss_hot) | |
| Delay at 0.4 mV overdrive | low-power mode | 7.7 us | 9.4 us (ss_cold) | |
| Supply current | fast mode, worst of OUT low, OUT high and the input at the trip point | 53.3 uA | | 60 uA |
| Supply current | low-power mode, same states | 2.82 uA | | 3 uA |
| Offset, 1 sigma | fast mode, cm 0.3 V, before trim, 30 samples | 1.72 mV | | 4 mV |
| Trim range on each side | 30 samples a corner, both modes | 21.8 mV (least at tt) | 19.0 mV (ss_cold, fast) | 18 mV |
| Trim step (range / 15) | | 1.5 mV | 2.3 mV (ff_hot, low power) | |
| Residual offset after the search | 30 samples, cm 0.3 V, both modes | 0.91 mV (worst of 60 at tt) | 0.98 mV (ff_hot) | 2 mV |
| Least saturation margin of a rule-bound device | at the trip point, cm 0 and 0.6 V, both modes, trim codes -15, 0 and +15 | 87 mV | 54 mV (ss_cold) | 50 mV |
| Offset drift, -40 to 85 C | code found by the search at 27 C in fast mode, tt, cm 0.3 V, 30 samples | | 0.71 mV (largest of 30) | 1.5 mV (stretch) |

Each corner in the CI run (delays are the worse edge and the worse of cm 0 and 0.6 V; residual and trim range over the 30 samples and both modes):

| Corner | 20 mV delay, fast | 20 mV delay, low power | 0.4 mV, fast | 0.4 mV, low power | Least trim range | Worst residual | Least saturation margin |
|---|---|---|---|---|---|---|---|
| tt | 54.9 ns | 771 ns | 527 ns | 7.7 us | 21.8 mV | 0.91 mV | 87 mV |
| ss_cold | 48.1 ns | 572 ns | 581 ns | 9.4 us | 19.0 mV | 0.91 mV | 54 mV |
| ss_hot | 52.6 ns | 714 ns | 586 ns | 5.9 us | 22.6 mV | 0.94 mV | 82 mV |
| ff_hot | 61.6 ns | 959 ns | 479 ns | 5.8 us | 23.8 mV | 0.98 mV | 74 mV |

The 0.4 mV figure is printed by the delay bench and has no limit. The search needs it within one clock period (1 us in fast mode, 20 us in low power), and it takes at most 0.59 of a period.

The supply current is highest with the input held at the trip point, where both buffer inverters conduct their starving current. It was taken at every corner by the supply bench (`signoff sim signoff/comparator.toml supply --corner C`, this version), although only tt has a limit:

| Corner | Fast mode, trip point | OUT low | OUT high | Low power, trip point | OUT low | OUT high |
|---|---|---|---|---|---|---|
| tt | 53.3 uA | 50.4 uA | 43.7 uA | 2.82 uA | 2.68 uA | 2.36 uA |
| ss_cold | 54.9 uA | 52.0 uA | 45.2 uA | 2.88 uA | 2.73 uA | 2.39 uA |
| ss_hot | 54.4 uA | 51.4 uA | 44.8 uA | 2.92 uA | 2.79 uA | 2.46 uA |
| ff_hot | 52.1 uA | 49.8 uA | 43.2 uA | 2.76 uA | 2.66 uA | 2.40 uA |

![Supply current across the input range](supply.png)

The peak is narrow. Within 0.05 mV above the trip point the current has fallen to the OUT-high level, and it drifts down slowly beyond that.

The output clamp closes a loop through the folding stage's 1:1 load mirror while it conducts. Its loop gain stays below unity at every frequency (at most 0.99), so it cannot ring, and its gain margin at the -180 degree crossover is 11.9 to 13.6 dB in fast mode and 13.7 to 14.2 dB in low power over the corners (stability bench).

## Offset trim

A positive code raises the trip point by one step a count, about 1.5 mV at tt in fast mode and 1.7 mV in low power; a negative code lowers it. The DAC's current follows the mode's bias, so the step changes little between the modes.

![Trip point against trim code](trim.png)

The search of `trim_search` finds the code with the inputs shorted. It sets the code to +0 with CENTER high, decides the sign, then keeps or drops each magnitude bit from the top while the trip point stays on the sign's side of zero. With CENTER's half step during the search, the final trip point lies within half a step of zero.

| Port | Direction | Description |
|---|---|---|
| clk | in | 1 MHz in fast mode, 50 kHz in low-power mode |
| rst_n | in | asynchronous reset, low active; clears the code and every output at once and is released on the clock |
| cal_start | in | a rising edge starts a search when idle; taken through a two-flop synchroniser |
| comp | in | OUT, taken through a two-flop synchroniser |
| trim_load, trim_in[4:0] | in | a rising edge of trim_load writes trim_in and aborts a search; trim_load is taken through a two-flop synchroniser |
| trim[4:0] | out | the code at the DAC, also its readback |
| center | out | high while a search runs |
| cal_busy, cal_done | out | search running; search finished, until the next start or load |

cal_start, trim_load and rst_n may come from any clock. Times are given in periods of clk (1 us in fast mode, 20 us in low power).

| Timing | Periods | Fast mode | Low power |
|---|---|---|---|
| cal_start or trim_load high, and low before its next rising edge | at least 2 | 2 us | 40 us |
| trim_in stable from the rise of trim_load | 3 | 3 us | 60 us |
| trim_load rise to the new code on trim | 2 to 3 | 2 to 3 us | 40 to 60 us |
| cal_start rise to the first trial (cal_busy and center high) | 2 to 3 | 2 to 3 us | 40 to 60 us |
| cal_start rise to cal_done | 14 to 15 | 14 to 15 us | 280 to 300 us |
| rst_n rise to the first sample of cal_start and trim_load | 2 to 3 | 2 to 3 us | 40 to 60 us |

A search makes its five decisions in 10 cycles and raises cal_done 2 cycles later. A rising edge of cal_start is ignored while a search runs, except in the search's last two periods. Such an edge reaches the logic after cal_done and starts a second search one period later, so cal_done is then high for one period only. Keep cal_start low until cal_done has been seen. When trim_load and cal_start rise in the same period, the load wins and the start is used up. A cal_start or trim_load that is already high when reset is released counts as a rising edge, and its search or load follows 4 to 5 periods after rst_n rises.

Each mode has its own code, because the offset moves between the modes (up to 0.75 mV over the 30 samples at tt). A production tester should run the search in both modes and store both codes, and the application must load the matching code with trim_load after every change of FAST. Start a search no earlier than 60 us after power-up or a change of FAST, so that the bias lines have settled; the function bench decides correctly 58 us after a change into low power.

`trim_search` goes through the stock OpenROAD flow on sky130hd at its fastest clock, 1 MHz, with the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5% derate (`flow` in `signoff/comparator.toml`, `make flow`). In the CI run it routed with no violation. Setup slack was 798.2 ns at the slow corner and 799.3 ns at the fast one, and hold slack 0.26 ns and 0.10 ns, the flow having repaired hold to its 0.1 ns margin. Every input but clk is asynchronous and reaches a synchroniser, so the constraints bound those inputs to one period and give them no hold check.

A self-checking testbench runs the logic around the real-number model (`logic` in `signoff/comparator.toml`): 148 cases of searches across the trim range and on both sides of every step boundary at both clock rates, loads, aborts, held and asynchronous requests, and a comparator that answers close to a period late. A reset test in Icarus checks that no output is unknown after reset and during the first clocks. Both found nothing in the CI run.

## Decision

![Delay against overdrive](delay.png)

The delay falls with overdrive as the preamplifier's output current grows, from 520 ns at 0.4 mV to 46 ns at 20 mV and 30 ns at 100 mV in fast mode, and from 7.6 us to 766 ns and 575 ns in low power (worse edge, from 100 mV on the other side).

The preamplifier output is clamped about 0.4 V above and below its trip point, so an overdrive of 100 mV does not leave it far from where the next decision starts.

OUT's pull-up is a starved source of one bias unit (1 uA in fast mode, 50 nA in low power), so that the buffer draws little with the input at the trip point. Its rising edge therefore takes about 50 ns from 10% to 90% in fast mode with its one-cell load, 20 times longer in low power, and the falling edge is sharp. OUT should drive one standard-cell input, as in the benches, and logic that samples it (the search's synchroniser) tolerates the slow edge.

## Real-number model

`model/comparator.sv` (module `comparator_model`) stands in for the comparator in chip simulation. It has the same pins, with INP and INN as real numbers in volts, and reads like its equations. The trip point is

    trip = offset + step * code - (CENTER ? sign * step / 2 : 0)

where code is the signed trim code and sign its sign. The preamplifier output is a charge q that integrates gm times the overdrive and is held within +-Q by the output clamp, and OUT follows the sign of q after t0. A step from beyond the clamp therefore takes

    delay = t0 + Q / (gm * overdrive)

Each mode has its own five parameters, which `+comparator_params=FILE` reads as `name value` lines (for example `fast.q_fc 76.0`) or which can be set as module parameters. The model bench (`model` in `signoff/comparator.toml`) takes them from block runs at each corner, with the core extracted. The back end (second stage and output buffer, with its own bias and load) gives its threshold and t0. The core, loaded by the back end, gives the trip points at codes 0 and +-15 and gm from a servo operating point with OUTA held at that threshold. Q is gm at 20 mV times the time the core takes to bring OUTA from its clamp to the threshold after a step from 100 mV on one side to 20 mV on the other. Each edge has its own Q and t0, and the model carries the slower edge. The parameters from the CI run, at cm 0.3 V:

| Corner | Mode | offset (mV) | step (mV) | t0 (ns) | Q (fC) | gm (uS) |
|---|---|---|---|---|---|---|
| tt | fast | -0.004 | 1.531 | 15.2 | 76.0 | 111.1 |
| tt | low power | 0.083 | 1.731 | 509 | 35.7 | 7.49 |
| ss_cold | fast | -0.319 | 1.349 | 8.1 | 87.7 | 123.6 |
| ss_cold | low power | -0.046 | 1.486 | 247 | 65.2 | 8.32 |
| ss_hot | fast | -0.075 | 1.579 | 12.9 | 72.4 | 106.3 |
| ss_hot | low power | 0.079 | 1.847 | 439 | 39.7 | 6.80 |
| ff_hot | fast | 0.166 | 1.662 | 36.0 | 48.3 | 103.7 |
| ff_hot | low power | 0.185 | 2.022 | 721 | 34.4 | 6.62 |

The model's fast-mode delay at 20 mV, run in Icarus with the delay bench's two steps, against the transistors' in the same run (`model.delay_error_pct`, at most 20%):

| Corner | Model | Transistors | Error |
|---|---|---|---|
| tt | 49.3 ns | 45.9 ns | 7.3% |
| ss_cold | 43.5 ns | 44.2 ns | 1.5% |
| ss_hot | 46.9 ns | 53.5 ns | 12.4% |
| ff_hot | 59.2 ns | 61.5 ns | 3.7% |

In low power the law gives 748 ns at tt, 640 ns at ss_cold, 731 ns at ss_hot and 980 ns at ff_hot, against 771, 572, 714 and 959 ns from the delay bench at cm 0 and 0.6 (a comparison of this datasheet, not a sign-off row). The offset is the nominal one. Mismatch moves it by about 1.7 mV (1 sigma), so a chip-level run should draw its own offset. The law takes its Q at 20 mV and does not hold near the trip point. At 0.4 mV the transistors decide in 512 ns and the law gives 1.7 us (tt, fast mode), so the model is pessimistic there.

## Area

The core (preamplifier and trim DAC) is 419 um by 81 um, 34,079 um2 (`core.area_um2` of `signoff run signoff/core.toml`). Its width is set by the DAC's unit row, 31 units of 1.2/12 um with a tied-off unit and two dummies at a 12.29 um pitch. The input pair's common-centroid cross, the folding stage and the DAC's cascodes, switches and inverters sit under the left 240 um of that row.

![Core layout](core_layout.png)

The picture comes from `make plots`, which draws it with KLayout's Python module from the GDS that `make layout` writes.
