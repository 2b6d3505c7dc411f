# guided-trip comparator datasheet

guided-trip compares INP with INN and drives OUT high when INP is above INN. A PMOS-input folded-cascode preamplifier feeds a common-source second stage and a current-starved buffer with a Schmitt trigger, so the inputs work from 0 V up to 0.6 V of common mode. FAST selects a fast mode or a low-power mode, in which every current is 20 times smaller. The offset is cancelled by a 5-bit trim DAC whose code a search logic finds with the inputs shorted.

The figures here are simulated with every block (bias, core, second stage and output buffer) extracted from its layout and the wires between the blocks estimated. Unless a line says otherwise they come from the CI run named in the README, the typical values from its runs at tt (1.8 V, 27 C) and the worst values from all four corners. The plots come from `make plots` on this version, at tt with the common mode at 0.3 V.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | common mode 0 to 0.6 V |
| IBIAS | analog in | 1 uA into the pin from a reference, returned to VSS inside; the pin sits near 0.9 V in fast mode and 0.7 V in low power |
| FAST | digital in | 1 fast mode, 0 low-power mode; the bias lines follow a change in about 20 us |
| TRIM[4:0] | digital in | trim code in sign-magnitude: TRIM[4] is the sign (1 negative), TRIM[3:0] the magnitude |
| CENTER | digital in | adds half a step against the sign; driven by the search, low otherwise |
| HYST[1:0] | digital in | hysteresis: 00 none, 01 10 mV, 10 20 mV, 11 40 mV (rising minus falling trip point); driven from the search's `hyst` outputs, which hold 00 while it runs |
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
| Delay at 20 mV overdrive | fast mode, from 100 mV on the other side | 55 ns | 58.7 ns (ff_hot) | 80 ns |
| Delay at 20 mV overdrive | low-power mode | 698 ns | 741 ns (ff_hot) | 3 us |
| Delay at 0.4 mV overdrive | fast mode | 519 ns | 618 ns (ss_cold) | |
| Delay at 0.4 mV overdrive | low-power mode | 7.4 us | 9.1 us (ss_cold) | |
| Supply current | fast mode, worst of OUT low, OUT high and the input at the trip point, HYST 00 | 50.9 uA | | 60 uA |
| Supply current | low-power mode, same states | 2.68 uA | | 3 uA |
| Offset, 1 sigma | fast mode, cm 0.3 V, before trim, 30 samples | 1.73 mV | | 4 mV |
| Trim range on each side | 30 samples a corner, both modes | 21.0 mV (least at tt) | 18.5 mV (ss_cold, fast) | 18 mV |
| Trim step (range / 15) | | 1.5 mV | 2.2 mV (ff_hot, low power) | |
| Residual offset after the search | 30 samples, cm 0.3 V, both modes | 1.00 mV (worst of 60 at tt) | 1.00 mV (tt) | 2 mV |
| Least saturation margin of a rule-bound device | at the trip point, cm 0 and 0.6 V, both modes, trim codes -15, 0 and +15 | 89 mV | 59 mV (ss_cold) | 50 mV |
| Clamp loop, peak of 1/abs(1+T) | upper clamp conducting, both modes, 20, 100 and 300 mV of overdrive | 1.276 | 1.281 (ff_hot, low power) | 1.3 |
| Offset drift, -40 to 85 C | code found by the search at 27 C in fast mode, tt, cm 0.3 V, 30 samples | | 0.61 mV (largest of 30) | 1.5 mV (stretch) |

Each corner in the CI run (delays are the worse edge and the worse of cm 0 and 0.6 V; residual and trim range over the 30 samples and both modes):

| Corner | 20 mV delay, fast | 20 mV delay, low power | 0.4 mV, fast | 0.4 mV, low power | Least trim range | Worst residual | Least saturation margin |
|---|---|---|---|---|---|---|---|
| tt | 55.2 ns | 698 ns | 519 ns | 7.4 us | 21.0 mV | 1.00 mV | 89 mV |
| ss_cold | 56.4 ns | 720 ns | 618 ns | 9.1 us | 18.5 mV | 0.87 mV | 59 mV |
| ss_hot | 58.6 ns | 732 ns | 600 ns | 5.9 us | 22.2 mV | 0.92 mV | 95 mV |
| ff_hot | 58.7 ns | 741 ns | 521 ns | 5.7 us | 22.8 mV | 0.95 mV | 76 mV |

