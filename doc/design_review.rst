Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults they could show. The table keeps each finding, how the plan or the design answers it, and what covers it now. "The CI run" is ``.ci/run`` on a clean clone of this version, which runs ``signoff run`` on ``signoff/comparator.toml`` with every block extracted from its layout, and on each block's own configuration. Tables of later reviews name their own runs where they differ.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Residual in fast mode at tt, ss_hot and ff_hot: the search kept the largest code below zero, so the residual reached a whole step (2.05 to 2.16 mV), and about 7% of samples missed 2 mV.
     - high
     - A half-step unit steered against the sign while the search runs (CENTER) centres the residual, and the DAC scales by 15 with the mode, so the largest step (range / 15, trim bench in the CI run, 30 samples) is 1.8 mV fast and 2.2 mV in low power at ff_hot. The bench prints the absolute residual.
     - ``residual`` row (240 runs, worst 1.00 mV in the CI run); Icarus test cases at offsets just below and above each step boundary
   * - 2
     - ``trim_search`` judged a trial with the comparator's answer to the previous trial; at ff_hot a -10 mV offset ended at +8.4 mV.
     - high
     - The decision register is the synchroniser's second stage: it takes at edge k+2 the sample the first flop took at edge k+1, with no register in between.
     - Icarus test with a comparator stand-in that answers 0.9 and 0.95 of a period late (256 searches); ``residual``
   * - 3
     - Saturation margin of the folding sinks at ff_hot, cm 0, fast mode (15 to 45 mV), and 42 mV in low power at ss_cold from a PTAT cascode bias.
     - high
     - NCAS comes from a copy of the folding cascode stacked on a triode device whose strength changes with the mode. The folding node sits at 0.23 to 0.31 V fast and 0.15 to 0.20 V in low power over the corners.
     - ``saturation_margin`` at cm 0 and 0.6, both modes, every corner (worst 59.2 mV in the CI run)
   * - 4
     - Power-up: with every cascode bias fed by the bank, NCAS at 0 V kept the bank off, and an ideal IBIAS source then drove its pin far above VDD.
     - high
     - The reference cascode gate is IBIAS itself, lifted above NBIAS by IBIAS through a poly resistor, so nothing loops through the bank. The bench source is clamped to VDD.
     - ``function`` row, which powers up from all-zero nodes with a VDD ramp at every corner
   * - 5
     - Sizing rules in one mode: gating only the lower reference devices left the reference cascode at one current while the outputs changed by 20.
     - medium
     - The reference is 20 units, each with its own cascode, and both gates of 19 units are switched together.
     - ``sizing_rules`` in both modes at every corner (0 violations in the CI run)
   * - 6
     - Delay after a 100 mV overdrive: one side's pair current plus DAC share exceeded a 12 uA sink, so a folding branch shut off and its recovery was missing from the delay budget.
     - medium
     - Each sink carries 16 uA in fast mode, more than the 12 uA tail and the 2.7 uA DAC together.
     - ``delay_fast`` and ``delay_lp``, stepping from 100 mV on the other side
   * - 7
     - The delay bench stepped back to 100 mV overdrive, so the falling 20 mV edge was never measured.
     - medium
     - The bench steps from 100 mV below to 20 mV above the trip point and from 100 mV above to 20 mV below it, and reports the worse edge.
     - ``delay_fast``, ``delay_lp``; the bench's own test with unequal edges in both orders; ``model_delay``, whose transistor run takes the same two steps
   * - 8
     - Speed budget: unclamped, the preamp output swings 1.5 V, so a 0.6 mV decision took 0.94 us of the 1 us search period.
     - medium
     - OUTA is clamped on both sides: a diode into FOLDN, which cuts the mirror input, above the trip point and a follower from NCAS below it. In the CI run the 20 mV delay is 55 ns at tt and the 0.4 mV decision 519 ns at tt and 618 ns at ss_cold, inside the 1 us period but beyond the half period the plan aimed at.
     - ``delay_fast``, the delay bench's 0.4 mV figure, ``residual``
   * - 9
     - CI time: the low-power search was feared to cost 15 to 130 s a run, 120 runs in all.
     - medium
     - The found code is judged by a servo operating point with the code forced, and the DAC groups are single devices. On the extracted core one calibration run, search and trip point in one ngspice run, takes 8.4 s at ss_hot in low power timed alone. The whole CI run, with the model, drift, logic and flow benches and every block drawn, took 13 min 25 s on one eight-core machine and 23 min 18 s and 24 min 5 s on another, with the same figures (see the design notes on CI time).
     - CI wall time, in the closing record of each change
   * - 10
     - DAC nonlinearity: offset-binary steering put the major carry at code 0, where most samples land.
     - medium
     - The DAC is sign-magnitude; unselected units go to a dump node, and each unit keeps its Vds behind its own cascode. The worst carry (7 to 8) sits about 11 mV out. Units are 14 um2.
     - ``residual``, ``trim_span``, ``function`` (mode changes)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - One trim code kept for both modes. The offset moves between modes, so a code found in fast mode can leave more than 2 mV in low power. Simulated: over the 30 offset samples at tt the offset moved by up to 0.75 mV (0.35 mV rms) between modes, against a half step of up to 0.96 mV.
     - medium
     - Each mode has its own code. The datasheet tells the tester to store both and the user to load the matching one after every change of FAST.
     - ``residual``, which searches afresh in each mode; the datasheet
   * - 2
     - The residual is a signed trip point held only to an upper limit, so a search that always ended at -15 would pass.
     - high
     - ``residual_mv`` is the absolute trip point at the found code, and the bench also prints the code and the signed trip point.
     - the bench tests feed a trip point of -3 mV and expect 3 mV; ``model_delay`` prints the absolute error, and its tests feed a model faster than the transistors and expect a positive error
   * - 3
     - A ``cal_start`` held high past ``cal_done`` started a second search on the live input.
     - medium
     - A search starts only on a rising edge of ``cal_start`` seen while idle.
     - Icarus test case that holds the request high past ``cal_done``

