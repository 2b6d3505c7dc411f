# Design notes

Each failure we met while sizing the first cut, with its cause and the fix. Figures come from operating points and transients of the hand-written draft at the named corner, unless a note names a sign-off run.

## Mirror ratios off by 15 to 25%

A 16-finger folding sink carried 18.5 uA where 16 uA was drawn, and a 3-finger device carried 15% less than three unit devices. ngspice bins the kit's models by total width unless it runs in its HSPICE mode, so fingered devices landed in the wrong bin. We run every simulation with `set ngbehavior=hsa`, as the kit's own spinit does, and fingered devices now scale exactly.

## No operating point on the slow corner

Every ss run failed to converge with NaN on all nodes, while tt and ff were fine. Two geometries fall outside the kit's model bins on ss (an nfet_01v8 of 0.42/20 um and a pfet_01v8 of 1 um width with L of 6 um or more), and with model checks switched off they silently give NaN. The NCAS stack's long device is now two 0.42/15 um devices in series, the DAC unit is 1.2/12 um, and every geometry was checked on tt, ss and ff with model checks on.

## Diode-side cascodes crushed on ff_hot

With low-Vt PMOS mirrors, the diode-side cascodes of the PMOS reference, the load mirror and the DAC reference sat at Vds of 22 to 45 mV in low power on ff_hot, because a low-Vt diode there is only 0.25 V. The mirror devices are regular-Vt PMOS now (2.5/2 um a unit), whose diode leaves the cascode 0.6 V or more; the cascodes stay low-Vt.

## Folding nodes too low in low power

The cascode-bias stacks (a copy of the cascode over a triode device) set the folding node at 0.25 V in fast mode but only 0.10 V in low power, a margin of 49 mV and a Vds 120 mV away from the reference units. In weak inversion such a stack gives only a few thermal voltages. The triode part now has a second device that a mode switch connects in fast mode only, so the stack is weaker in low power: the folding node sits at 0.15 to 0.20 V there and 0.23 to 0.31 V in fast mode. The PMOS cascode stack got the same switch.

We did not build NCAS from a replica sink gated by NBIAS. Such a sink must run in triode to set its own drain, and the sizing rules would flag it as a mirror device out of saturation.

## Input pair squeezed at low supply on the fast, hot process

Outside the locked corners, at ff, 85 C and 1.62 V in low power with the inputs at 0 V, the input pair had a saturation margin of 25 mV. Its body sits at VDD, so at the low supply the body effect is smaller, the pair's source drops to 0.30 V, and the folding node (then 0.22 V) left it too little. The lower half of the NCAS stack's low-power triode device is now 0.42/4 um instead of 0.42/15 um, which brings the low-power folding node down by about 0.04 V. The pair kept 58 mV there at code 0 (53.5 mV at code +15 once the rules were checked at the extreme codes), and the switched reference units stay within 80 mV of the folding sinks' Vds on ss_cold. `make crossings` runs the rules, function and trim benches at this and eight more crossings.

## Clamp that could not clamp

The first clamp, a diode from OUTA into FOLDP, let OUTA rise to 1.7 V and the rising 20 mV delay reach 86 ns at tt. With the input overdriven, FOLDP's sink is already full, so the clamp could take only the 4 uA the folding cascode would have carried. The upper clamp now goes into FOLDN: its current cuts the mirror's input, so the loop settles with OUTA about 0.4 V above the trip point (25 ns). A follower from NCAS holds OUTA from falling much below the trip point, which took the falling edge from 50 ns to 29 ns at tt.

## Starved inverter out of headroom

On ss_cold the first buffer inverter's regular-Vt PMOS needed so much gate drive that the starving cascode above it fell into triode (margin -124 mV). The inverter is now a wide low-Vt PMOS over a longer low-Vt NMOS, and the starving device has its own cascode so that it keeps the bank's Vds.

## Folding cascode squeezed by a low trip point

With a low-Vt second stage, OUTA rested at 0.31 V on ff_hot in low power and the OUTA-side folding cascode had 44 mV of margin. The second stage is regular-Vt now; OUTA rests at 0.42 to 0.69 V over the corners, and the clamp diode stays off there.

## DAC overdrive on ss_cold

The DAC units had 97 mV of overdrive in fast mode on ss_cold against the 100 mV rule. They are 1.2/12 um now (14 um2 each), which gives 120 mV.

## Dump node follower starved in low power

A follower from NCAS over a four-unit sink first held the DAC's dump node. The DAC scales by 15 between the modes and the bank by 20, so in low power the dump current nearly filled the sink, the follower ran dry, and the sink's Vds sat 175 mV from the reference on ff_hot. The dump node is now a diode-connected low-Vt device, which is in no mirror. It sits 0.1 to 0.3 V above the folding nodes, which the unit cascodes absorb.

## Rule checker took IBIAS for logic

The transmission gates that pass IBIAS to the switched cascode gates made the checker take IBIAS for the output of a logic gate, so the reference cascodes carried no rule. A net met inside a logic stack must drive no gate; IBIAS drives the cascodes, so it ends the search. A test with transmission gates on a bias line covers it.

## Trip point by DC sweep too slow

A three-level DC sweep for the trip point cost 26 s of a 32 s delay run, about 0.16 s a point. A unit-gain servo on INP that holds the first buffer node at mid-supply gives the same trip point (8.6 against 8 uV at tt) in one operating point. The delay, offset, trim, rules and calibration benches use it.

## Trim span short on mismatch samples

At ss_cold in fast mode the 30 fixed-seed samples of the trim bench gave 17.57 to 20.35 mV, and five of the 240 runs over the corners and modes were below 18 mV. The DAC's reference current came from three half-width NBIAS sinks, and a 0.75 um sink carries only 0.42 of a 1.5 um unit (narrow-width effect), so the full scale rested on 9 um2 of badly scaled devices. The reference is now three whole units in fast mode, with a fourth whole unit and a narrow one switched in for low power, into a 35-unit PMOS reference. The narrow one lifts the low-power span by about 10%, because the low-power spread is larger (1.2 mV sigma against 0.7 mV at ss_cold) and the low-power step had room. On the schematic the trim bench then gave 19.2 to 22.0 mV in fast mode and 20.5 to 26.3 mV in low power at ss_cold (`signoff sim ... trim --corner ss_cold`, 30 samples each). The reference branch now costs 3 uA in fast mode.

## Output inverter conducting at the trip point

With the first buffer node at mid-supply, the unstarved output inverter drew 14.5 uA at tt in low power and 60 uA in fast mode. Its PMOS now sits on one PBIAS unit with a PCAS cascode. Because its gate is at mid-supply, only about 0.48 V is left for it at ss_cold, so it is a low-Vt 8/0.35 um device with its body on its source. Its gate charge slows both output edges, to 49 ns in fast mode and 0.69 us in low power at tt on the schematic.

## Gate contacts interleaved on short multi-finger devices

The first extraction of the core shorted VDD, VSS and four of the trim inputs. Below a gate length of 0.26 um the kit's generator puts the gate contacts of a multi-finger device alternately above and below it, so the stubs that we run up from the contacts crossed the source and drain stripes of the 0.15 um switches and inverters. The DAC's switches and local inverters are now 0.26 um long. They carry at most a few microamperes and switch only when the code changes, so the longer gate costs nothing measurable.

## Half-step unit alone in the unit row

In the unit row, pairs of units share a drain stripe. The half-step unit is a single unit, so its neighbour on the drain side must be tied to its drain. That neighbour is a unit with its gate and source on VDD, and the schematic carries it too (MUCD), because LVS keeps a device whose terminals are not all on one net.

## Dump diode read as a mirror of its fingers

On the extracted core the rule checker reported the dump diode's four fingers as a mirror of four references, below the fast-mode overdrive bound. The schematic has one device there. The checker now counts parallel fingers with the same terminals, model and length as one device.

## Rules bench away from the trip point at the extreme codes

Two faults of the bench showed only at codes -15 and +15. Its servo moved INP alone, so at cm 0 the input sat 25 to 30 mV below ground and the pair's source followed it. At ff, 85 C and 1.62 V in low power that left the pair 37 mV of margin, which a part trimmed to that code never sees. The servo now splits the input about the common mode. And its unit gain left the first buffer node off mid-supply by the trip voltage itself, which at ss_cold took the new output-stage cascode to 44.7 mV. A high-gain servo did not converge, so each trip point is now found twice, the second time with the first one's input held by a series source, and the node sits at mid-supply within microvolts.

## Model charge from OUTA's capacitance

The model's charge Q was first OUTA's capacitance, taken by AC at the speed of the transition with OUTA held at levels between a clamp and the threshold, and integrated over the swing. It predicts a rising OUT well, but OUT falls after OUTA leaves the lower clamp, where the NMOS cascode of the folding stage is in triode and the folding node FOLDP has been pulled down with OUTA. That node must recover before OUTA moves, and a capacitance read at a few levels cannot place that charge. A trapezoid over five levels met the transistors within 0.4% at tt in fast mode but was 40% slow in low power, and Gauss points clear of the ends were 22% fast at ss_hot and 30% fast at ss_cold (`signoff sim ... model` at each corner). The core's own step now sets Q: the core, loaded by the back end, is stepped from 100 mV on one side to 20 mV on the other, and the time OUTA takes to reach the threshold, times gm at 20 mV, is Q. The back end's t0 comes from a ramp through its threshold at the slope that OUTA has there in that step. The model's error is then 1.5 to 12.4% over the four corners (CI run of this version).

## DC sweeps under the HSPICE mode

With `ngbehavior=hsa`, which the kit's binning of fingered devices needs, ngspice solved every point of a DC sweep of the core by gmin stepping, about 0.4 s a point. The first model bench swept the input and OUTA and took 9.5 minutes for one corner. A servo operating point now gives each trip point, AC from the input gives gm, and the clamp levels are two operating points with OUTA let go, so the bench takes about 25 s a corner.

## Model stuck at time zero

