# guided-trip comparator datasheet

guided-trip compares INP with INN and drives OUT high when INP is above INN. A PMOS-input folded-cascode preamplifier feeds a common-source second stage and a current-starved buffer with a Schmitt trigger, so the inputs work from 0 V up to 0.6 V of common mode. FAST selects a fast mode or a low-power mode, in which every current is 20 times smaller. The offset is cancelled by a 5-bit trim DAC whose code a search logic finds with the inputs shorted.

The figures here are simulated with every block (bias, core, second stage and output buffer) extracted from its layout and the wires between the blocks estimated. Unless a line says otherwise they come from the CI run named in the README, the typical values from its runs at tt (1.8 V, 27 C) and the worst values from all four corners. The plots come from `make plots` on this version, at tt with the common mode at 0.3 V.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | common mode 0 to 0.6 V |
| IBIAS | analog in | 1 uA into the pin from a reference, returned to VSS inside; the pin sits near 0.9 V |
| FAST | digital in | 1 fast mode, 0 low-power mode; the bias lines follow a change in about 20 us |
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
| Delay at 20 mV overdrive | fast mode, from 100 mV on the other side | 53 ns | 57.6 ns (ss_hot) | 80 ns |
| Delay at 20 mV overdrive | low-power mode | 692 ns | 734 ns (ff_hot) | 3 us |
| Delay at 0.4 mV overdrive | fast mode | 581 ns | 631 ns (ss_cold) | |
| Delay at 0.4 mV overdrive | low-power mode | 7.4 us | 9.2 us (ss_cold) | |
| Supply current | fast mode, worst of OUT low, OUT high and the input at the trip point | 53.3 uA | | 60 uA |
| Supply current | low-power mode, same states | 2.82 uA | | 3 uA |
| Offset, 1 sigma | fast mode, cm 0.3 V, before trim, 30 samples | 1.17 mV (1.43 mV on 100 samples) | | 4 mV |
| Trim range on each side | 30 samples a corner, both modes | 22.0 mV (least at tt) | 19.9 mV (ss_cold, fast) | 18 mV |
| Trim step (range / 15) | | 1.5 mV | 2.2 mV (ff_hot, low power) | |
| Residual offset after the search | 30 samples, cm 0.3 V, both modes | 0.88 mV (worst of 60 at tt) | 0.99 mV (ss_hot) | 2 mV |
| Least saturation margin of a rule-bound device | at the trip point, cm 0 and 0.6 V, both modes, trim codes -15, 0 and +15 | 89 mV | 59 mV (ss_cold) | 50 mV |
| Clamp loop, peak of 1/abs(1+T) | upper clamp conducting, both modes, 20, 100 and 300 mV of overdrive | 1.288 | 1.291 (ff_hot, fast, 300 mV) | 1.3 |
| Offset drift, -40 to 85 C | code found by the search at 27 C in fast mode, tt, cm 0.3 V, 30 samples | | 0.46 mV (largest of 30) | 1.5 mV (stretch) |

Each corner in the CI run (delays are the worse edge and the worse of cm 0 and 0.6 V; residual and trim range over the 30 samples and both modes):

| Corner | 20 mV delay, fast | 20 mV delay, low power | 0.4 mV, fast | 0.4 mV, low power | Least trim range | Worst residual | Least saturation margin |
|---|---|---|---|---|---|---|---|
| tt | 53.2 ns | 692 ns | 581 ns | 7.4 us | 22.0 mV | 0.88 mV | 89 mV |
| ss_cold | 55.2 ns | 708 ns | 631 ns | 9.2 us | 19.9 mV | 0.86 mV | 59 mV |
| ss_hot | 57.6 ns | 724 ns | 594 ns | 5.9 us | 23.4 mV | 0.99 mV | 89 mV |
| ff_hot | 55.4 ns | 734 ns | 516 ns | 5.7 us | 23.4 mV | 0.97 mV | 76 mV |

The 0.4 mV figure is printed by the delay bench and has no limit. The search needs it within one clock period (1 us in fast mode, 20 us in low power), and it takes at most 0.63 of a period in fast mode and 0.46 in low power.

The supply current is highest with the input held at the trip point, where the buffer's first inverter and Schmitt trigger conduct their starving current. It was taken at every corner by the supply bench (`signoff sim signoff/comparator.toml supply --corner C`, this version), although only tt has a limit:

| Corner | Fast mode, trip point | OUT low | OUT high | Low power, trip point | OUT low | OUT high |
|---|---|---|---|---|---|---|
| tt | 53.3 uA | 50.4 uA | 43.2 uA | 2.82 uA | 2.67 uA | 2.36 uA |
| ss_cold | 54.7 uA | 51.9 uA | 44.5 uA | 2.86 uA | 2.72 uA | 2.39 uA |
| ss_hot | 54.2 uA | 51.3 uA | 44.3 uA | 2.91 uA | 2.76 uA | 2.46 uA |
| ff_hot | 52.2 uA | 49.4 uA | 42.8 uA | 2.77 uA | 2.62 uA | 2.40 uA |

![Supply current across the input range](supply.png)

The peak is narrow. Within 0.05 mV above the trip point the current has fallen to the OUT-high level, and it drifts down slowly beyond that.

The current goes to the branches below at the trip point (operating points of the rules bench at code 0 and cm 0 in the CI run, in uA). The folding sinks and cascodes carry current that the tail and the load mirror bring, so they are not counted again in the total. Each sink is 8 fingers of 3 um, and a 3 um finger carries 2.17 times a 1.5 um NBIAS unit, because the kit models the narrow-width effect.

| Branch | Fast, tt | Fast, ss_cold | Low power, tt | Low power, ss_cold |
|---|---|---|---|---|
| preamplifier tail | 12.0 | 12.0 | 0.60 | 0.60 |
| load mirror, both folding branches | 22.6 | 24.1 | 1.15 | 1.19 |
| trim DAC units, into the dump node at code 0 | 2.66 | 2.66 | 0.20 | 0.20 |
| second stage | 6.0 | 6.0 | 0.30 | 0.30 |
| output buffer, first inverter and Schmitt trigger | 3.0 | 3.0 | 0.15 | 0.15 |
| bias: PMOS reference | 2.0 | 2.0 | 0.10 | 0.10 |
| bias: PCAS and NCAS generators | 2.0 | 2.0 | 0.10 | 0.10 |
| bias: DAC reference | 3.0 | 3.0 | 0.22 | 0.22 |
| total | 53.3 | 54.7 | 2.82 | 2.86 |
| each folding sink (not in the total) | 17.3 | 18.0 | 0.87 | 0.90 |
| each folding cascode (not in the total) | 11.3 | 12.0 | 0.57 | 0.60 |

The output clamp closes a loop through the folding stage's 1:1 load mirror while it conducts. Its loop gain is 0.97 to 0.99 at low frequency, below unity on the nominal netlists but above it on some mismatch samples, so the loop is judged by the peak of 1/abs(1+T), which stays defined either way. A gate capacitor on the mirror's gate makes the mirror pole dominant. The stability bench takes the loop at 20, 100 and 300 mV of overdrive, which set how hard the clamp conducts, and judges the highest peak. The peak is 1.263 to 1.291 over the corners and modes (1.288 fast and 1.284 in low power at tt), highest at 300 mV in fast mode and at 100 or 300 mV in low power, with gain margins of 15.8 to 16.9 dB. At ff_hot, the worst corner, 12 mismatch samples give 1.287 to 1.294 in fast mode and 1.283 to 1.296 in low power, where one sample crosses unity (`signoff sim signoff/comparator.toml stability --corner ff_hot --samples 12 --at fast=1`, and `fast=0`, on this version). A peak of 1.3 keeps a phase margin of at least 45 degrees at any crossing.

## Mode changes