Review of the first cut
-----------------------

The first cut met every transistor row on the schematic at the four corners. A review then read its netlists and waveforms and ran benches of its own, and each finding below comes with the case it measured. Figures after the fixes are from the CI run of this version, with the core extracted from its layout, unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Trim span on mismatch samples: at ss_cold in fast mode the 30 samples gave 17.57 to 20.35 mV, and 5 of 240 runs over the corners and modes fell below 18 mV, because the DAC's full scale rested on three small reference sinks.
     - high
     - Each half-width sink carried only 0.42 of a unit (narrow-width effect) on little area. The DAC reference now takes three whole NBIAS units in fast mode, and four plus a narrow one in low power, into a 35-unit PMOS reference. The nominal span at ss_cold is 20.4 mV fast and 22.4 mV in low power (trim bench, schematic).
     - ``trim_span`` on 30 samples at every corner in both modes (worst 19.9 mV, ss_cold, fast); ``residual`` for the larger step (worst 0.99 mV)
   * - 2
     - Supply current at the trip point: with the first buffer node at mid-supply the unstarved output inverter conducted, 14.5 uA at tt and 41.6 uA at ff_hot in low power and 60 uA at tt in fast mode.
     - high
     - The supply figure is the worst of three states (OUT low, OUT high, input held at the trip point). The output inverter is starved from one PBIAS unit with its PCAS cascode, on a low-Vt 8/0.35 PMOS whose body sits on its source so that it keeps headroom at ss_cold. The trip point is now the worst state at 53.3 uA fast and 2.82 uA in low power at tt, within 60 and 3 uA but above the plan's 45 and 2.3 uA. The output inverter's gate charge slows the fast 20 mV delay (worst 61.6 ns, ff_hot).
     - ``supply_fast``, ``supply_lp``; the supply bench's tests with each state the worst in turn
   * - 3
     - Stability of the clamp loop (OUTA, clamp, FOLDN, folding cascode, load mirror) was estimated, not shown.
     - medium
     - A ``stability`` bench breaks the loop at the clamp's source by Tian's double injection, finding the clamp by its connections so that it serves the extracted core. The loop is a current loop through the 1:1 load mirror whose gain sits near unity at low frequency (0.97 to 0.99 on the nominal netlists). On the nominal netlists it stays below unity, but on mismatch samples it can cross, so a phase margin is defined on some samples and not on others. The row was restated as the peak of 1/abs(1+T), and the loop was damped to meet it (see the review of the signed-off version below).
     - ``clamp_stability`` at every corner in both modes; the loop-gain tests on loops with known margins and sensitivity peaks
   * - 4
     - Rules only at code 0: every DAC unit sat on the dump node, so a steered state was never checked, and the clamp class (Vgs below Vth) swallowed live bias devices in moderate inversion (the NCAS diode at ss_cold).
     - medium
     - The rules bench checks codes -15, 0 and +15 and prints the worst. Its servo splits the input about the common mode and settles the buffer node at mid-supply at every code. A clamp is now a diode that carries under 1% of the current beside it, and parallel fingers of an extracted device count as one device. No dump-node replica was built: the units' cascodes hold each unit's Vds within 3 mV between the dumped and steered states (tt, fast, extracted core).
     - ``saturation_margin``, ``sizing_rules`` at three codes; checker tests ``weak_cascode``, ``codes``, ``steered``, ``fingers``
   * - 5
     - Process skews sf and fs were never run.
     - medium
     - ``make crossings`` runs sf and fs at -40 C and 1.62 V and at 85 C and 1.98 V, with the rules, function and trim benches. Its figures are kept in the design notes.
     - ``make crossings``
   * - 6
     - Decision time at 0.4 mV overdrive: 520 ns of the 1 us search period at ss_hot in fast mode on the schematic, 698 ns with 50 fF more on OUTA and the folding nodes.
     - medium
     - Measured at every corner, with every block extracted in the CI run: at most 618 ns in fast mode (ss_cold, 0.62 of the period) and 9.1 us in low power (ss_cold, 0.46 of the 20 us period), so no capacitance was cut.
     - the delay bench's ``tpd04_ns`` at every corner