The 0.4 mV figure is printed by the delay bench and has no limit. The search needs it within one clock period (1 us in fast mode, 20 us in low power), and it takes at most 0.62 of a period in fast mode and 0.46 in low power.

The supply current is highest with the input held at the trip point, where the buffer's first inverter and Schmitt trigger conduct their starving current. It was taken at every corner by the supply bench (`signoff sim signoff/comparator.toml supply --corner C`) on the version before the hysteresis, although only tt has a limit. At HYST 00 the hysteresis adds its feed unit, one DAC unit (about 0.09 uA in fast mode and 6 nA in low power), which gives the 50.9 and 2.681 uA of the CI run at tt:

| Corner | Fast mode, trip point | OUT low | OUT high | Low power, trip point | OUT low | OUT high |
|---|---|---|---|---|---|---|
| tt | 50.8 uA | 48.0 uA | 40.7 uA | 2.66 uA | 2.52 uA | 2.20 uA |
| ss_cold | 52.1 uA | 49.3 uA | 42.0 uA | 2.70 uA | 2.56 uA | 2.23 uA |
| ss_hot | 51.7 uA | 48.8 uA | 41.9 uA | 2.75 uA | 2.60 uA | 2.30 uA |
| ff_hot | 49.8 uA | 47.0 uA | 40.4 uA | 2.61 uA | 2.47 uA | 2.25 uA |

![Supply current across the input range](supply.png)

The peak is narrow. Within 0.05 mV above the trip point the current has fallen to the OUT-high level, and it drifts down slowly beyond that.

The current goes to the branches below at the trip point (operating points of the rules bench at code 0 and cm 0, in uA). The rows of the bias block and the DAC units come from `signoff sim signoff/comparator.toml rules --corner C --samples 0` and the others from the CI run, both on the version before the hysteresis, and the totals are the supply bench's figures above. The folding sinks and cascodes carry current that the tail and the load mirror bring, so they are not counted again in the total. Each sink is 8 fingers of 3 um, and a 3 um finger carries 2.17 times a 1.5 um NBIAS unit, because the kit models the narrow-width effect.

| Branch | Fast, tt | Fast, ss_cold | Low power, tt | Low power, ss_cold |
|---|---|---|---|---|
| preamplifier tail | 12.0 | 12.0 | 0.60 | 0.60 |
| load mirror, both folding branches | 22.6 | 24.1 | 1.15 | 1.19 |
| trim DAC units, into the dump node at code 0 | 2.66 | 2.61 | 0.20 | 0.20 |
| second stage | 6.0 | 6.0 | 0.30 | 0.30 |
| output buffer, first inverter and Schmitt trigger | 3.0 | 3.0 | 0.15 | 0.15 |
| bias: PMOS reference | 1.0 | 1.0 | 0.05 | 0.05 |
| bias: PCAS and NCAS generators | 2.0 | 2.0 | 0.10 | 0.10 |
| bias: DAC reference | 1.55 | 1.52 | 0.115 | 0.114 |
| total | 50.8 | 52.1 | 2.66 | 2.70 |
| each folding sink (not in the total) | 17.3 | 18.0 | 0.87 | 0.90 |
| each folding cascode (not in the total) | 11.3 | 12.0 | 0.57 | 0.60 |

The output clamp closes a loop through the folding stage's 1:1 load mirror while it conducts. Its loop gain is 0.97 to 0.99 at low frequency, below unity on the nominal netlists but above it on some mismatch samples, so the loop is judged by the peak of 1/abs(1+T), which stays defined either way. A gate capacitor on the mirror's gate makes the mirror pole dominant. The stability bench takes the loop at 20, 100 and 300 mV of overdrive, which set how hard the clamp conducts, and judges the highest peak. The peak is 1.252 to 1.281 over the corners and modes (1.275 fast and 1.276 in low power at tt, CI run), highest at 100 or 300 mV in fast mode and at 100 mV in low power, with gain margins of 16.2 to 17.2 dB. At ff_hot, the worst corner, 12 mismatch samples give 1.287 to 1.294 in fast mode and 1.283 to 1.296 in low power, where one sample crosses unity (`signoff sim signoff/comparator.toml stability --corner ff_hot --samples 12 --at fast=1`, and `fast=0`, on the version before the hysteresis, not rerun since). A peak of 1.3 keeps a phase margin of at least 45 degrees at any crossing.

