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

Outside the locked corners, at ff, 85 C and 1.62 V in low power with the inputs at 0 V, the input pair had a saturation margin of 25 mV. Its body sits at VDD, so at the low supply the body effect is smaller, the pair's source drops to 0.30 V, and the folding node (then 0.22 V) left it too little. The lower half of the NCAS stack's low-power triode device is now 0.42/4 um instead of 0.42/15 um, which brings the low-power folding node down by about 0.04 V. The pair keeps 58 mV there, and the switched reference units stay within 80 mV of the folding sinks' Vds on ss_cold. `make crossings` runs the rules, function and trim benches at this and three more crossings.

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

## Crossings

`make crossings` runs the rules, function and trim benches at four crossings of the ranges that the locked corners leave out. After the change to the NCAS stack above, every row held there on the schematic:

| Crossing | Least saturation margin | Sizing-rule violations | Function errors | Least trim range |
|---|---|---|---|---|
| ff, 85 C, 1.62 V, low R and C | 58.1 mV | 0 | 0 | 26.9 mV |
| ss, -40 C, 1.98 V, high R and C | 69.3 mV | 0 | 0 | 18.7 mV |
| ff, 85 C, 1.98 V, high R and C | 88.5 mV | 0 | 0 | 26.6 mV |
| ss, -40 C, 1.62 V, low R and C | 60.8 mV | 0 | 0 | 18.9 mV |

## Departures from the plan

These follow from the failures above or from the plan's own numbers, and change the block ports.

| Change | Reason |
|---|---|
| The trim DAC takes its own source gate line PDAC from the bias block, and `bias` and `core` carry it | the DAC must scale by 15 between the modes while PBIAS scales by 20; a half-unit sink switched in for low power sets the ratio |
| The output buffer takes PCAS as well as PBIAS | its starving device is a mirror output and needs a cascode to keep the bank's Vds |
| NCAS and PCAS come from a copy of the cascode over a mode-switched triode device | a replica sink gated by NBIAS would have to run in triode, out of saturation |
| The dump node is a diode-connected device | a follower replica ran dry in low power (see above) |
| The trip point comes from a servo operating point, not a DC sweep | the same value at a sixth of the run time |