The model's integration loop ran from time zero in its own `always` block and could start before the parameters were read, with t0 still zero. Its step of t0/50 was then zero and vvp looped forever at time zero, so the model bench hung. The loop now runs in the same `initial` block, after the parameters are read and checked.

## Model error read as zero

The model bench's tests fed the error calculation a model delay of 60 against 50 and got 0%, because Tcl divided the two integers as integers. The bench's own figures are real numbers and were not affected, but the calculation now converts to double.

## Schematic against the extracted core

The core's estimated wire loads (10 fF on each folding node, 5 fF on OUTA) were far below what the layout gives: FOLDP and FOLDN carry about 105 fF each, mostly the metal2 tracks that run from the input pair rows to the sinks and on to the steering switches, OUTA 29 fF and the tail 130 fF. Every row's worst figure over the four corners, from `signoff sim` with and without `--schematic` on this version:

| Row | Schematic | Extracted core | Change |
|---|---|---|---|
| 20 mV delay, fast mode | 55.6 ns (ff_hot) | 61.6 ns (ff_hot) | +11% |
| 20 mV delay, low power | 901 ns (ff_hot) | 959 ns (ff_hot) | +6% |
| 0.4 mV decision, fast mode | 496 ns (ss_hot) | 586 ns (ss_hot) | +18% |
| 0.4 mV decision, low power | 7.1 us (ss_cold) | 9.4 us (ss_cold) | +32% |
| least saturation margin | 53.5 mV (ss_cold) | 54.5 mV (ss_cold) | +2% |
| offset sigma, tt, 30 samples | 1.96 mV | 1.72 mV | -12% |
| residual, 240 runs | 1.07 mV (ff_hot) | 0.98 mV (ff_hot) | -8% |
| least trim span, 240 runs | 19.2 mV (ss_cold) | 19.0 mV (ss_cold) | -1% |

The delays and decisions grow with the folding-node and OUTA capacitance, which the small-overdrive decisions integrate on for longest. The offset sigma falls because the extracted pair is 64 fingers, each with its own mismatch draw, where the schematic has two devices; with 30 samples the estimate itself is good only to about 13%.

## Blocks drawn against their schematics

The bias block, the second stage and the output buffer were simulated from their schematics, with five estimated wire loads (20 fF on IBIAS, 10 fF on NBIAS, 3 fF on the stage's output, 2 and 3 fF on the buffer's MID and OUT), until they were drawn. Their extractions carry 870, 43 and 51 fF of wiring. Every row's worst figure over the four corners, from `signoff run --only spec` on this version with those three blocks on their schematics (core extracted) and from the CI run with every block extracted:

| Row | Three blocks on their schematics | Every block drawn | Change |
|---|---|---|---|
| 20 mV delay, fast mode | 60.2 ns (ff_hot) | 61.1 ns (ff_hot) | +2% |
| 20 mV delay, low power | 970 ns (ff_hot) | 1007 ns (ff_hot) | +4% |
| 0.4 mV decision, fast mode | 556 ns (ss_hot) | 586 ns (ss_cold) | +5% |
| 0.4 mV decision, low power | 8.96 us (ss_cold) | 9.65 us (ss_cold) | +8% |
| supply, fast mode, tt | 53.31 uA | 53.27 uA | 0% |
| supply, low power, tt | 2.821 uA | 2.820 uA | 0% |
| least saturation margin | 60.1 mV (ss_cold) | 59.2 mV (ss_cold) | -2% |
| clamp loop, peak of 1/abs(1+T) | 1.276 (ff_hot) | 1.285 (ff_hot) | +1% |
| offset sigma, tt, 30 samples | 1.87 mV | 1.86 mV | -1% |
| residual, 240 runs | 0.95 mV (ff_hot) | 0.98 mV (ss_hot) | +3% |
| least trim span, 240 runs | 19.18 mV (ss_cold) | 19.15 mV (ss_cold) | 0% |
| model error | 4.6% (tt) | 4.2% (ss_cold) | -0.4 points |
| drift, 30 samples | 0.52 mV | 0.68 mV | +32% |

No change reaches 10% but the drift's. Its 30 figures are differences of trip points at -40, 27 and 85 C on mismatch samples, and the extracted bias block has 129 devices where its schematic has 78 (dummies and split fingers), so every sample draws a different mismatch. The largest of 30 such differences moves with the draw, and 0.68 mV stays well inside the 1.5 mV stretch row. The small-overdrive decisions grow most, because they integrate longest on the bias lines' and the buffer's wiring.

## CI time with the extracted core

The first CI run with the core extracted took 28 min 14 s on two cores, close to the 30 minutes allowed, and the 240 calibration runs took half of it. Each ngspice start spends about 2.6 s expanding and parsing the extracted core's per-finger devices and their mismatch models, and each calibration run started ngspice twice, for the search and for the trip point. The trip point now follows the search in the same run: a bench-side selector takes the code from the search logic during the transient and forces the found code for the operating point, and only then does the servo drive INP. The search's print step, which bounds the time step, went from a 200th to a 25th of a clock period, and the command benches load the one kit buffer cell they use instead of the whole library. Every code and residual of the 30 samples at the corners compared (ff_hot and ss_cold in low power, ss_hot and tt in fast mode) came out the same, to 0.5 nV, and a run takes 8.4 s instead of 13 (ss_hot, low power, alone on the machine). The CI run of this version took 29 min 42 s on a clean clone held to two cores of an eight-core machine, with the 240 calibration runs at 13.3 min and the 240 trim runs at about 8 min. That is inside the 30 minutes but with little margin: most of every run is ngspice expanding the extracted core's 210 per-finger devices and their mismatch models, 2.6 to 4 s each time.

The delay bench did not allow a coarser step: its 20 mV delays moved by up to 15% between a 500th and a 200th of its time unit, and by up to 10% between a 500th and a 1000th (46.0 against 49.9 ns at tt, fast, cm 0), because OUT's starved rising edge slews slowly through mid-supply. It keeps a 500th, and its figures carry that scatter.

The model, drift, logic and flow benches and two more planted faults then had to fit into the same 30 minutes. The delay bench's segments were two time units long and the function bench's low-power decisions held 40 us, far longer than any decision takes. With one unit and 10 us the delay figures at tt came out identical to the last digit and the function row still held, and both benches take about 40% less time. The synchronisers add two periods to a search, and the calibration bench now starts its clock a quarter period in so that the search fits in 17 periods instead of 18. An ngspice start on the extracted core measured 0.8 s for parsing and one operating point on an idle machine in this round, so most of a calibration run is its transient. The CI run of this version took 24 min 51 s on a clean clone held to two cores, with the comparator's sign-off table at 1,314 s and its three faults at 117 s.

## Crossings

`make crossings` runs the rules, function and trim benches at nine crossings of the ranges that the locked corners leave out, with every block extracted from its layout. The rules are checked at trim codes -15, 0 and +15, and the violations are those of the worst run (one mode and common mode, all three codes). The figures below are from its run on this version.

| Crossing | Least saturation margin | Sizing-rule violations | Function errors | Least trim range |
|---|---|---|---|---|
| ff, 85 C, 1.62 V, low R and C | 53.2 mV | 0 | 0 | 24.9 mV |
| ss, -40 C, 1.98 V, high R and C | 70.6 mV | 0 | 0 | 20.2 mV |
| ff, 85 C, 1.98 V, high R and C | 83.0 mV | 0 | 0 | 24.7 mV |
| ff, -40 C, 1.98 V, high R and C | 72.8 mV | 0 | 0 | 20.8 mV |
| ss, -40 C, 1.62 V, low R and C | 62.3 mV | 0 | 0 | 20.5 mV |
| sf, -40 C, 1.62 V, high R and C | 26.0 mV | 9 | 0 | 21.2 mV |
| fs, -40 C, 1.62 V, high R and C | 82.3 mV | 0 | 0 | 20.3 mV |
| sf, 85 C, 1.98 V, low R and C | 69.1 mV | 0 | 0 | 24.3 mV |
| fs, 85 C, 1.98 V, low R and C | 32.1 mV | 6 | 0 | 24.2 mV |

The two process skews miss the sizing rules, and both stand in the pending list with these figures. The comparator still decides correctly at both, and the trim range holds. At sf, -40 C and 1.62 V in fast mode the regular-Vt PMOS references pull PBIAS and PDAC down to about 0.35 V, which squeezes the NMOS cascodes of the sinks that feed them (XMSNKPC at 26.0 mV with the bias block drawn, 33.4 mV on its schematic, and XMSNKDC at 40.4 mV). The tail cascode has 40.4 mV at cm 0.6. The output inverter's cascode had 32.1 mV there and its mirror 49.6 mV. The Schmitt trigger's cascode XMSTARVE2C, which replaces it, keeps 67.7 mV and its mirror 53.3 mV, because its current flows through the feedback path and not through a PMOS gated by MID. Low power meets the rules there. At fs, 85 C and 1.98 V the low-power folding node sits too close to the input pair's source at cm 0, and the pair keeps 32.1 mV at code +15. The first round of the crossings, before the clamp loop was damped and with the core alone drawn, gave 33.4 mV and 12 violations at sf and 27.1 mV and 6 at fs. Both need the bias references reworked (low-Vt PMOS references or a cascode bias that tracks the PMOS threshold, and a lower low-power folding node), not a local fix.

Four attempts on the bias block, each run with the rules bench at both crossings on a scratch copy (`signoff sim` on the crossings configuration, schematic bias block, extracted core), none of them committed:

| Attempt | sf, -40 C, 1.62 V | fs, 85 C, 1.98 V |
|---|---|---|
| Reference-sink cascodes XMSNKPC and XMSNKDC five times narrower, so that they take more of the sinks' headroom | fast mode 6 violations (33.8 mV, output-stage cascode and tail cascode left); low power unchanged, 6 | not run |
| The same, and the cascode-gate resistor RLVL 185 um long instead of 215, which lowers every reference's Vds by about 30 mV | low power clean; fast mode 12 violations, the sinks under the narrowed cascodes at 36.5 and 38.0 mV | not run |
| Cascodes 2.5 times narrower, with the shorter RLVL | low power clean; fast mode 6 violations (33.6 mV, output-stage and tail cascodes) | fast mode breaks: the reference sinks fall to 0.4 mV margin (12 violations); low power 27.9 mV (6) |
| The low-power triode bottom of the NCAS stack, XMNCB1, 11 um long instead of 15, which lowers the low-power folding node | low power worse: the folding sinks 118 mV from the reference's Vds (6) | low power 40.5 mV (5) |