Review of the search logic
--------------------------

The review of the first cut also read ``trim_search`` against the way firmware drives it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ``trim_search`` took ``cal_start``, ``trim_load`` and ``trim_in`` straight from the pins and released its reset without synchronising it. Firmware drives them from its bus clock, so an edge near a clock edge could start a search with ``cal_busy`` set while ``trim`` and the cycle count kept their old values.
     - high
     - Two-flop synchronisers on ``cal_start`` and ``trim_load`` ahead of the edge detectors, ``trim_in`` captured on the synchronised load edge, and the reset asserted at once and released after two clock edges. A search now ends 14 to 15 periods after ``cal_start`` rises, two more than before, and the calibration bench runs 17 periods instead of 16.
     - ``logic_bench`` (requests at fixed-seed phases against the clock, latencies checked by edge count, ``trim_in`` changed right after its window), ``logic_reset``, ``make logic-test``

Review of the signed-off version
--------------------------------

The version that signed off the specification on the extracted core was read again before the other blocks were drawn. Figures after the fixes are from the CI run of this version, with every block extracted from its layout, unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Clamp stability restated. The row asked for a phase margin, which exists only where the loop gain crosses unity: it did not on the nominal netlists and did on 4 of 12 samples at ss_hot in low power. The pending row said the gain stays below unity, which is untrue on samples. Judged by the peak of 1/abs(1+T), the loop reached 1.42 at tt in fast mode (extracted core), above the 1.3 that keeps 45 degrees at any crossing.
     - medium
     - The row now holds the sensitivity peak, and the stability bench prints it with the gain margin and each crossing's phase margin, and fails when abs(T) at the top of the sweep is not below 0.05. The load cascodes are 20/0.5 instead of 40/1 (same density, a quarter of the gate area on LOADN and LOADP), and a 10/4 low-Vt PMOS gate capacitor on the mirror gate makes the mirror pole dominant. The peak is now at most 1.291 over the corners, both modes and the three overdrives of finding 18, and at most 1.296 on 12 samples at ff_hot (design notes, Clamp loop; datasheet, Characteristics).
     - ``clamp_stability`` at every corner in both modes; ``signoff sim ... stability --samples 12`` at ff_hot; the loop tests with known peaks
   * - 2
     - Comments and budgets disagreed with the currents. The folding sinks were said to carry 16 uA and the folding branches 10 uA, but a 3 um sink finger carries 2.17 times a 1.5 um NBIAS unit, so each sink carried 17.3 uA at tt and 18.1 uA at ss_cold (core alone drawn), and each branch 11.3 and 12.1 uA.
     - low
     - No device changed. The schematics' comments and the datasheet's current budget give the operating-point currents at the trip point (code 0, cm 0, every block drawn: 17.3 and 18.0 uA a sink, 11.3 and 12.0 uA a branch), with the real ratio where a mirror's fingers differ in width from its reference (the sinks, and XMSNKD5 at 0.42 of a unit). Every other mirror of the bias bank copies a unit of its own width.
     - the rules bench's operating-point tables at tt and ss_cold in both modes, extracted
   * - 3
     - Process skews. The sizing rules missed at sf, -40 C, 1.62 V (33.4 mV, 12 violations in fast mode) and at fs, 85 C, 1.98 V (27.1 mV, 6 violations in low power).
     - medium
     - Three recorded attempts on a bias whose reference Vds follows the folding node met the fs crossing or the low-power half of the sf one, but none met both without taking a locked corner below its least margin (design notes, Crossings). The fast-mode misses at sf are PMOS headroom, which no bias structure gives back. The bias is drawn as it stood, and both crossings stay pending with their best figures.
     - ``make crossings``; the pending list
   * - 4
     - Delays that depended on the time step. With its largest step at a 500th of its time unit, the delay bench gave 45.9 ns at tt in fast mode for the falling 20 mV edge, and 51.9 ns with the step 40 times shorter.
     - high
     - Every bench whose figure is a time runs with reltol 1e-4, at which halving the step moved every delay by less than 0.8% at the worst corner of each mode (0.13% and 0.26% on the 20 mV rows). With the Schmitt trigger in the buffer the low-power 20 mV delays moved by up to 3% again, and the time benches now also run with trtol 1, at which halving the step moves every delay by less than 0.2% at ff_hot and ss_hot. The model's back-end ramp takes a 2000th of its span. The search keeps the default reltol with steps of up to a fifth of a period between clock edges, because every code and trip point of 48 runs came out the same with both steps halved (design notes, Time step).
     - ``delay_fast``, ``delay_lp``, ``model_delay``, ``residual``; the convergence runs in the design notes
   * - 5
     - The supply plot drew the low-power curve against the fast-mode axis, so 53.5 read as microamperes of low-power current.
     - low
     - One row of panels a mode, each on its own axis, with its limit drawn in.
     - ``make plots``