## Mode changes

A change of FAST switches 19 of the bias block's 20 reference units in or out, which moves every bias current by 20 (the DAC's by about 14). The reference node moves within nanoseconds, but the lines that the preamplifier's branches follow do not all move at that speed: the PMOS lines need the PMOS reference's own time, and PDAC, which carries the gates of the DAC units and of their reference, several microseconds. If the lines arrive in the wrong order, a folding branch empties or overfills for a while and OUT swings across. The bias block therefore passes the reference to every mirror output, its own generators of PBIAS, PCAS and PDAC included, through one low-pass filter (RFILT, 1 MOhm, into the NBIAS line's 4 pF, of which MCAPN gives 2 pF). Every line then follows that one line, with a time constant of about 4 us, and the currents scale together. The filter carries no DC current, so it changes no operating point. The switched reference units keep their cascode gates on IBIAS in both modes, so that a change shares no charge with the line that biases the generators' cascodes.

With the input held 20 mV on either side of the trip point, OUT stays within a millivolt of its rail through a change into low power and back at every corner, at trim code 0 (function bench in the CI run). After a change the bias currents settle in about 20 us, as after power-up, so a search should start no earlier than 60 us after a change of FAST, as the offset trim section says. OUT is not valid for 40 us after a change of FAST. With the inputs near 0 V it can swing to the wrong rail for a fraction of a microsecond after a change, at every corner when the input sits a few millivolts from the trip point, and at ff_hot at trimmed codes of either sign (-1 and +8 among them) even 20 mV from it.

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

Each mode has its own code, because the offset moves between the modes (up to 1.06 mV over the 30 samples at tt, trim bench in the CI run). A production tester should run the search in both modes and store both codes, and the application must load the matching code with trim_load after every change of FAST. Start a search no earlier than 60 us after power-up or a change of FAST, so that the bias lines have settled; the function bench decides correctly on inputs that change 26 us after a change into low power and 6 us after a change back to fast mode, at every corner.

`trim_search` goes through the stock OpenROAD flow on sky130hd at its fastest clock, 1 MHz, with the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5% derate (`flow` in `signoff/comparator.toml`, `make flow`). With the HYST gate (`signoff sim signoff/comparator.toml flow`, this version) it routed with no violation. Setup slack was 798.2 ns at the slow corner and 799.3 ns at the fast one, and hold slack 0.23 ns and 0.09 ns. Every input but clk is asynchronous and reaches a synchroniser, or passes through one gate to hyst (hyst_in), so the constraints bound those inputs to one period and give them no hold check.

A self-checking testbench runs the logic around the real-number model (`logic` in `signoff/comparator.toml`): 160 cases of searches across the trim range and on both sides of every step boundary at both clock rates, loads, aborts, held and asynchronous requests, a comparator that answers close to a period late, and HYST. A search with hyst_in at 11 must find the code that it finds at 00 (the model's HYST is the logic's hyst, so a hysteresis of 24 steps would otherwise move every trial), hyst must follow hyst_in while idle, and a change of hyst_in during a search must reach hyst on the edge that raises cal_done. A reset test in Icarus checks that no output is unknown after reset and during the first clocks. Both found nothing on this version (`signoff sim signoff/comparator.toml logic`).

## Decision

![Delay against overdrive](delay.png)

The delay falls with overdrive as the preamplifier's output current grows, from 512 ns at 0.4 mV to 54 ns at 20 mV and 40 ns at 100 mV in fast mode, and from 7.4 us to 697 ns and 569 ns in low power (worse edge, from 100 mV on the other side, `make plots` on this version).

The preamplifier output is clamped about 0.4 V above and below its trip point, so an overdrive of 100 mV does not leave it far from where the next decision starts.

The buffer's first inverter and its Schmitt trigger are starved from the bias, so that the buffer draws little with the input at the trip point, and four unstarved inverters after the Schmitt trigger drive OUT. Both edges of OUT take at most 0.56 ns from 10% to 90% into one standard-cell input and 20 fF of wire, in both modes and at every corner (0.30 ns fast and 0.37 ns in low power at tt, transition bench in the CI run). The Schmitt trigger switches with MID, the first inverter's output, at 0.18 to 0.34 V on the way down and 0.34 to 0.58 V on the way up, below mid-supply at every corner, so its output rests at VSS while the input sits at the trip point.

## Hysteresis

HYST[1:0] opens a window between the rising and the falling trip point. The window is made by 6, 12 or 24 pull units, each a copy of one trim DAC base unit, which move between the two folding nodes with OUT, so it follows the trim step over the corners and modes. Its centre stays at the trip point with HYST at 00, because the same units serve both sides. The search logic holds HYST at 00 while it runs, so the code it finds centres the window.

| Corner | Fast, 00 | 01 | 10 | 11 | Low power, 00 | 01 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.41 | 9.39 | 18.44 | 36.77 | 0.25 | 10.25 | 20.31 | 41.04 |
| ss_cold | 0.37 | 8.42 | 16.51 | 32.87 | 0.28 | 9.36 | 18.51 | 37.28 |
| ss_hot | 0.39 | 9.76 | 19.22 | 38.35 | 0.23 | 11.22 | 22.28 | 44.98 |
| ff_hot | 0.37 | 10.03 | 19.69 | 39.31 | 0.22 | 11.48 | 22.83 | 46.17 |

The table gives the rising less the falling trip point in mV, each from a ramp of 0.2 mV/us in fast mode (10 uV/us in low power) from its own side (hysteresis bench). With HYST at 00 the figure is the ramp's own lag. The limits of our rows are 1 mV, 7 to 13 mV, 14 to 26 mV and 28 to 52 mV. On 30 mismatch samples at tt the window's midpoint lies within 0.22 mV of the trip point with HYST at 00 in fast mode and within 0.66 mV in low power.

![OUT against a slow triangle](hysteresis.png)

With HYST at 11 the pull units add 2.0 uA in fast mode and 0.15 uA in low power: the supply at tt is 52.93 uA and 2.832 uA. The delay 20 mV beyond the trip point in effect, from 100 mV beyond the other, is 61.0 to 68.6 ns in fast mode and 774 to 790 ns in low power over the corners (cm 0.3). At HYST 00 the units and their feed draw one DAC unit at most, which is dumped to VSS.

## Real-number model

`model/comparator.sv` (module `comparator_model`) stands in for the comparator in chip simulation. It has the same pins, with INP and INN as real numbers in volts. It reads like its equations:

    trip    = offset + step * code - (CENTER ? sign * step / 2 : 0) + (OUT ? -1 : 1) * units(HYST) * step / 2
    current = imax * tanh(gm * (INP - INN - trip) / imax)
    di/dt   = (current - i) / tau
    dq/dt   = i,  with -Q_rise <= q <= Q_fall
    OUT     = q > 0, t0 after q crosses zero

Here code is the signed trim code and sign its sign. The current is the input pair's large-signal current into the preamplifier output, which saturates at imax. It reaches the output through the folding branch, which follows it with the time constant tau, and charges the output, whose clamp holds q (and takes the current) at Q_rise below zero or Q_fall above. A step from beyond the clamp therefore takes t0 + T, where

    Q = current * (T - tau * (1 - exp(-T / tau)))

Each edge has its own t0, Q and tau (rising when the current is positive), and each mode its own parameters, ten in all, which `+comparator_params=FILE` reads as `name value` lines (for example `fast.rise_q_fc 22.9`) or which can be set as module parameters. The model moves its state on in closed form at every change of an input and at every crossing or clamp, so it has no time step of its own. An unknown FAST counts as low power.

HYST pulls N units of half a trim step each from the quiet folding node, with N of 0, 6, 12 and 24 for HYST 00, 01, 10 and 11, so the trip point moves up by N/2 steps while OUT is low and down by N/2 steps while OUT is high, and the hysteresis (rising trip point less falling) is N steps. A slow triangle into the model (`bench/model/model_tb.sv` with `+hysteresis` and the tt parameters below) gives 24.08 steps at HYST 11 and 0.08 at HYST 00 in fast mode, and 24.05 and 0.05 in low power. The 0.08 step is the triangle's own lag, and the model tests hold both settings within 0.2 step of 24 and 0.

The model bench (`model` in `signoff/comparator.toml`) takes the parameters from block runs at each corner, with every block extracted. With the core's output held at the back end's threshold, a servo gives the trip points at codes 0 and +-15, AC from the input gives gm, and the current with the input 300 mV to either side gives imax. With the output let go, the core and back end are stepped from 100 mV beyond the trip point to 1, 20 and 100 mV on the other side, and OUT's delays at the three overdrives set each edge's t0, Q and tau. The law goes through the delays at 1 and 100 mV, and t0 (at least zero) makes it go through 20 mV as well, or as close as it can come. The parameters at cm 0.3 V (model bench, CI run):

| Corner | Mode | offset (mV) | step (mV) | gm (uS) | imax (uA) | rising t0 (ns) | rising Q (fC) | rising tau (ns) | falling t0 (ns) | falling Q (fC) | falling tau (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | fast | -0.003 | 1.533 | 110.9 | 11.8 | 28.73 | 24.03 | 18.32 | 0 | 18.63 | 114.1 |
| tt | low power | 0.085 | 1.730 | 7.485 | 0.5926 | 442.7 | 14.16 | 239.5 | 0 | 17.59 | 1143 |
| ss_cold | fast | -0.305 | 1.370 | 122 | 11.78 | 34.08 | 20.78 | 18.64 | 0 | 31.13 | 57.14 |
| ss_cold | low power | -0.050 | 1.565 | 8.128 | 0.5913 | 506.9 | 14.38 | 162.2 | 0 | 31.43 | 486 |
| ss_hot | fast | -0.080 | 1.603 | 105.1 | 11.8 | 27 | 27.79 | 23.73 | 0 | 3.787 | 605.8 |
| ss_hot | low power | 0.084 | 1.903 | 6.68 | 0.5931 | 404.3 | 15.6 | 319.6 | 0 | 6.55 | 3020 |
| ff_hot | fast | 0.172 | 1.647 | 104.5 | 11.77 | 27.33 | 23.22 | 22.56 | 4.77 | 0.111 | 1.971e+04 |
| ff_hot | low power | 0.197 | 1.951 | 6.734 | 0.5927 | 448.9 | 13.31 | 307.7 | 0 | 1.353 | 1.902e+04 |

At ss_hot and ff_hot the falling edges follow the square root of the current over the whole range, which the law reaches only as tau grows and Q shrinks, so their values there are large and small, and at ff_hot the law is 7% fast at 20 mV in fast mode on that edge.

The model's delay against the transistors', each the worse edge after a step from 100 mV on the other side, from the same runs. At tt and ff_hot these are different edges (the model's rising edge against the transistors' falling one). Edge by edge, the model's falling edge is faster than the transistors' at every corner, by more than these figures. The 20 mV figure in fast mode is the locked row `model_delay` and comes from the delay bench's timeline. The other four are the figures of our rows, at most 20% each (`model.delay_error_1mv_pct`, `model.delay_error_100mv_pct`, `model.lp_delay_error_1mv_pct` and `model.lp_delay_error_20mv_pct`), each step from an operating point. Each cell gives the model, the transistors and the error.

| Corner | Fast, 1 mV | Fast, 20 mV | Fast, 100 mV | Low power, 1 mV | Low power, 20 mV |
|---|---|---|---|---|---|
| tt | 271.5 / 274 ns, 0.9% | 53.19 / 54.78 ns, 2.9% | 39.81 / 40.14 ns, 0.81% | 3.437 / 3.455 us, 0.52% | 695.5 / 697.5 ns, 0.28% |
| ss_cold | 312.2 / 314.8 ns, 0.82% | 55.43 / 55.74 ns, 0.56% | 44.11 / 44.07 ns, 0.081% | 4.354 / 4.368 us, 0.31% | 714.8 / 715.2 ns, 0.061% |
| ss_hot | 315 / 314.8 ns, 0.069% | 57.53 / 58.25 ns, 1.2% | 40.74 / 41.18 ns, 1.1% | 3.06 / 3.067 us, 0.24% | 725.8 / 728 ns, 0.3% |
| ff_hot | 272.1 / 273.7 ns, 0.6% | 54.28 / 58.38 ns, 7% | 39.53 / 39.94 ns, 1% | 2.833 / 2.842 us, 0.31% | 736.2 / 738 ns, 0.24% |

The model's hysteresis at HYST 11 (24 trim steps of its own) lies within 1.12 to 1.33% of the transistors' window in fast mode and 1.65 to 1.90% in low power over the corners, where the transistors' trip points come from operating points with OUT held in each state (`model.hysteresis_error_pct` and `model.lp_hysteresis_error_pct`, CI run). Between and below the three overdrives the law was checked at tt on the version before the hysteresis was drawn into the core (not rerun since), where it is 7.6% fast at 5 mV and 5.7% slow at 0.4 mV in fast mode (96.7 against 104.6 ns, 568 against 537 ns), and 2.8% fast and 5.2% slow in low power (1.20 against 1.23 us, 7.74 against 7.36 us), with the transistors stepped from an operating point as in the model bench. The law of t0 + Q/(gm x overdrive) that the model had before gave 479 ns against 278 ns at 1 mV (+73%) and 34.8 ns against 40.0 ns at 100 mV (-13%) at tt in fast mode, and was 14 to 113% slow at 1 mV over the corners and modes. The offset is the nominal one. Mismatch moves it by about 1.4 mV (1 sigma, 100 samples at tt), so a chip-level run should draw its own offset.

## Area

Each block is drawn by its own Magic script from the kit's device generators (`make layout`), and its area is `CELL.area_um2` of `signoff run signoff/CELL.toml` in the CI run.

| Block | Width by height | Area |
|---|---|---|
| bias | 398 um by 24.4 um | 9,698 um2 (`signoff run signoff/bias.toml`, this version) |
| core (preamplifier, trim DAC and hysteresis) | 423 um by 86.4 um | 36,522 um2 (`signoff run signoff/core.toml`, this version) |
| second stage | 16.3 um by 14.3 um | 233 um2 |
| output buffer | 25.9 um by 21.1 um | 545 um2 |

The core's width is set by the DAC's unit row, 31 units of 1.2/12 um with a tied-off unit and two dummies at a 12.29 um pitch. The input pair's common-centroid cross, the folding stage, the mirror's gate capacitor and the DAC's cascodes, switches and inverters sit under the left 240 um of that row. The hysteresis pull units and their mirror reference, 26 fingers of 0.42/12 um with a dummy at each end, have a row of their own at the bottom in a common-centroid order about the reference, and the leaf's switches, logic and reference sit beside the folding stage.

![Core layout](core_layout.png)

The bias block's width is set by its middle rows. The DAC reference above them, 18 units of 1.2/12 um in one row with a dummy at each end, spans the left 247 um. Below it, the 20 NMOS reference units and the NBIAS mirror outputs of the block are interdigitated in one row with a dummy at each end and their cascodes in the same order above them, the two PBIAS units (the reference and the NCAS source) sit side by side between two dummies, and RLVL is a serpentine of four high-po segments with a dummy segment at each end. The switch MSWLN beside it shorts the segment next to NBREF (RLVLS) in low power. The NBIAS filter sits at the block's right end: RFILT, twenty 50 um high-po segments with a dummy at each end, and its gate capacitor MCAPN, twelve fingers of 5/4 um.

![Bias layout](bias_layout.png)

![Second stage layout](second_stage_layout.png)

![Output buffer layout](output_buffer_layout.png)

The pictures come from `make plots`, which draws them with KLayout's Python module from the GDS that `make layout` writes.