The two crossings pull the low-power folding node in opposite directions. At fs, hot and 1.98 V the input pair needs it lower, and at sf, cold and 1.62 V the folding sinks need it closer to the NBIAS reference's Vds, which is set by a fixed resistor lift. In fast mode at sf the output-stage cascode and the tail cascode share one PCAS with the PMOS sources above them, and no split of that headroom gives every device 50 mV. Meeting both crossings needs a reference whose Vds follows the folding node and low-Vt or tracking PMOS references, which changes the bias block's structure and the drawn core's tail. Both rows stay pending with their best figures.

Three more attempts then reworked the bias as proposed above, each run with the rules bench at both crossings and the four locked corners on a scratch copy (bias block from its schematic, `signoff sim` on the crossings configuration; the core extracted for the first two and from its schematic for the third), none of them committed:

| Attempt | sf, -40 C, 1.62 V | fs, 85 C, 1.98 V | Locked corners |
|---|---|---|---|
| NCAS taken from the reference's cascode gate (the IBIAS node), so that the folding node follows the reference's Vds in both modes | low power clean; fast mode 22.0 mV, 15 violations (the folding cascode at 28.4 mV besides the devices above) | low power 29.3 mV (6, input pair); fast mode clean | 50.8 mV at ss_cold in fast mode, below the 54.5 mV of the signed-off version |
| The same, with RLVL 175 um long instead of 215 (about 40 mV less lift) | low power clean; fast mode 33.4 mV (6) | low power clean (55.0 mV); fast mode 28.0 mV (18, the folding sinks at 85 C) | 38.2 mV at ff_hot in fast mode (18 violations) |
| The same, with the lift switched by the mode (215 um in fast mode, 175 um in low power through a transmission gate across 40 um) and the output inverter's PMOS twice as wide | low power clean; fast mode 30.4 mV (12) | clean, 53.1 mV | 48.0 mV at ss_cold in fast mode (1 violation); with 200 and 180 um instead, 57.6 mV, but fs in fast mode 45.0 mV (2) and sf 38.4 mV (7) |

A reference that follows the folding node settles the low-power half of both crossings, but fast mode wants a lift that grows with temperature, because the sinks' Vdsat at 85 C sets the floor of the folding node and the folding cascode at -40 C sets its ceiling. The poly resistor's lift falls with temperature instead. The fast-mode misses at sf are also PMOS headroom that no bias structure gives back: a slow regular-Vt PMOS at -40 C needs 1.27 V of Vsg at 100 mV of overdrive, which leaves the reference-cascode sinks 0.35 V, and the tail stack at cm 0.6 and the output inverter's stack (its gate at mid-supply) have 0.31 V for a mirror device and a cascode that need 0.30 V with their 50 mV margins. The bias is drawn as it stood, and both crossings stay pending with the best figures above. The low-power half of the sf crossing, where the folding sinks sat 104.5 mV from the reference's Vds, was met later by cutting the lift in low power (see Reference lift at the high resistor corner).

## Clamp loop at its stability bound

The clamp loop (OUTA, upper clamp, FOLDN, folding cascode, load mirror) is a 1:1 current loop whose gain sits at 0.98 at low frequency. Its phase fell from -36 degrees at 10 MHz to -218 degrees at 100 MHz at tt in fast mode, so 1/abs(1+T) peaked at 1.42 (56 MHz, extracted core), above the 1.3 that the restated row allows. Adding 100 fF to one node at a time on the schematic showed where the phase came from: on LOADN the peak rose from 1.38 to 1.49, on LOADP to 1.42 and on FOLDN to 1.39, while on MIRR it fell to 1.33 and on OUTA to 1.32. The diode side of the load mirror is a cascoded diode, whose gate is taken from the cascode's drain, so LOADN and MIRR form a second-order local loop, and the cascodes' 40 um2 of gate each put a pole on LOADN and LOADP near the loop's crossover. A larger clamp did nothing (1.37 at four times the width).

The load cascodes are now 20/0.5 um instead of 40/1 um, the same density for PCAS with a quarter of the gate area, which brought the peak to 1.29 on the schematic. A 10/4 um low-Vt PMOS with drain, source and body on VDD adds about 0.3 pF on MIRR and makes the mirror pole dominant: 1.22 on the schematic and at most 1.285 extracted over the corners and modes, with 1.282 to 1.290 on 12 samples at ff_hot in fast mode and 1.274 to 1.288 in low power, where some samples cross unity (`signoff sim ... stability --samples 12`). Judged at 20, 100 and 300 mV of overdrive, as the bench now does, the version with the NBIAS filter and the Schmitt trigger gives at most 1.291 over the corners and modes (ff_hot, fast mode, 300 mV, CI run) and 1.287 to 1.294 in fast mode and 1.283 to 1.296 in low power on 12 samples at ff_hot, where one low-power sample crosses unity (`signoff sim signoff/comparator.toml stability --corner ff_hot --samples 12 --at fast=1`, then `fast=0`). No further damping was needed. The low-Vt device stays inverted with the mirror's small Vsg in low power. An ideal 1 pF on MIRR would have damped more (1.16), but it slowed the falling 20 mV edge from 37 to 61 ns at tt. With the 0.3 pF the falling edge at tt on the schematic went from 43.3 to 45.3 ns. The rule checker now reports a device with drain and source on one net as a gate capacitor with no rule, where it had read it as a mirror output with no Vds.

## Time step

The delay bench ran its transient with the step capped at a 500th of its time unit. Rerun with only the cap changed (tt, fast mode, cm 0.3, extracted core, before the clamp loop was damped), the falling 20 mV delay was 45.9 ns at a 500th, 53.3 ns at a 1000th, 52.0 ns at a 5000th and 51.9 ns at a 20000th, which took 20 times as long. Gear integration at a 500th gave 48.3 ns. With reltol 1e-4 at a 500th it was 51.8 ns, and the run took 50 s instead of 32. Every bench whose figure is a time now runs with reltol 1e-4 (delay, function and model). Halving the cap then, on this version with every block extracted:

| Corner | Figure | A 500th of the unit | A 1000th | Change |
|---|---|---|---|---|
| ff_hot, fast, cm 0.6 | 20 mV rise / fall | 60.18 / 61.15 ns | 60.11 / 61.20 ns | 0.13% / 0.08% |
| ff_hot, fast, cm 0.6 | 0.4 mV rise / fall | 483.8 / 457.6 ns | 484.4 / 457.8 ns | 0.14% / 0.05% |
| ff_hot, low power, cm 0 | 20 mV rise / fall | 1007 / 783.8 ns | 1004 / 790.0 ns | 0.26% / 0.79% |
| ff_hot, low power, cm 0 | 0.4 mV rise / fall | 4.855 / 5.965 us | 4.861 / 5.970 us | 0.12% / 0.08% |
| ss_cold, fast, cm 0.6 | 20 mV rise / fall | 32.17 / 49.79 ns | 32.24 / 49.98 ns | 0.20% / 0.39% |
| ss_cold, low power, cm 0.6 | 0.4 mV rise / fall | 4.231 / 9.646 us | 4.245 / 9.654 us | 0.35% / 0.08% |

ff_hot holds the worst 20 mV delay of each mode and ss_cold the slowest 0.4 mV decisions. In the model bench, halving the core's step (a 2000th of its span), the back end's ramp and the transistors' 2 ns cap moved every t0, Q and delay by less than 0.35% at tt and ss_cold, once the back end's ramp went from a 1000th to a 2000th of its span (at a 1000th its low-power t0 at ss_cold moved by 1.2%). The function bench's decisions are sampled late in each segment and its errors stayed 0.

The search is the one time bench that keeps ngspice's default reltol. Its figures are a code and a trip point from an operating point at that code, and a decision can only change where the comparator is still moving at the sampling edge. With the step capped at a 25th of a period and at most a fifth of a period between clock edges, and again with both halved, every code and trip point of 48 runs (6 samples at tt, ss_cold, ss_hot and ff_hot in both modes) came out the same to the last printed digit. The tighter reltol would have cost the search a third more time, and the search is half of CI.

With the Schmitt trigger in the buffer the check no longer held. Halving the cap at ff_hot, a review of this version found the low-power 20 mV delays moving by up to 3% (rising edge at cm 0.6: 763.4 ns at a 500th, 740.9 ns at a 1000th and 707.6 ns at a 2000th) and the fast-mode ones by up to 1.8% at ss_hot. The starved stages' edges are now followed by sub-nanosecond ones, and ngspice's truncation-error control at its default trtol of 7 let the step across them vary from run to run, as the transition bench had shown for OUT's edges. Every time bench now also runs with trtol 1 (`time_options` for the model bench and the plots, and the delay and function decks). Halving the cap then (`signoff sim signoff/comparator.toml delay --corner C` on a copy with only the cap changed):

| Corner | Figure | A 500th of the unit | A 1000th | Change |
|---|---|---|---|---|
| ff_hot, fast, cm 0.6 | 20 mV rise / fall | 54.19 / 55.40 ns | 54.27 / 55.44 ns | 0.13% / 0.08% |
| ff_hot, low power, cm 0 | 20 mV rise / fall | 728.8 / 601.2 ns | 728.4 / 602.2 ns | 0.06% / 0.18% |
| ff_hot, low power, cm 0.6 | 20 mV rise / fall | 733.9 / 606.0 ns | 733.7 / 607.0 ns | 0.03% / 0.16% |
| ff_hot, low power, cm 0.6 | 0.4 mV rise / fall | 4.692 / 5.661 us | 4.697 / 5.666 us | 0.10% / 0.08% |
| ss_hot, fast, cm 0 | 20 mV rise / fall | 56.87 / 50.91 ns | 56.95 / 50.96 ns | 0.14% / 0.10% |
| ss_hot, fast, cm 0.6 | 20 mV rise / fall | 57.57 / 51.66 ns | 57.61 / 51.70 ns | 0.07% / 0.07% |
| ss_hot, fast, cm 0.6 | 0.4 mV rise / fall | 594.3 / 421.2 ns | 594.3 / 421.4 ns | 0.01% / 0.05% |
| ss_hot, low power, cm 0.6 | 20 mV rise / fall | 724.1 / 584.6 ns | 723.9 / 585.6 ns | 0.03% / 0.17% |