Review of the drawn comparator
------------------------------

The comparator with every block drawn was read again, with its benches rerun with extra measures one corner at a time, and the plan for a crisp output and clean mode changes was read against it. Findings 21 and 22 concern the macro, which is not drawn yet. Figures after the fixes are from the CI run of this version unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - Mode change. With the input held 20 mV below INN at cm 0.3, OUT swung towards VDD after each change of FAST (1.54 and 1.65 V at ss_cold, 1.38 and 1.84 V at tt), and fell to ground after the change into low power with the input 20 mV above. The function bench sampled only late in each segment, so its errors stayed 0.
     - high
     - The cause was the order in which the bias lines arrived: NBIAS moved within 20 ns (the switched reference units' gates share their charge with the reference node), PBIAS followed in 0.5 us, PDAC in 3 us, NCAS overshot, and the switched cascode gates kicked IBIAS. One 1 MOhm filter with 2 pF behind every mirror output now makes every line follow one gate line with a time constant of about 4 us, and the switched units keep their cascode gates on IBIAS. No output hold was needed. With the input 20 mV from the trip point at code 0, OUT stays within a millivolt of its rail through every change at every corner. Nearer the trip point, and at trimmed codes with the inputs near 0 V, it still swings briefly, so the datasheet asks 40 us before OUT is used after a change (design notes, Mode changes).
     - ``function`` and ``function_tt``, which now count every excursion of OUT between a change and the next sample with the input held 20 mV on each side through both changes, at every corner
   * - 17
     - Output edge. OUT was pulled up through one PBIAS unit, so it rose in 38.5 ns (10 to 90%) in fast mode and 860 ns in low power at tt into one buffer input, and a digital input sat in its switching region for most of a microsecond.
     - high
     - A starved Schmitt trigger after MID, whose feedback draws from its starved node, then four unstarved inverters. OUT's edges are now a few hundred picoseconds at every corner, and the worst 20 mV delays fell, because the starved stages drive only small gates.
     - ``out_transition`` (ours, at most 2 ns into one buffer input and 20 fF, both edges, both modes, every corner)
   * - 18
     - Clamp row at one overdrive. The stability bench judged the loop at 100 mV only, while the peak was higher at 300 mV (1.290 at ff_hot in fast mode, against 1.285).
     - medium
     - The bench judges 20, 100 and 300 mV and reports the worst with the overdrive where it occurs. The row holds there without more damping.
     - ``clamp_stability`` at every corner in both modes; the loop tests pick the worst of three overdrives in every order
   * - 19
     - Fallback latch too late. The pulse of finding 16 starts within nanoseconds of the FAST edge, so a latch that the logic closes after synchronising FAST would close after it.
     - high
     - No latch: with the input 20 mV from the trip point at code 0, the analog fix of finding 16 holds at every corner, so the logic and the mode pin stay as they were.
     - ``function`` at every corner
   * - 20
     - Weak latch around the first inverter. A bistable MID would run to a rail in the supply, trim and offset benches, which servo MID to mid-supply, and a Schmitt trigger whose feedback goes to the opposite rail draws tens of microamperes with MID at mid-supply.
     - high
     - Nothing regenerative reaches MID. The Schmitt trigger after it is starved by one PBIAS unit, its feedback takes that unit from the starved node, and both its switching points lie below mid-supply, so its output rests at VSS with MID at the trip point. The supply at tt is unchanged. The Schmitt trigger made one mismatch sample's operating point fail at ss_cold, so the trim and calibration benches preset MID to mid-supply.
     - ``supply_fast``, ``supply_lp``; ``buffer_schmitt_margin`` (ours, the upper switching point at least 100 mV below mid-supply); ``out_transition``
   * - 23
     - Stability with hysteresis. 20 mV from the near trip point lies inside a 28 to 52 mV window, so OUT may rest high with the clamp off and the bench's clamp-current check fails.
     - medium
     - The stability bench counts its overdrive from the far trip point with HYST at 11 (see the review of the plan for hysteresis below).
     - ``clamp_stability_hysteresis`` (ours)
   * - 24
     - At ff, -40 C, 1.98 V, high R, the low-power folding sinks sat 110 mV from the reference's Vds.
     - medium
     - MSWLN cuts the low-power lift by a quarter (design notes, Reference lift at the high resistor corner).
     - ``make crossings``
   * - --
     - Stage threshold away from where the comparator rests. The bench of ``stage_threshold`` held the stage's output at mid-supply, while at the trip point it sits at the buffer's own threshold (0.561 V at tt in fast mode).
     - low
     - The bench servoes the stage's input until the buffer's first node is at mid-supply. The threshold spans 0.425 V (ff_hot, low power) to 0.689 V (ss_cold, fast), still wider than the 0.25 V window, and three more recorded attempts on the amplifier's size did not narrow it. The row is marked out of reach with those attempts and stays printed as unmet.
     - ``stage_threshold`` in ``signoff/second_stage.toml``; the pending list

Review of the plan for hysteresis
---------------------------------

One reviewer read the plan's section on programmable hysteresis against the design as built and ran two operating points at tt on the schematic netlists. Figures after the fixes are from the CI run of this version unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - Hysteresis unit count. A trim step is two base units on one side, so N units moved between the sides give N steps of total hysteresis, not 2N, and the plan's 3, 7 and 13 units fell below every row.
     - high
     - 6, 12 and 24 units of one DAC base unit each, in groups of 6, 6 and 12 switched by HYST; the rows are judged on the nominal netlists at every corner, the centre on 30 samples at tt.
     - ``hysteresis_off``, ``hysteresis_10``, ``hysteresis_20``, ``hysteresis_40`` (ours, every corner, both modes); ``hysteresis_centre`` (30 samples at tt)
   * - 12
     - Hysteresis current into the busy node. PMOS units steered into the node that moves the trip point land on the folding node that the overdriven input already loads, and at tt in low power, code +15 and 100 mV of overdrive 154 nA cut its cascode to 0.3 nA.
     - high
     - NMOS pull units fed from one DAC unit through an NMOS mirror pull from the quiet node, FOLDN while OUT is low and FOLDP while OUT is high, and their gates are off at 00. The remaining shortfall in low power comes from the DAC at full scale against the sink, not from the units, and stands in the pending list (design notes, Folding branch under overdrive).
     - ``folding_branch`` (ours, pending in low power), ``sizing_rules_hysteresis`` and ``saturation_margin_hysteresis`` (ours)
   * - 14
     - Restated clamp row with hysteresis. Hysteresis current moved onto FOLDP would cut the OUTA-side cascode further while the clamp conducts.
     - medium
     - The units pull from FOLDN while OUT is low, which is when the clamp conducts, so the OUTA-side cascode keeps its current. Drawn, the hysteresis added wiring to the folding nodes, and the mirror's gate capacitor grew to 0.45 pF to keep the peak under 1.3 at ff_hot.
     - ``clamp_stability`` and ``clamp_stability_hysteresis`` (ours)
   * - 15
     - Model rows without limits. t0 + Q/(gm x overdrive) is right at 20 mV by construction and wrong elsewhere, and the plan gave the new rows no limit.
     - low
     - A delay law with parameters from block runs at the corner, and rows of ours at 1 and 100 mV in fast mode and at 1 and 20 mV in low power, at most 20%, with the model's hysteresis at HYST 11.
     - the model bench's rows
   * - 23
     - Stability with hysteresis. 20 mV from the near trip point lies inside the window, so OUT may rest high with the clamp off.
     - medium
     - The bench finds the trip point with HYST at 00 and the rising one with OUT held low, and counts each overdrive from the falling one, where OUT is low whatever came before.
     - ``clamp_stability_hysteresis`` (ours)
   * - --
     - Checked and not faults: the hysteresis sign against TRIM[4] (a positive code adds current into FOLDP and raises the trip point, as pulling from FOLDN does), the centring (the same units move between the sides), the search's gating by ``cal_busy``, and the fast-mode supply with 24 units.
     - --
     - --
     - ``hysteresis_40`` (a window of the right sign), ``hysteresis_centre``, the logic bench's hysteresis cases, ``supply_hysteresis_fast``