A change of FAST switches 19 of the bias block's 20 reference units in or out, which moves every bias current by 20 (the DAC's by about 14). The reference node moves within nanoseconds, but the lines that the preamplifier's branches follow do not all move at that speed: the PMOS lines need the PMOS reference's own time, and PDAC, which carries about 12 pF of DAC gates, several microseconds. If the lines arrive in the wrong order, a folding branch empties or overfills for a while and OUT swings across. The bias block therefore passes the reference to every mirror output, its own generators of PBIAS, PCAS and PDAC included, through one low-pass filter (RFILT, 1 MOhm, into the NBIAS line's 4 pF, of which MCAPN gives 2 pF). Every line then follows that one line, with a time constant of about 4 us, and the currents scale together. The filter carries no DC current, so it changes no operating point. The switched reference units keep their cascode gates on IBIAS in both modes, so that a change shares no charge with the line that biases the generators' cascodes.

With the input held 20 mV on either side of the trip point, OUT stays within a millivolt of its rail through a change into low power and back at every corner, at trim code 0 (function bench in the CI run). After a change the bias currents settle in about 20 us, as after power-up, so a search should start no earlier than 60 us after a change of FAST, as the offset trim section says. At trim codes of +12 and above, at ff_hot with the inputs near 0 V, OUT can still fall for about 0.2 us after a change into low power while the input sits 20 mV above the trip point, and at such codes OUT should not be used for 40 us after the change. Codes that large correspond to offsets of more than 6 sigma.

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
| hyst_in[1:0] | in | hysteresis setting |
| trim[4:0] | out | the code at the DAC, also its readback |
| center | out | high while a search runs |
| cal_busy, cal_done | out | search running; search finished, until the next start or load |
| hyst[1:0] | out | hyst_in, held at 00 while cal_busy is high |

cal_start, trim_load, hyst_in and rst_n may come from any clock. hyst drives the comparator's HYST pins. It follows hyst_in through one gate while the logic is idle and is 00 from the edge that raises cal_busy to the edge that raises cal_done, so a search always runs with the hysteresis off and the code it finds centres the hysteresis window. A change of hyst_in during a search takes effect at cal_done. Times are given in periods of clk (1 us in fast mode, 20 us in low power).

| Timing | Periods | Fast mode | Low power |
|---|---|---|---|
| cal_start or trim_load high, and low before its next rising edge | at least 2 | 2 us | 40 us |
| trim_in stable from the rise of trim_load | 3 | 3 us | 60 us |
| trim_load rise to the new code on trim | 2 to 3 | 2 to 3 us | 40 to 60 us |
| cal_start rise to the first trial (cal_busy and center high) | 2 to 3 | 2 to 3 us | 40 to 60 us |
| cal_start rise to cal_done | 14 to 15 | 14 to 15 us | 280 to 300 us |
| rst_n rise to the first sample of cal_start and trim_load | 2 to 3 | 2 to 3 us | 40 to 60 us |

A search makes its five decisions in 10 cycles and raises cal_done 2 cycles later. A rising edge of cal_start is ignored while a search runs, except in the search's last two periods. Such an edge reaches the logic after cal_done and starts a second search one period later, so cal_done is then high for one period only. Keep cal_start low until cal_done has been seen. When trim_load and cal_start rise in the same period, the load wins and the start is used up. A cal_start or trim_load that is already high when reset is released counts as a rising edge, and its search or load follows 4 to 5 periods after rst_n rises.

Each mode has its own code, because the offset moves between the modes (up to 0.70 mV over the 30 samples at tt, trim bench in the CI run). A production tester should run the search in both modes and store both codes, and the application must load the matching code with trim_load after every change of FAST. Start a search no earlier than 60 us after power-up or a change of FAST, so that the bias lines have settled; the function bench decides correctly on inputs that change 26 us after a change into low power and 6 us after a change back to fast mode, at every corner.

`trim_search` goes through the stock OpenROAD flow on sky130hd at its fastest clock, 1 MHz, with the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5% derate (`flow` in `signoff/comparator.toml`, `make flow`). In the CI run it routed with no violation. Setup slack was 798.2 ns at the slow corner and 799.3 ns at the fast one, and hold slack 0.26 ns and 0.10 ns, the flow having repaired hold to its 0.1 ns margin. Every input but clk is asynchronous and reaches a synchroniser, so the constraints bound those inputs to one period and give them no hold check.

A self-checking testbench runs the logic around the real-number model (`logic` in `signoff/comparator.toml`): 148 cases of searches across the trim range and on both sides of every step boundary at both clock rates, loads, aborts, held and asynchronous requests, and a comparator that answers close to a period late. A reset test in Icarus checks that no output is unknown after reset and during the first clocks. Both found nothing in the CI run.

## Decision

![Delay against overdrive](delay.png)

The delay falls with overdrive as the preamplifier's output current grows, from 562 ns at 0.4 mV to 53 ns at 20 mV and 40 ns at 100 mV in fast mode, and from 7.4 us to 691 ns and 571 ns in low power (worse edge, from 100 mV on the other side).

The preamplifier output is clamped about 0.4 V above and below its trip point, so an overdrive of 100 mV does not leave it far from where the next decision starts.

The buffer's first inverter and its Schmitt trigger are starved from the bias, so that the buffer draws little with the input at the trip point, and four unstarved inverters after the Schmitt trigger drive OUT. Both edges of OUT take at most 0.48 ns from 10% to 90% into one standard-cell input and 20 fF of wire, in both modes and at every corner (0.25 ns fast and 0.32 ns in low power at tt, transition bench on this version). The Schmitt trigger switches with MID, the first inverter's output, at 0.18 to 0.34 V on the way down and 0.34 to 0.58 V on the way up, below mid-supply at every corner, so its output rests at VSS while the input sits at the trip point.

## Real-number model

`model/comparator.sv` (module `comparator_model`) stands in for the comparator in chip simulation. It has the same pins, with INP and INN as real numbers in volts, and reads like its equations. The trip point is

    trip = offset + step * code - (CENTER ? sign * step / 2 : 0)

where code is the signed trim code and sign its sign. The preamplifier output is a charge q that integrates gm times the overdrive and is held within +-Q by the output clamp, and OUT follows the sign of q after t0. A step from beyond the clamp therefore takes

    delay = t0 + Q / (gm * overdrive)

Each mode has its own five parameters, which `+comparator_params=FILE` reads as `name value` lines (for example `fast.q_fc 76.0`) or which can be set as module parameters. The model bench (`model` in `signoff/comparator.toml`) takes them from block runs at each corner, with every block extracted. The back end (second stage and output buffer, with its own bias and load) gives its threshold and t0. The core, loaded by the back end, gives the trip points at codes 0 and +-15 and gm from a servo operating point with OUTA held at that threshold. Q is gm at 20 mV times the time the core takes to bring OUTA from its clamp to the threshold after a step from 100 mV on one side to 20 mV on the other. Each edge has its own Q and t0, and the model carries the slower edge. The parameters from the CI run, at cm 0.3 V:

| Corner | Mode | offset (mV) | step (mV) | t0 (ns) | Q (fC) | gm (uS) |
|---|---|---|---|---|---|---|
| tt | fast | -0.003 | 1.533 | 30.3 | 49.8 | 110.9 |
| tt | low power | 0.084 | 1.731 | 440 | 37.3 | 7.48 |
| ss_cold | fast | -0.305 | 1.395 | 34.8 | 48.7 | 122.0 |
| ss_cold | low power | -0.049 | 1.579 | 497 | 36.6 | 8.13 |
| ss_hot | fast | -0.080 | 1.620 | 29.4 | 57.0 | 105.1 |
| ss_hot | low power | 0.084 | 1.930 | 416 | 40.5 | 6.68 |
| ff_hot | fast | 0.172 | 1.622 | 29.1 | 50.3 | 104.5 |
| ff_hot | low power | 0.197 | 1.935 | 454 | 36.7 | 6.73 |

The model's fast-mode delay at 20 mV, run in Icarus with the delay bench's two steps, against the transistors' in the same run (`model.delay_error_pct`, at most 20%):

| Corner | Model | Transistors | Error |
|---|---|---|---|
| tt | 52.5 ns | 53.0 ns | 0.8% |
| ss_cold | 54.4 ns | 55.1 ns | 1.2% |
| ss_hot | 56.4 ns | 57.2 ns | 1.3% |
| ff_hot | 53.0 ns | 55.1 ns | 3.8% |

In low power the law gives 689 ns at tt, 722 ns at ss_cold, 718 ns at ss_hot and 726 ns at ff_hot, against 692, 708, 724 and 734 ns from the delay bench at cm 0 and 0.6 (a comparison of this datasheet, not a sign-off row). The offset is the nominal one. Mismatch moves it by about 1.4 mV (1 sigma, 100 samples at tt), so a chip-level run should draw its own offset. The law takes its Q at 20 mV and does not hold near the trip point. At 0.4 mV the transistors decide in 562 ns and the law gives 1.15 us (tt, fast mode, cm 0.3), so the model is pessimistic there.

## Area

Each block is drawn by its own Magic script from the kit's device generators (`make layout`), and its area is `CELL.area_um2` of `signoff run signoff/CELL.toml` in the CI run.

| Block | Width by height | Area |
|---|---|---|
| bias | 456 um by 23.9 um | 10,929 um2 |
| core (preamplifier and trim DAC) | 423 um by 80.6 um | 34,079 um2 |
| second stage | 16.3 um by 14.3 um | 233 um2 |
| output buffer | 25.9 um by 21.1 um | 545 um2 |

The core's width is set by the DAC's unit row, 31 units of 1.2/12 um with a tied-off unit and two dummies at a 12.29 um pitch. The input pair's common-centroid cross, the folding stage, the mirror's gate capacitor and the DAC's cascodes, switches and inverters sit under the left 240 um of that row.

![Core layout](core_layout.png)

The bias block's width is set by the DAC reference, 35 units of 1.2/12 um in one row with a dummy at each end. Beside it, the 20 NMOS reference units and the NBIAS mirror outputs of the block are interdigitated in one row with a dummy at each end and their cascodes in the same order above them, the two PBIAS units sit in a common-centroid group, and RLVL is a serpentine of four high-po segments with a dummy segment at each end. The NBIAS filter sits under the right end of the DAC row: RFILT, twenty 50 um high-po segments with a dummy at each end, and its gate capacitor MCAPN, twelve fingers of 5/4 um.

![Bias layout](bias_layout.png)

![Second stage layout](second_stage_layout.png)

![Output buffer layout](output_buffer_layout.png)

The pictures come from `make plots`, which draws them with KLayout's Python module from the GDS that `make layout` writes.