A 2000th at ff_hot moved no figure by more than 0.1% from a 1000th. In the model bench, halving the core's step, the back end's ramp and the transistors' cap moved every t0, Q and delay by less than 0.35% at ff_hot and ss_cold. At ss_cold in fast mode the transistors' 20 mV delay went from 52.7 ns at the default trtol to 55.1 ns with trtol 1.

## Model bench voided by a missing edge

The planted fault that swaps the second stage's bias pins must make the model's delay miss the transistors'. After the clamp loop was damped, the faulty comparator at ff_hot gave no rising edge within the 2 us segment of the model bench's transistor run, the failed measure voided the run, and signoff counted the fault as a crash, not a catch. An edge missing from its segment now counts as a delay of at least the segment, so the error is a lower bound on the real one (97% here), and a model slower than such a bound fails the run, because the error is then unknown.

## Planted fault hidden by the drawn bias block

The fault that draws XMSRCN 2.5 um long patched only the bias block's schematic. Once the block was drawn, every row ran on the extracted layout, which the patch did not touch, and the fault went uncaught. It now patches the layout script as well, the way a designer would edit both, and the rules bench finds 3 to 7 violations at each corner.

## Second stage threshold

The second stage's own row holds its threshold (IN where OUT crosses mid-supply) to the plan's 0.45 to 0.7 V. The drawn stage gives 0.419 V at ff_hot in low power and 0.689 V at ss_cold in fast mode. In low power the amplifier runs in weak inversion, 20 times below its fast-mode current, so its threshold drops by 0.12 to 0.15 V between the modes, and temperature and process add another 0.13 V. Three attempts on the amplifier's size (`signoff sim signoff/second_stage.toml stage --schematic` at ff_hot, ss_cold and tt):

| Amplifier | ff_hot, low power | ss_cold, fast | Spread |
|---|---|---|---|
| 10/1 um in 4 fingers, as drawn | 0.420 V | 0.688 V | 0.268 V |
| 5/1 um in 2 fingers | 0.453 V | 0.724 V | 0.271 V |
| 10/2 um in 4 fingers | 0.430 V | 0.707 V | 0.277 V |
| 2.5/1 um in 1 finger | 0.487 V | 0.767 V | 0.280 V |

A size moves the window but not its 0.27 V spread, which is wider than the plan's 0.25 V, so no size meets it everywhere. The window stands for the headroom of the folding cascode and the PMOS cascode on OUTA, which the sizing rules check directly at every corner and hold. The device stays as drawn, and the row stays pending.

That bench held the stage's output at mid-supply, where the comparator never rests. At the trip point the comparator holds the buffer's first node MID at mid-supply, so the stage's output sits at the first inverter's threshold (0.50 V at ff_hot and 0.63 V at ss_cold in fast mode). The bench now servoes IN until MID is at mid-supply. The window's ends moved by a few millivolts, because the stage's gain leaves its input almost where it was: 0.425 V at ff_hot in low power and 0.689 V at ss_cold in fast mode with the stage drawn (`signoff run signoff/second_stage.toml`, this version). Three more attempts at this level (`signoff sim signoff/second_stage.toml stage --schematic`):

| Amplifier | ff_hot, low power | ss_cold, fast | Spread |
|---|---|---|---|
| 10/1 um in 4 fingers, as drawn | 0.424 V | 0.690 V | 0.266 V |
| 40/1 um in 8 fingers, weak inversion in both modes | 0.356 V | 0.628 V | 0.272 V |
| 10/2 um in 4 fingers | 0.435 V | 0.708 V | 0.273 V |
| 20/4 um in 4 fingers | 0.417 V | 0.685 V | 0.268 V |

The spread comes from the 20 times current step between the modes and from the NMOS threshold over process and temperature, and neither a size nor the point of measurement changes it. The row carries these attempts as out of reach in `signoff/second_stage.toml` and stays in the pending list with its best figure, 0.425 V.

## CI time with every block drawn

The first sign-off run with every block drawn took 25.7 min for the comparator's table alone on eight cores, against about 7 min before. The calibration's 240 runs took 6,600 CPU seconds of its 12,000. Each run's transient went from 3,675 Newton iterations to 4,995: reltol 1e-4 added about a third, and the extracted bias, second stage and output buffer the rest: they bring 155 devices (the bias block's 129 are mostly dummies and fingers) and 363 wiring capacitors, where their schematics had 89 devices and five estimated wire loads. Under eight parallel runs a calibration run took 27.5 s, against 13 s alone. Three changes won the time back. The search keeps the default reltol (see Time step). Its step may grow to a fifth of a period between clock edges, where nothing moves, which took its timepoints from 1,330 to 1,099. And the comparator's simulations run with KLU, which factors the extracted netlists' sparse matrices about a fifth faster (8.1 s against 9.9 s for one search alone) with the same figures to the last printed digit. The CI run of that version took 20 min 27 s on a clean clone on eight cores, with the comparator's sign-off table at 937 s and its three faults at 175 s, and every figure of the table came out as in the first run with every block drawn. With the Schmitt trigger, the NBIAS filter, the new function and transition benches and trtol 1 in the time benches, the CI run took 13 min 25 s, with the comparator's table at 580 s (the calibration's 240 runs spanned 253 s of it, the trim bench's 114 s, the delay bench's 89 s, the function bench's 64 s) and its faults at 111 s. A second CI run of the same version on a clean clone, on another eight-core machine, took 23 min 18 s, with the comparator's table at 1,083 s (calibration 503 s, trim 220 s, delay 170 s, function 129 s) and its faults at 198 s. Every stage took about twice as long and every figure of the table came out the same, so the wall time moves with the machine by about a factor of two (a further run on the second machine, after two changes to the rule checker's and the stability bench's code that leave their figures as they were, took 24 min 5 s with the same figures), and the shorter time of the run before cannot be laid to the changes; we have not timed the changes apart on one machine.

## CI time with the hysteresis

The hysteresis added 134 runs to the comparator's table (32 hysteresis, 60 centre, 8 folding, 16 rules, 8 delay, 8 stability and 2 supply runs) and heavier model runs, and the extracted core grew from about 210 to 312 devices. The first CI run of this version was stopped after 46 minutes on this machine: its table alone took 1,795 s at about eight cores' load throughout (14,163 CPU seconds by the runs' own times: calibration 5,288, trim 2,347, delay 1,110, hysteresis 851, drift 846, model 841, function 635, centre 620, rules 539), and the planted fault that inverts the hysteresis made each faulty run oscillate for minutes. On this machine a calibration run of the version before the hysteresis and one of this version both took about 31 s under eight parallel runs (`signoff sim signoff/comparator.toml calibration --corner tt --samples 8 --at fast=1` on each), where the CI run of the version before spent 503 s on its 240 calibration runs, about 17 s for each eight, so this machine is slower and the old version alone would likely not have kept under 30 minutes here. Three changes won the time back: the hysteresis bench takes its coarse trip points from held operating points and runs one transient (51 s to 8 to 18 s a run), the held operating points reveal a dead band without a transient, and the five sign-off configurations run side by side with the tests. Two CI runs of this version took 29 min 30 s and 29 min 49 s on a clean clone on eight cores, with the comparator's table at 1,537 and 1,521 s and its faults at 213 and 246 s, and the same figures. The CI run of the version with the low-power lift, whose benches are the same, took 12 min 5 s on an eight-core machine of the same kind (table 594 s, faults 118 s), so the time depends on the machine more than on the benches.

## Slow output edge

The output inverter pulled OUT up through one PBIAS unit, so OUT rose in 38.5 ns (10 to 90%) in fast mode and 860 ns in low power at tt, and in 72.6 ns and 1.49 us with 20 fF of wire beside the one-cell load. The buffer now keeps the starved first inverter as it was and follows it with a starved Schmitt trigger and four unstarved inverters, the last of which drives OUT.

The Schmitt trigger is fed from one PBIAS unit (XMSTARVE2) through its PCAS cascode (XMSTARVE2C) into STARVEC2. XMSCHP and XMSCHN take MID on their gates and drive SCH. While SCH is low, the feedback PMOS XMSCHFB takes the unit from STARVEC2 to VSS, so the pull-up that MID has to overcome on its way down is diverted, which gives the hysteresis. With MID at the trip point the whole unit flows through that path: XMSCHP carries nothing and can be small (a light load on MID), and STARVEC2 sits at XMSCHFB's gate-source voltage (1.2 V at ss_cold in fast mode), which leaves the cascode 97 mV of saturation margin there (92 mV for the first inverter's). The path must not draw the unit with the input at a rail, where MID sits at VDD and SCH stays low. It therefore runs through XMSCHEN, a copy of XMINV1N with IN on its gate, which passes the unit wherever XMINV1N passes two, and is off once IN is low. No device of the Schmitt trigger feeds back to MID.

