# Sizing-rule checker

`sizing_rules.tcl` checks every current mirror, cascode and differential pair of the comparator at its balanced trip point. It reads the expanded ngspice listing and an operating-point table of every MOSFET, finds the building blocks from connectivity alone, and prints the least saturation margin and the number of rule violations. Because nothing depends on device names, the extracted core, whose devices are renumbered and may have drain and source swapped, is checked the same way as the schematic.

The recognition follows "The Sizing Rules Method for CMOS and Bipolar Analog Integrated Circuit Synthesis" (Massier, Graeb, Schlichtmann): building blocks from connectivity (section III), a dominance order for devices that fit more than one block (section IV), and the CMOS rules (section V).

The checker is split by what it does: `sizing_rules.tcl` takes the options and runs each table, `read.tcl` reads the listing and the operating-point tables, `recognise.tcl` finds the logic nets, switches and building blocks, and `judge.tcl` applies the rules and writes the report.

## Inputs

The rules bench holds the comparator at its trip point and writes the listing once and an operating-point table at each of the trim codes 0, +15 and -15 into its run folder:

```
listing expand > listing.txt
set altshow
op
show m : vds vgs vth vdsat id gm > op_zero.txt
```

The DAC units sit on the dump node at code 0, so only the steered codes show the folding nodes and the DAC cascodes as they are in use. Between the tables the bench alters the sources behind TRIM[3:0] and TRIM[4] and runs `op` again, so the servo finds the trip point anew at each code. A table is written only while the servo holds, and a missing table fails the check.

Lengths come from the listing, polarity from the `.model` cards there, and voltages and currents from the tables. ngspice's BSIM4 reports PMOS values multiplied by the device type, so they are positive in normal operation. A device whose Vds is reversed is turned round before anything else is done, and its Vgs is then taken from the drawn drain.

## Running

```
tclsh rules/sizing_rules.tcl -dir RUNDIR -scope xdut -supply vdd -supply 0 \
    -logic fast -logic trim0 -logic trim1 -logic trim2 -logic trim3 -logic trim4 -logic center -fast 1 \
    -op -15=op_minus15.txt -op 0=op_zero.txt -op +15=op_plus15.txt
```

As a sign-off post script the run folder and mode come from `SIGNOFF_DIR` and `SIGNOFF_FAST`, so `-dir` and `-fast` can be left out.

| Option | Meaning |
|---|---|
| `-dir` | run folder holding the inputs, default `$SIGNOFF_DIR` |
| `-scope` | instance path of the circuit under test, for example `xdut` |
| `-supply` | a supply net, repeated for each (ground is `0`) |
| `-logic` | a net driven by logic from outside the scope, repeated for each |
| `-fast` | 1 in fast mode, 0 in low-power mode, default `$SIGNOFF_FAST` |
| `-listing` | listing name if not `listing.txt` |
| `-op` | an operating-point table as `CODE=FILE`, repeated for each trim code, or a lone `FILE` without a code (default `op.txt`) |
| `-report` | recognition report, default `sizing_rules.rpt` in the run folder |

Each table is judged on its own, with recognition redone from the start, because the switch states follow the code. Several tables must each carry a code, and no code or file may be given twice.

Net names are the listing's: top-level nets keep their own names and internal nets carry their instance path (`xdut.xcore.foldp`).

## Recognition

Only devices under the scope are looked at. Nets are first sorted into supplies and logic. A net is logic when it is given with `-logic`, or when it is the output of a static CMOS gate whose inputs are all logic, which we find by walking from the net through the channels of the devices on it. Local inverters and gates, such as those driving the DAC's steering switches, therefore need not be named.

A device whose gate is on a logic net is a switch and carries no rule. A switch that conducts (Vgs above half its threshold) joins its drain and source nets for everything that follows. In low-power mode a mode switch that passes the reference node NBREF to the gate line of the switched reference units puts them in the reference's mirror. In fast mode the switch that pulls that line to VSS leaves the units with gate and source on one net, and they are reported as disabled. A device with its gate on a supply that keeps it off is reported as tied off. A device with its drain and source on one net carries no channel current. It is a gate capacitor (the one on the load mirror's gate, which damps the clamp loop) and is reported as such.

A resistor network joins a net to its bound when the net can carry no DC current. The bounds are the nets with a MOSFET channel or any element but a capacitor or resistor on them. Nets between the bounds that reach only one bound through resistors drive nothing but gates, so they sit at the bound's voltage and are joined to it. The bias block's filter between the NBIAS reference node and the folding sinks' gate line thus leaves the sinks in the reference's mirror, while the level resistor, which carries IBIAS between two bounds, keeps the cascode gate apart from the reference node.

An extracted netlist splits a multi-finger device into parallel devices with the same drain, gate and source. Such fingers (same polarity, base model and length) count as one device, which the first of them by name stands for; the others are listed as its fingers in the report. Without this a lone diode drawn in four fingers, such as the DAC's dump diode, would read as a mirror of four references.

Then the building blocks are found in this order:

1. A current mirror is two or more devices of one polarity with a common gate net and a common source net, at least one of them a reference. A reference is diode-connected, or it is the lower device of a low-voltage cascode branch, whose cascode has its drain on the mirror's gate net.
2. A clamp is a diode-connected device that is in no mirror, whose source is not a supply, and which carries less than 1 % of the largest current of the other channels on its drain and source nets. It carries no rule. The output clamp of the preamp carries at most a few nanoamperes at the trip point, against several microamperes in the folding sink beside it. A live bias diode carries the whole current of its branch, so it is never a clamp, even in weak inversion where its Vgs is below threshold (the NCAS diode in the bias cell at the slow, cold corner, or most devices in low-power mode). A diode with no other channel on either net is not a clamp either, because there is nothing to compare it with.
3. A differential pair is two gate nets sharing one source net that is neither a supply nor logic. Mirror members, clamps and diode-connected devices are left out, because a mirror dominates a pair in the method's order. More than two gate nets on one source are reported as uncertain and carry no rule.
4. A cascode group is the devices of one polarity with a common bias gate whose sources sit on the drains of one mirror. In the comparator we expect the folding cascodes, the load cascodes, the tail cascode and the DAC cascodes to fall here. The diode-connected top of a replica stack falls in the same group when it sits on a mirror drain, which is what we want, because it must match the cascodes it biases.

Devices left over carry no rule and are listed in the report.

## Rules

| Rule | Applies to | Bound |
|---|---|---|
| equal lengths | every member of a mirror or cascode group, both halves of a pair | exact |
| saturation margin, Vds - Vdsat | every member of any group | at least 50 mV |
| Vds difference | each mirror output against its references, the two halves of a pair | at most 100 mV |
| overdrive, Vgs - Vth | mirror members in fast mode | at least 100 mV |

## Results

Each violation is printed on its own line with its trim code, then the device holding the least margin, and the two figures follow. `margin_mv` is the least margin over all tables and `violations` the sum over all tables, so a slip seen at every code counts once for each:

```
violation at code 0: mirror xdut.xm1 xdut.xm4: unequal lengths 2 and 3
violation at code +15: mirror xdut.xm1 xdut.xm4: unequal lengths 2 and 3
least margin 318.579 mV on xdut.xm2 at code +15
margin_mv = 318.579
violations = 2
```

With a lone table the code is left out of these lines. Violation lines never take the form `name = number`, so sign-off does not read them as figures. The report in the run folder has a section for each code, listing the logic nets, every switch and join, the excluded devices (each clamp with its current against the largest one beside it), each group with its members, and a table of Vds, Vdsat, margin, overdrive and drain current for every rule-bound device. A summary of the least margin and the violations at each code closes it.

The checker exits with 1 and prints no figures when an input file is missing or empty, a line cannot be read, a device has no `id` or another of the five values, a device of the listing has no operating point in some table or the reverse, a table and the listing name different models, a supply or logic net is connected to nothing, nothing lies under the scope, no group is found in some table (the report is still written), or an option is missing or wrong. An internal error exits with 2.

## Tests

`make rules-test` runs small decks from `tests/cases/rules` through ngspice under `$(BUILD)/rules-test`, runs the checker on each, and prints one line per case and `failures = N`. It needs ngspice and `PDK_ROOT`, and a case that cannot simulate fails. The garbled-input cases copy a clean run and change one line of it.

| Deck | What it shows |
|---|---|
| `clean` | wide-swing cascode mirror, cascode group and PMOS pair with no violation and a margin of 212.562 mV from `op.txt` |
| `clean_extracted` | the same circuit renumbered with drain and source swapped on three devices, with the same result |
| `unequal_length`, `pair_triode`, `vds_mismatch`, `low_overdrive` | one failing case for each rule, and the overdrive rule in fast mode only |
| `margin_first`, `margin_last` | the least margin found when its device comes first and when it comes last |
| `exclusions` | a derived logic net, switches on and off, a switched-in unit, a disabled unit and an off clamp on a mirror drain |
| `weak_cascode` | a classic cascode mirror at 50 nA, whose upper diode is below threshold and must stay in the cascode group (with an unequal length or a squeezed margin planted on it), and an off clamp on its output |
| `codes` | three tables of one mirror with unequal margins, given in both orders and with a tie, and a missing, empty or garbled table |
| `steered` | three tables at different switch states, with no violation in the first, one in the second and two in the third |
| `fingers` | a mirror and a lone diode drawn as parallel fingers, one of each pair turned round, which must read as one mirror and one ungrouped device; a finger of another length must still break the equal-length rule |
| `gate_line` | a reference with a level resistor and a filter to its outputs' gate line, which must read as one mirror with the level resistor's top as the cascode gate; the same with a current element on the gate line, which must keep the outputs out of the mirror; and a garbled resistor card, which must fail |
| `bank_fast`, `bank_lp` | a two-unit wide-swing reference with one unit switched by the mode on both gates |
| `no_group` | a lone device, which must fail |