Both switching points lie below mid-supply, which is a departure from the plan. With only PBIAS to starve from, a stage cannot hold its output at VDD while MID sits at mid-supply, because any NMOS gated by MID sinks far more than one unit there. A current limit on the NMOS side needs an NMOS mirror of a PBIAS unit. Its output would sit at a rail at the trip point, against the sizing rules' Vds rule, and its reference would draw a unit with the input at a rail. We also tried the six-transistor Schmitt trigger starved from the top, with its feedback NMOS drawing from the starved node (prototype on the schematic, tt). Its switching points came out at 0.58 and 0.55 V in fast mode and 0.44 and 0.41 V in low power, both below mid-supply as well and only 28 mV apart, and its feedback NMOS and the upper NMOS of the stack form a differential pair for the rule checker, whose upper half has no Vds with SCH low. With both points below mid-supply, the output of our Schmitt trigger rests at VSS with MID at the trip point at every corner and in both modes, so no operating point of the servo benches can land in its bistable range. `bench/output_buffer.sp` measures the points on the extracted buffer with slow ramps of the second stage's input and 20 pF on MID, because the output otherwise lags MID by tens of millivolts. Halving the ramps' slope moved a point by at most 10 mV at tt. Our row `buffer_schmitt_margin` holds the upper point at least 100 mV below mid-supply (`signoff run signoff/output_buffer.toml`, this version):

| Corner | Mode | Lower point | Upper point | Mid-supply | Margin |
|---|---|---|---|---|---|
| tt | fast | 0.292 V | 0.577 V | 0.90 V | 323 mV |
| tt | low power | 0.205 V | 0.427 V | 0.90 V | 473 mV |
| ss_cold | fast | 0.255 V | 0.572 V | 0.81 V | 238 mV |
| ss_cold | low power | 0.181 V | 0.517 V | 0.81 V | 293 mV |
| ss_hot | fast | 0.336 V | 0.569 V | 0.81 V | 241 mV |
| ss_hot | low power | 0.225 V | 0.415 V | 0.81 V | 395 mV |
| ff_hot | fast | 0.284 V | 0.510 V | 0.99 V | 480 mV |
| ff_hot | low power | 0.180 V | 0.342 V | 0.99 V | 648 mV |

SCH rises at one unit's current, so a single pair of inverters after it still gave a 1.35 ns rising edge at tt in low power on the schematic. Four inverters give a few hundred picoseconds. Their PMOS are high-Vt, as in the kit cells, because a 0.15 um regular-Vt PMOS leaks 53 nA per micrometre at ff_hot, which took the buffer's low-power current at the trip point to 0.27 uA against the row's 0.3 uA. With them it is 0.15 uA.

OUT's 10 to 90% edges into one sky130_fd_sc_hd__buf_1 input and 20 fF, from the new transition bench with every block extracted (`signoff sim signoff/comparator.toml transition`, this version), rise / fall:

| Corner | Fast mode | Low power |
|---|---|---|
| tt | 0.245 / 0.145 ns | 0.322 / 0.156 ns |
| ss_cold | 0.380 / 0.185 ns | 0.479 / 0.187 ns |
| ss_hot | 0.326 / 0.209 ns | 0.438 / 0.220 ns |
| ff_hot | 0.217 / 0.126 ns | 0.345 / 0.148 ns |

These edges are far shorter than any step cap that the other time benches use, and ngspice's truncation-error control, not the cap, sets the steps across them. At its default trtol the low-power fall at tt read 0.31 ns against 0.16 ns. The bench runs with trtol 1, at which halving or quartering the cap, halving trtol or halving reltol moved every edge by less than 1% at tt in both modes.

The Schmitt trigger's unit takes the place of the output inverter's, so the supply current at tt is unchanged: 53.27 uA in fast mode and 2.820 uA in low power with the input at the trip point. With the input at a rail the buffer draws 0.02 nA (IN low) and 8.1 nA (IN high) at tt, the latter the first inverter's low-Vt PMOS leakage as before. The 20 mV delays (worse edge, worse of cm 0 and 0.6) of the CI run of this version, which also has the NBIAS filter of the next section and runs its time benches at trtol 1 (see Time step), against the CI run of the version before both:

| Corner | Fast mode | Before | Low power | Before |
|---|---|---|---|---|
| tt | 53.2 ns | 57.0 ns | 692 ns | 777 ns |
| ss_cold | 55.2 ns | 49.8 ns | 708 ns | 713 ns |
| ss_hot | 57.6 ns | 55.1 ns | 724 ns | 753 ns |
| ff_hot | 55.4 ns | 61.1 ns | 734 ns | 1007 ns |

The worst delay of each mode falls, but the rising edge at the slow corners in fast mode is 2.5 to 5.4 ns later than before. It waits for SCH, which one unit charges, and SCH carries 7.8 fF of wiring in the drawn buffer. On the schematic, 8 fF more on SCH delayed the rising 20 mV edge at ss_hot in fast mode by 5.9 ns. The sign-off run of the version with the Schmitt trigger and without the filter, at the default trtol, gave 54.4, 53.6, 58.5 and 54.8 ns in fast mode and 680, 683, 698 and 732 ns in low power. The figures above lie within 1.6 ns and 26 ns of those. We have not run the filter and the tighter trtol apart, so the table does not split their shares.

Every delay row, worst over the corners, before and after (CI runs):

| Row | Before | Now | Cause |
|---|---|---|---|
| delay_fast | 61.1 ns (ff_hot, cm 0.6) | 57.6 ns (ss_hot, cm 0.6) | MID no longer drives an 8/0.35 um PMOS, which made the falling edge at ff_hot the worst; the rising edge now waits for SCH at the slow corners |
| delay_lp | 1007 ns (ff_hot, cm 0) | 734 ns (ff_hot, cm 0.6) | the same load taken off MID, where one 50 nA unit charged it |
| delay_lp_stretch | 1007 ns | 734 ns | as delay_lp |
| model_delay | 4.2% (ss_cold) | 3.8% (ff_hot) | the model's parameters are taken again from the back end with the Schmitt trigger (below) |
| out_transition (new) | 38.5 ns fast, 860 ns low power at tt, from the review | 0.48 ns (ss_cold, low power) | the Schmitt trigger and four unstarved inverters |

The model's fast-mode parameters at tt moved from t0 16.4 ns and Q 84.5 fC to 30.3 ns and 49.8 fC. The back end now takes 30.3 ns on OUT's rising edge, where SCH rises on one unit, and 11.3 ns on its falling edge, so the other pair of edges became the slower, and the model carries the slower pair (model bench logs of the CI run).

The first sign-off run with the Schmitt trigger lost one mismatch sample, sample 5 at ss_cold in fast mode, in two benches. The trim bench's operating point at code 0 found no solution, and with the feedback device disconnected or SCH preset it found a false one with INP 1.1 V below the trip point. The calibration's final operating point failed at the search logic's input bridge on OUT. The same sample converged with the buffer's schematic in place of its extraction, which draws its mismatch anew, so the Schmitt trigger's hysteresis only tips a marginal Newton path. Both benches now preset MID to mid-supply (`.nodeset`), and the sample gives the trim span of the schematic run (21.34 mV) and a residual of 0.40 mV.

The layout keeps the floorplan of the first version. Strip A holds the two PBIAS units and every NMOS with their gates on top, strip B the cascodes and the other PMOS with their gates at the bottom, and each output-chain PMOS stands under its NMOS. The Schmitt trigger's and the chain's PMOS keep their boxes 0.45 um apart, close enough for their n-wells to merge. At 0.6 um the separate wells broke the 1.27 um n-well spacing. The block measures 25.9 by 21.1 um (545 um2), which leaves the second stage and the buffer at 778 um2 against their 1,000 um2.

## Mode changes

A change of FAST swung OUT towards the wrong rail, and the function bench did not see it because it sampled OUT late in each segment. It now holds the input 20 mV on one side of INN through a change into low power and back, then 20 mV on the other side through another pair, and counts an excursion when OUT leaves its rail's 10% band between a change and the next sample. On the version before the fix (every block drawn) it counted three excursions at every corner. OUT's furthest swing towards the wrong rail (`signoff sim signoff/comparator.toml function --corner C`):

| Corner | Into low power, input +20 mV | Back, +20 mV | Into low power, -20 mV | Back, -20 mV |
|---|---|---|---|---|
| tt | 0.00 V | 1.80 V (none) | 1.43 V | 1.88 V |
| ss_cold | 0.00 V | 1.62 V (none) | 1.61 V | 1.72 V |
| ss_hot | 0.00 V | 1.62 V (none) | 1.41 V | 1.70 V |
| ff_hot | 0.00 V | 1.98 V (none) | 1.11 V | 2.04 V |

The bias lines, saved at ss_cold with the input 20 mV low, showed the cause. The 19 switched reference units' gates sit at VSS in fast mode. At the change into low power they are connected to the reference node, which shares their charge within 20 ns, so NBIAS and the folding sinks fall to their low-power level at once. PBIAS, which the bias block makes from an NBIAS-gated sink into the PMOS reference diode, follows with that diode's own lag, about 0.5 us at low-power currents, and PDAC, with about 12 pF of DAC gates, takes 3 us. For that time the sinks carry less than the tail brings, both folding cascodes turn off and the load mirror's gate MIRR rises. The NCAS stack loses its fast-mode triode device at the edge while its source still carries the fast-mode current, so NCAS overshoots to 1.14 V, pulls OUTA up through the lower clamp and undershoots to 0.66 V on its way back. When the folding branches return, MIRR has to come back down through the mirror's gate capacitor, and OUTA, whose load is still off, falls to the lower clamp (0.19 V), below the second stage's threshold. The change back runs the same way in the other order. The switched units' cascode gates did the same to IBIAS, which is the gate of the cascodes under the PBIAS, PCAS and PDAC generators. Nothing was wrong with any line's final value, only with the order in which they arrived.

We looked for a fix that moves every line together, on the schematic netlists at tt, ss_cold, ss_hot and ff_hot, cm 0, 0.3 and 0.6, with the input held 20 mV on each side through both changes, at code 0 and at trimmed codes (a scratch deck of ours, each change followed for 40 us). None of these decks is committed.

| Attempt | Code 0 | Trimmed codes |
|---|---|---|
| An RC filter between the reference node and the core's sinks only, so that the sinks lag about as much as PBIAS (150 to 350 kOhm held, 250 kOhm chosen) | clean at every corner | a change into low power still swings OUT at +4 and above, at every corner, because the DAC current stays at its fast-mode level while PDAC settles |
| One filter behind every mirror output, the bias block's generators included, 0.5 to 10 MOhm ideal | clean from 1 MOhm | codes of +-15 still swing OUT, because the switched cascode gates kick IBIAS at the edge |
| The same, with the 19 switched units' cascode gates held on IBIAS in both modes (their lower gates alone switch them off) | clean | clean at +-15 from 2 MOhm with the line's own 2 pF, or 1 MOhm with 2 pF added |
| The last, with the PCAS generator on the reference node | clean | worse: a change back to fast mode swings OUT at -15 at ff_hot |

The bias block now has the third. RFILT (1 MOhm of high-po poly) separates the reference node NBREF from the NBIAS line, which carries every mirror output of the bias block and the core's folding sinks, and MCAPN (2 pF of low-Vt NMOS gate to VSS, so that supply ripple stays off the line) brings the line to about 4 pF. Every bias line then follows one gate line with a time constant of about 4 us, well above PDAC's own lag, and the lines arrive together. The switched units keep their cascode gates on IBIAS, so the transmission gates that switched them are gone, and in fast mode the units carry no current because their lower gates are at VSS. The filter carries no DC current, so no operating point moved, and the rule checker joins the line to NBREF through the resistors (rules/README.md). A 2.2 MOhm xhigh-po resistor would have done the same in a seventh of the area, but its voltage-dependent model made every simulation about 50% slower. With the filter OUT stays within 0.1 mV of its rail through every change at every corner (swing towards the wrong rail, every block drawn, function bench in the CI run of this version):

| Corner | Into low power, input +20 mV | Back, +20 mV | Into low power, -20 mV | Back, -20 mV |
|---|---|---|---|---|
| tt | 1.800 V | 1.800 V | 0.005 mV | 0.004 mV |
| ss_cold | 1.620 V | 1.620 V | 0.003 mV | 0.002 mV |
| ss_hot | 1.620 V | 1.620 V | 0.006 mV | 0.013 mV |
| ff_hot | 1.980 V | 1.980 V | 0.006 mV | 0.011 mV |

The fix is not complete. With the core extracted, the inputs at 0 V and codes of +12 and above at ff_hot, the NCAS overshoot, now stretched over the filter's time, lifts both folding nodes to the tail, the input pair loses its drain voltage, and OUT still falls for about 0.2 us after a change into low power with the input 20 mV high. Trimmed codes of either sign fail at ff_hot with the inputs near 0 V, and code 0 fails at every corner a few millivolts from the trip point, so the datasheet says to allow 40 us after a change of FAST before OUT is used. A fix would change the NCAS stack's mode switch, which sets the folding node that every headroom row rests on.

The filter has two costs. The bias lines now settle in about 20 us after a change of FAST or power-up, inside the 60 us that the datasheet already asks before a search. And the NBIAS line no longer recovers at once from the charge that the sinks' drains couple into it when OUTA swings: 4 us after an edge it sits 1.5 mV low (ff_hot, fast mode), which slowed the falling 0.4 mV decision there from 458 to 525 ns. The residual holds (0.99 mV at ss_hot and 0.86 mV at ss_cold on 60 runs each in the CI run).

## Convergence after the NBIAS filter

Two benches stopped converging once the filter and the Schmitt trigger were drawn. The model bench's core step deck failed at its first time point ("Timestep too small") at every corner. A 1 TOhm shunt on every node (`.option rshunt=1e12`) lets that point follow the operating point, and the parameters it then gives are those of the datasheet; we did not find which node needed it. In one CI attempt the drift bench's run at tt, sample 2, stopped at the operating point with the found code forced, and that CI run took 40 minutes. There the logic's comparator input followed OUT, whose sharp edges passed back and forth through the logic's input bridge while Newton iterated. The calibration bench now holds that input low while the code is forced, since the logic has finished its search by then, and the run converges. The trim, calibration, offset, delay, rules and transition decks also preset MID to mid-supply (see Slow output edge).

## Low-power supply without room for hysteresis

Programmable hysteresis will add 24 pull units of one DAC base unit each, about 0.16 uA in low power at tt, while the low-power supply stood at 2.820 uA against the 3 uA limit. The largest excess over the plan sat in the bias bank, which drew about 0.42 uA in low power where the plan had 0.2 uA. Its largest branch was the DAC reference, which the plan's budget left out: 35 units of 1.2/12 um on PDAC over three whole NBIAS units in both modes, with a whole and a 0.75 um unit switched in for low power (3.0 uA fast and 224 nA low power). The PMOS reference drew 100 nA from two units.

Both branches now carry about half. The DAC reference is 18 units. Its sink is one whole unit and one 0.89 um unit in both modes, and one 1.2 um unit switched in for low power. Half of three units cannot be made of whole units, so the narrow-width effect sets the ratios. At tt a 0.89 um unit carries 0.55 of a whole one and a 1.2 um unit 0.76, and the sink carries 18/35 of the old one in both modes. The DAC base unit stays where it was, so the trim step and span rest on the same current. The PMOS reference is one 2.5/2 um unit over one NBIAS unit, the density of every PBIAS copy, so PBIAS and every copy's current are unchanged. In the layout XMSRCN now stands beside XMPREF between two dummies, because a pair of single units has no common centroid, and the bank lost its three freed positions.

For the half unit we also simulated two units in series. The stack carried 0.47 of a unit in fast mode but 0.53 in low power, and a 1.5/8 um device 0.56 and 0.65, which would have moved the ratio between the modes. The narrow units hold their ratio between the modes within 1% at tt and 2% at ss_cold, but not over the corners (0.52 of a unit at ss_cold and 0.57 at ff_hot for the 0.89 um one). The old sink held fast mode on whole units alone, so the base unit now moves a little with the corner. The bias block alone on its schematic (a scratch deck of ours after `bench/bias.sp`, not committed, with a DAC unit under a cascode and its drain at 0.4 V) gives:

| Corner | Base unit, fast, before | After | Base unit, low power, before | After |
|---|---|---|---|---|
| tt | 86.05 nA | 86.04 nA | 6.410 nA | 6.412 nA |
| ss_cold | 84.22 nA | 82.73 nA | 6.140 nA | 6.099 nA |
| ss_hot | 84.62 nA | 83.80 nA | 6.205 nA | 6.133 nA |
| ff_hot | 87.41 nA | 88.68 nA | 6.607 nA | 6.664 nA |

On 40 mismatch samples of the same deck at ss_cold, the current of 31 DAC units spreads by 2.8% (1 sigma) in fast mode and 3.1% in low power, against 2.4% in both before, because the sink and the reference have half their area. The reference branches now charge their gate lines with half the current, but the NBIAS filter still sets the pace. In a transient of the same deck at tt, with 31 more DAC units on PDAC, a DAC unit is 3.2% above its final current 10 us after a change into low power (2.5% before), and every copy is within 0.4% of its final current after 20 us, before and after.

The extracted bias block has fewer devices, so every mismatch sample of the comparator draws anew from the core on, and no sample can be compared with its namesake of the version before. The offset at code 0 of the trim bench's samples at ss_cold correlates at -0.41 with the old one, so only the spreads can be compared.

Figures of this version against the one before, every block extracted (`signoff sim signoff/comparator.toml BENCH --corner C`, `--samples 0` where no samples are named, and `signoff run signoff/bias.toml`):

| Figure | Corner | Before | After |
|---|---|---|---|
| supply, fast mode | tt | 53.27 uA | 50.82 uA |
| supply, low power | tt | 2.820 uA | 2.661 uA |
| bias bank on VDD, fast / low power (schematic, scratch deck) | tt | 7.00 uA / 424 nA | 4.54 uA / 265 nA |
| trim span, fast mode, 30 samples | ss_cold | 19.88 to 22.92 mV | 19.19 to 22.46 mV |
| trim span, low power, 30 samples | ss_cold | 21.92 to 27.58 mV | 20.43 to 26.69 mV |
| function errors | tt, ss_cold, ss_hot, ff_hot | 0 (CI run) | 0 |
| least saturation margin, rule violations | ss_cold | 59 mV, 0 (CI run) | 59.2 mV (XMSNKPC), 0 |
| least saturation margin, rule violations | ff_hot | 76 mV, 0 (CI run) | 76.0 mV, 0 |
| 20 mV delay, fast / low power | ss_hot | 57.6 / 724 ns (CI run) | 57.5 / 721 ns |
| residual, 30 samples a mode | ss_hot | 0.99 mV (CI run) | 0.99 mV |
| offset sigma, 30 samples | tt | 1.17 mV (CI run) | 1.83 mV (samples drawn anew) |
| bias_mode_ratio | four corners | 19.29 to 20.10 | 19.29 to 20.10 |
| bias block area | | 10,929 um2 | 9,459 um2 |

The low-power figure leaves 0.34 uA below the limit, or 0.18 uA once the hysteresis units are added. The fast-mode supply falls by 2.45 uA. The least trim span lost 0.7 mV, of which the base unit's -1.8% at ss_cold explains about 0.4 mV, and it keeps 1.2 mV above the 18 mV row.

## Hysteresis

HYST[1:0] moves 0, 6, 12 or 24 NMOS pull units between the folding nodes. Each unit is a 0.42/12 um NMOS that copies one DAC base unit (86 nA in fast mode and 6.4 nA in low power at tt), so the hysteresis follows the trim step over the corners and modes. With OUT low the units pull from FOLDN, which raises the trip point, and with OUT high from FOLDP, which lowers it. They pull from the node that the overdriven input leaves quiet, so the busy folding branch never loses current to them. The unit length gives the mirror 140 mV of overdrive at ss_cold in fast mode (a lone 0.42/12 um device at 86 nA), and its reference sits under a cascode on NCAS, so its Vds follows the folding node that the units see. The feed unit is dumped to VSS at 00, so PDAC's load never changes with the setting. Local NOR gates switch both steering devices off at 00.

The hysteresis bench measures each trip point by a ramp from its own side. With the setting on, it first finds the rising and falling trip points of an infinitely slow ramp from two operating points with OUT held low and held high. One transient then starts below the window, moves to 1.5 mV short of the rising point, ramps up at 0.2 mV a time unit to 1 mV beyond it, moves above the window and does the same downwards. The figures are the input where OUT crosses mid-supply on each fine ramp. Halving the ramps' rate and the step cap together moved each trip point by at most 0.08 mV at tt (extracted, `signoff sim signoff/comparator.toml hysteresis --corner tt` against a copy of the deck with both halved):

| Mode, HYST | Window | Window, halved | Operating points |
|---|---|---|---|
| fast, 00 | 0.410 mV | 0.257 mV | 0 |
| fast, 11 | 36.77 mV | 36.63 mV | 36.50 mV |
| low power, 00 | 0.251 mV | 0.153 mV | 0 |
| low power, 11 | 41.08 mV | 40.99 mV | 40.97 mV |

The window at 00 is the ramp's own lag, which shrinks with the rate, and the ramps end 0.1 to 0.3 mV beyond the operating points' trip points. The centre row takes both trip points from the operating points alone, which gives midpoints within 0.007 mV of the trip point at 00 at tt, and costs a few seconds on each of the 30 samples. A first version of the bench found each trip point with a coarse ramp and then a fine one in four transients, each starting from its own operating point; every operating point of the extracted comparator needs gmin stepping, and with a step cap of a hundredth of a unit the bench took 51 s a run. With the operating points as the coarse estimate, one transient and a cap of a tenth of a unit it takes 8 to 18 s, with the same windows within 0.1 uV. In the first CI run the planted fault that inverts the steering made each faulty run oscillate through its ramps for minutes; where the held operating points already show the rising point more than 0.1 mV below the falling one, the bench now gives that dead band as the window and runs no transient.

Five things failed on the way.

- The rule checker took the outputs of the decode NOR and NAND for analog nets, so the pull units showed as a live mirror at 00 with 15 violations. Its walk from a gate's output through the series stack came back to the output itself, which drives gates, and gave up. A walk that returns to a net already seen now goes on, and a rules test (`stacked_gates`) covers it.
- With the steering driven from OUT alone, the rules bench's first operating point at tt in fast mode found the servo's outer solution (the input 0.9 V low and MID at a rail), although nothing pulled at 00. Newton's trial points with OUT between the rails turned both steering devices half on and shorted the folding nodes. The NOR gates now hold both off at 00, and the benches' operating points at 00 are as before.
- With HYST at 11, a servo operating point never converged at cm 0 in low power: the servo and the hysteresis make a relaxation oscillator, and ngspice's transient operating point ran for over ten minutes. Every bench that needs the trip point in effect with the hysteresis on (rules, supply, delay, folding, stability, centre) holds OUT low through a 1 Ohm source while the servo settles, where OUT rests anyway with MID at mid-supply, and lets it go, or holds it in the state the input calls for, before anything else.
- The reference cascode was drawn 2 um long so that its current density matched the folding cascodes', but the rule checker groups it with them, whose length is 1 um, and flagged unequal lengths. It is 1 um now; its reference then sits about 30 mV above the folding node in fast mode, well within the rules' 100 mV.
- Drawn, the hysteresis added the steering devices and about 75 um of track to each folding node, and the clamp loop's peak at ff_hot rose to 1.301 in fast mode with HYST at 00 (1.309 at 11). The gate capacitor on MIRR is now 15/4 um (about 0.45 pF), which brought the peaks to 1.276 and 1.289 (`signoff sim signoff/comparator.toml stability --corner ff_hot`), and the 20 mV delay at ss_hot, cm 0.6 moved from 57.6 ns (the previous CI run) to 58.6 ns (`signoff sim signoff/comparator.toml delay --corner ss_hot`).

The model bench's hysteresis figures failed once more. Under the planted fault that swaps the second stage's bias pins, the servo finds no trip point in low power at ff_hot, and the bench stopped there, so the fault counted as a crash rather than a catch. A mode whose servo is lost now prints no hysteresis figures, which leaves its row without a value (a failure in a normal run), and the delay figures stand (`model_delay` 97.3% under the fault at ff_hot, `signoff sim signoff/comparator.toml model --corner ff_hot` on a patched copy).

## Folding branch under overdrive

Our row holds each folding cascode to a quarter of its balanced current at 100 mV of overdrive either way, codes -15 and +15, HYST 11. At code -15 and 100 mV above the trip point the FOLDN branch carries the sink less the whole tail and the whole DAC, while its balanced current includes half the pull units' current. In fast mode it keeps 0.39 to 0.45 of it, but in low power, where the DAC is a larger part of the tail (k of 0.6 against 0.45), it keeps 0.248 at tt, 0.227 at ff_hot, 0.271 at ss_cold and 0.338 at ss_hot (schematic, `signoff sim signoff/comparator.toml folding --schematic`). The pull units themselves take nothing from the busy node.

Attempt 1 cut the low-power DAC only, by narrowing the low-power unit of the DAC reference sink (XMSNKD3) from 1.2 um to 1.0 and 0.8 um. At 1.0 um the branch kept 0.269 at tt and 0.248 at ff_hot, and at 0.8 um (with ff_hot left out, its run did not converge before the bench's operating points held OUT) 0.282 at tt, 0.305 at ss_cold and 0.371 at ss_hot, but the low-power trim span at ss_cold fell from 23.03 to 20.19 mV on the nominal schematic (`signoff sim signoff/comparator.toml trim --corner ss_cold --schematic --samples 0`), which on the mismatch samples (least 20.43 mV at 1.2 um) would leave the locked 18 mV floor without margin. The sink stays at 1.2 um.

Attempts 2 and 3 gave the folding sinks more current instead, on a copy of the schematic netlist in which both modes' sinks grew (an LP-only unit would need a switched gate line from the bias block). With a ninth 3 um finger a side (12.5% more) the branch kept 0.368 at tt and 0.354 at ff_hot in low power, but the low-power supply with HYST at 11 rose to 3.036 uA at tt, over the specification's 3 uA. With 3.15 um fingers (about 5% more) it kept 0.318 and 0.297, and the supply with HYST at 11 was 2.936 uA in low power and 55.05 uA in fast mode (`signoff sim signoff/comparator.toml folding --schematic --at fast=0` at tt and ff_hot, `supply --schematic --at hyst=3` at tt). That meets both rows, but leaves the low-power supply 2% under its limit, which the plan asks us not to do, and every row rests on the sinks, so it was not taken. The row stays pending with its best figure, 0.240 at ff_hot in low power (CI run of the version with the low-power lift), after three recorded attempts. A 5% larger sink would be the fix if another 0.1 uA of low-power current can come down elsewhere.

## Model delay law fitted at one overdrive

The model stated the delay as t0 + Q/(gm x overdrive), with Q from the core's step to 20 mV, so it met the transistors at 20 mV and nowhere else. At tt in fast mode it gave 479 ns at 1 mV against 278 ns and 34.8 ns at 100 mV against 40.0 ns, and in low power 5.42 us at 1 mV against 3.61 us (the CI run's parameters against this version's transistors in the model bench). Block steps at 1, 5, 20 and 100 mV at tt, in a copy of the model bench's core deck that also timed OUTA's crossing of the back end's threshold, showed why. The charge that takes OUTA from its clamp to that threshold (the time to the crossing times the pair's current) is 21 fC at 1 mV and 96 fC at 100 mV for OUT's rising edge. At 1 mV the upper clamp itself pulls OUTA down by 140 mV in the first 10 ns, while at 100 mV the current into OUTA lags the pair by a few nanoseconds, because the folding nodes must move first. OUT's falling edge goes as the current to the power 0.6 over the whole range, because OUTA leaves the lower clamp with FOLDP pulled down and its cascode in triode, so the current into OUTA builds up with FOLDP instead of stepping. The pair's large-signal current (a tanh that saturates near the tail current) matters only at 100 mV.

We tried four laws on those block delays. Fitted through 1 and 100 mV, t0 + Q/I with the tanh current missed 5 and 20 mV by up to 37%, and an exponential clamp with OUTA's capacitance and a lag missed OUTA's rise from the lower clamp by 29% at 20 mV. A second integrator for the back end met the rising edges within 4% but the falling ones no better than 16 to 22%. A current that follows the pair's with a time constant tau into a clamped charge Q, with a fixed back-end delay t0, met both edges in both modes within 5.3%. The model now has that law, with its own t0, Q and tau for each edge from block steps at 1, 20 and 100 mV. Checked between and below those points at tt, it is 7.6% fast at 5 mV and 5.7% slow at 0.4 mV in fast mode, and 2.8% fast and 5.2% slow in low power, where the old law was 15% and 115% slow, and 17% and 75% (transistors stepped from an operating point as in the model bench, cm 0.3).

At ff_hot the fast falling edge is flatter still (218, 53 and 26 ns at 1, 20 and 100 mV), and no t0 of at least zero takes the law through all three. The law then goes through 1 and 100 mV with the t0 that brings it closest at 20 mV, 5% fast there. Tau runs up to 8.9 us and Q down to 0.27 fC, the limit in which the current into OUTA is still ramping when OUT switches. The slower edge at 20 mV is the rising one, which the law meets, so the locked figure is not affected.

## Model woken by its own inputs

The new law has no closed-form time, so the model moves its state on in closed form from one event to the next: a change of any input, or the time at which q reaches zero or a clamp under the present drive, which it finds by bisection before and after the moment at which its current changes sign. Two faults came with that. Woken by a change of TRIM, the model read the trip point through continuous assignments that Icarus had not updated yet, so it kept the old drive and the logic bench's searches ended on wrong codes. It now reads its ports directly. And in the logic bench FAST was still unknown when the model started, so its clamps and charge were zero and it woke every picosecond without moving, which filled 1.5 GB in ten minutes without advancing the bench's clock, so the cycle limit never came. The model now starts once FAST is known and takes an unknown FAST as low power.

## Late model's answers in flight

The logic bench holds the model that is not in use in low power, where it still follows the inputs. The late model's low-power t0 is 18 us, so answers that it had scheduled during the main model's searches were still arriving when the bench switched to it in fast mode. Once the new HYST cases had moved the timing, the first late case found code +4 instead of +1 (offset -1.138 mV). The old model had the same hazard. The bench now waits the selected model's low-power t0 and one low-power period before its first case.

## Planted fault voided by the new steps

With the second stage's bias pins swapped, the planted fault for the model row, the comparator has no trip point in low power at tt and ff_hot, and the servo of the bench's new low-power steps lost MID and stopped the run. That would have voided the locked figure as well, so the fault would count as a crash again. A mode whose servo finds no trip point now counts its edges as missing, as a missing edge already did, and the fault is caught at 96.8% (tt) and 97.3% (ff_hot), with every new figure a lower bound of 72% or more (`signoff sim signoff/comparator.toml model --corner C` with the fault's patch applied to a working copy).

## Model bench time

The bench now runs twelve block steps (three overdrives, two edges, two modes) and eight transistor steps beside the delay bench's 20 mV timeline, which it keeps for the locked figure. Each step starts from an operating point 100 mV beyond the trip point and runs only over its own window, with the step capped at 2 ns in fast mode and 40 ns in low power, as in the delay bench. The back end's ramps are gone, since the block steps time OUT directly. A run at tt took 77 s before and 105 to 114 s after (`signoff sim signoff/comparator.toml model --corner tt`, three runs on a machine shared with other jobs). Halving the cap moved every parameter by at most 1.5% and every delay by at most 0.2% at tt:

| Figure | 2 ns cap (40 ns in low power) | 1 ns (20 ns) |
|---|---|---|
| model and transistors, fast, 20 mV | 52.40 / 52.96 ns | 52.37 / 52.96 ns |
| model and transistors, fast, 1 mV | 275.3 / 277.7 ns | 275.4 / 277.8 ns |
| model and transistors, fast, 100 mV | 39.57 / 39.96 ns | 39.58 / 39.96 ns |
| model and transistors, low power, 1 mV | 3598 / 3610 ns | 3602 / 3610 ns |
| model and transistors, low power, 20 mV | 688.6 / 690.6 ns | 688.6 / 690.8 ns |

## Reference lift at the high resistor corner

`make crossings` had no run at ff, -40 C and 1.98 V with the high resistor and capacitor corners. There, in low power, the folding sinks sat at 132.3 and 134.6 mV of Vds and the NBIAS reference units at 242.5 mV, 110.2 mV apart at code 0 (104.4 mV at codes -15 and +15, 114.2 mV with HYST at 11) against the rules' 100 mV, at both common modes (rules bench, every block extracted, `signoff sim` on the crossings configuration). The decisions were right. The reference units' Vds is set by the lift of RLVL, the high-po resistor that carries IBIAS from the cascode gate to NBREF, so it follows the resistor corner. The folding node is set by the NCAS stack, which does not, and in low power it is lowest on fast transistors at -40 C. The high resistor corner adds about 50 mV to the lift, and the low one takes the gap there down to 61.6 mV. Over the four locked corners and the nine crossings the reference sat 8 to 114 mV above the low-power folding sinks, and 38 mV below to 82 mV above them in fast mode.

A shorter resistor would lower the reference in fast mode too, where the reference unit has the least margin of any device at ff_hot (76 mV), and a higher low-power folding node would take the input pair's margin at ff, 85 C, 1.62 V (53 mV) and at fs, 85 C, 1.98 V below where they stand. The lift is therefore cut in low power only. RLVL is now three of its four 53.75 um segments, and the fourth, RLVLS, next to NBREF, is shorted in low power by MSWLN, a 2/0.15 um NMOS with its gate on FASTB. At tt the lift is 218 mV in fast mode and 164 mV in low power, and fast mode keeps every operating point it had. With the same runs, the reference now sits 34 mV below to 64 mV above the low-power folding sinks, 60.0 mV above them at this crossing (63.9 mV with HYST at 11), and the low-power half of the sf, -40 C, 1.62 V crossing, which missed by 4.5 mV, meets the rules too.

The first cut shorted RLVLS with a minimum transmission gate like the bias block's other mode switches. At ss_cold it left 22.9 mV of the segment's 58 mV, because its NMOS has little overdrive with NBREF near 0.6 V at 1.62 V and -40 C, and its PMOS none. The rules held, but the lift then depended on the switch. The lone 2 um NMOS leaves 0.4 to 2.2 mV over seven corners (a scratch deck after `bench/bias.sp`, block extracted, not committed).

The low-power sinks of the bias bench now sit nearer their reference's Vds and carry a little more, so `bias_mode_ratio` fell from 19.29 to 19.15 at ss_hot, and the low-power supply at tt rose from 2.668 to 2.681 uA (2.832 uA with HYST at 11). The folding branch keeps 0.2404 at ff_hot in low power (0.2314 before) and 0.2558 at tt (0.2469). The bias block grew from 9,459 to 9,698 um2, for an eighth track in its middle channel and the switch, which stands in its own ring beside the NCAS cascode copy. The extra devices shift every later mismatch draw, so the samples of this version are drawn anew and compare with their namesakes only as spreads: the offset sigma is 1.73 mV (1.61 before) and the least trim span 18.5 mV at ss_cold in fast mode (19.0), while the nominal trim run there gives 20.497 mV before and after (`signoff sim signoff/comparator.toml trim --corner ss_cold --samples 0 --at fast=1`). The figures of this version are the CI run's.

## Departures from the plan

These follow from the failures above or from the plan's own numbers. The first two change the block ports.

| Change | Reason |
|---|---|
| The trim DAC takes its own source gate line PDAC from the bias block, and `bias` and `core` carry it | the DAC must scale differently between the modes from PBIAS, which scales by 20; a 1.2 um unit switched in for low power beside a whole and a 0.89 um unit sets the ratio (13.4 at tt) |
| The output buffer takes PCAS as well as PBIAS | its starving device is a mirror output and needs a cascode to keep the bank's Vds |
| NCAS and PCAS come from a copy of the cascode over a mode-switched triode device | a replica sink gated by NBIAS would have to run in triode, out of saturation |
| The dump node is a diode-connected device | a follower replica ran dry in low power (see above) |
| The trip point comes from a servo operating point, not a DC sweep | the same value at a sixth of the run time |
| The output inverter of the buffer is starved from the bank too | unstarved, it conducted straight through at the trip point (see above) |
| The DAC's switches and local inverters are 0.26 um long | the kit's generator interleaves the gate contacts of shorter multi-finger devices |
| A tied-off unit (MUCD) shares the half-step unit's drain stripe | pairs of units share drain stripes in the unit row |
| The input pair is drawn as 32 fingers of 10 um a side and the folding sinks as 8 fingers of 3 um | four 80 um segments a side in the common-centroid cross, and an ABBA ABBA row of sinks |
| A search ends 14 to 15 periods after cal_start rises, not 12 | two-flop synchronisers on cal_start and trim_load and a synchronised reset release, from the review of the search logic |
| The model's current follows the pair's tanh current with a lag tau into a clamped charge Q, after which OUT switches t0 later, and each edge has its own t0, Q and tau from block steps at 1, 20 and 100 mV | t0 + Q/(gm x overdrive) with Q from the 20 mV step was 72% slow at 1 mV (see Model delay law fitted at one overdrive) |
| The load cascodes are 20/0.5 um and a 15/4 um low-Vt gate capacitor (MCAPM, about 0.45 pF) sits on the mirror gate | the clamp loop's sensitivity peak, which the hysteresis' wiring on the folding nodes raised again (see Clamp loop at its stability bound and Hysteresis) |
| The second stage's threshold spans 0.42 to 0.69 V, not 0.45 to 0.7 V | one common-source device spreads by 0.27 V over the modes and corners (see above) |
| The bias is drawn as planned, without a reference whose Vds follows the folding node | three attempts at one met neither skew crossing whole without taking a locked corner below its margin (see Crossings) |
| The search runs at the default reltol, the other time benches at 1e-4 | its codes and trip points do not move with the step, and the search is half of CI (see Time step) |
| The Schmitt trigger's switching points both lie below mid-supply, not on either side of it | a stage starved from PBIAS alone can rest only at VSS with MID at mid-supply (see Slow output edge) |
| The Schmitt trigger's feedback path is enabled by IN through a copy of XMINV1N | it carries the starving current at the trip point and must draw nothing with MID at VDD (see Slow output edge) |
| Every mirror output of the bias block and the core's folding sinks sit on one filtered line, NBIAS, behind RFILT (1 MOhm) and MCAPN from the reference node NBREF | the bias lines arrived in the wrong order after a change of FAST and swung OUT across (see Mode changes) |
| The 19 switched reference units keep their cascode gates on IBIAS in both modes, with no transmission gates | the switched cascode gates kicked IBIAS at a change of FAST (see Mode changes) |
| MSWLN shorts the level resistor's segment next to NBREF in low power, so IBIAS flows through a switch, where the plan switches gates only | the lift follows the resistor corner and the low-power folding node does not, so the full lift put the reference 110 mV above the folding sinks at ff, -40 C, 1.98 V (see Reference lift at the high resistor corner); the switch sets no current, and it moves the lift by 2.2 mV at most |
| The hysteresis' feed unit is dumped to VSS at 00, where the plan switched the pull units' gates off only | PDAC's load then never changes with the setting, and the units' gates are off all the same |
| The steering devices are driven by NOR gates of the decision and the setting, not by OUT's inverter alone | with both on at 00, Newton's trial points shorted the folding nodes and the servo benches found a false operating point (see Hysteresis) |
| The benches hold OUT in its state through a 1 Ohm source while a servo finds a trip point with the hysteresis on, where the plan set OUT low by a nodeset | a servo around the hysteresis oscillates in ngspice's transient operating point, and a nodeset did not stop it (see Hysteresis) |
| The centre row takes both trip points from operating points with OUT held, not from ramps | the trip points of an infinitely slow ramp, at a tenth of the run time on the 30 samples (see Hysteresis) |
