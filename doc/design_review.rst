Design review
=============

The plan in the waitlessrf architecture was reviewed before design work began, by reviewers who had no part in it and received only the requirements and the plan. Each looked for one kind of failure (ordinary operation, limits and mode changes, budgets) and worked the cases by reading and hand calculation. The table gives each failing case, the fix the plan now carries and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 28 22

   * - id
     - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - R1
     - With 12 units and an ideal load, S21 at slow_cold is only 11.3 to 11.5 dB. The emitter resistance of 28.5 ohm a unit, raised 1.27 times by hbt_wcs and 1.11 times at -40 C, costs 2.4 dB against the ideal gain equation, where the plan had allowed 1 dB. More current cannot recover it within 6 mA at fast_hot.
     - high
     - The sizing code carries re and rb with their corner and temperature factors. About 24 units, Rref split between rppd and rsil, and schematic targets set with real devices before layout.
     - ``signoff sim signoff/lna.toml sp --schematic --corner slow_cold`` with the real load and capacitor arrays, and the sizing test, which must agree with it within 0.5 dB.
   * - R2
     - At slow_cold the load PMOS has 0.25 V across it, against about 0.6 V for a diode-connected reference. The Early effect then leaves the load about 11 % short, which costs about 1 dB of S21.
     - high
     - The reference PMOS feeds a replica branch, one npn13G2 unit self-biased through a scaled copy of RF, which holds its drain at the collector voltage. The second case below adds the loop that sets its current.
     - The op bench at slow_cold prints the load current against its intended value.
   * - R3
     - K - 1 is about 0.05 at every corner. The 22 to 45 fF of base-collector capacitance across RF pulls mu to 0.98 between 15 and 20 GHz with an ideal load, and to 0.955 with 10 fF of extracted coupling added.
     - high
     - Designed-in loss above the band, with its S21 cost counted in the budget.
     - mu_min from the sp bench at the three corners on the schematic before layout, and a study run with 10 fF added between base and collector of the extracted netlist.
   * - R4
     - At slow_cold only the reference current of about 35 uA moves the gate line of 1 to 1.5 pF through 0.62 V. Wake-up is slew-limited at 42 to 60 ns, where the plan's RC constant had given 20 ns.
     - high
     - A boost sinks about 1 mA from the gate line after en rises. Wake-up is budgeted as t_core + C dV/I + tau ln(dV_tail/dV_1dB).
     - The wake bench at slow_cold on the schematic, compared with the budget.
   * - R5
     - With Cstart ten times larger the gain still drifts when the wake run ends. The post script voided the run without a figure, which signoff counts as a missed fault, and the agreement check had no reference gain from the same run.
     - high
     - The wake deck takes its reference gain from an .ac point at 4 GHz. settle_ns is found in a fixed window of 100 ns after the edge, and a gain that never settles reports the window's length.
     - The Cstart fault entry fails spec:wake_up with a figure above 50 ns. Post-script tests on synthetic envelopes that settle, ring and never settle.
   * - R6
     - The Cstart fault is caught only where Cstart is most of the gate line's capacitance. At a 10 % share the settling time grows only to about 46 ns, and the fault passes.
     - medium
     - Cstart is the linear MIM capacitor that sets the filter pole, and so most of the line's capacitance.
     - The same fault entry, and the capacitance split printed by the sizing code.
   * - R7
     - The noise cross-check ran only at 17 C, where referring the source to 290 K changes nothing. A bench that swaps T and T0 passes it and reads 3.9 dB for a true 4.7 dB at 125 C.
     - medium
     - The pad check runs at -40, 17 and 125 C.
     - pytest of the noise deck on a matched 3 dB pad, which must read 2.55, 3.01 and 3.75 dB within 0.05 dB.
   * - R8
     - The noise bench counted the 50 ohm load's noise as the amplifier's, about 0.16 dB at 17 C or three times the cross-check's tolerance. Referred to 290 K, the NF margin at fast_hot is only about 0.5 dB.
     - high
     - Both terminations are noiseless and the source noise is added at 290 K. The corner budget has an NF column.
     - The same pad test, and the noise bench at fast_hot on the schematic.
   * - R9
     - A 3 sigma current mismatch of 8 % costs about 0.55 dB of S21, more than the corner margin. The beta multiplier's offset weighs 1.29 times more at -40 C, where CI does not sample.
     - medium
     - The 3 sigma current spread is held within 4 % by sizing from the kit's delvto, and 300 samples are run at tt and slow_cold outside CI.
     - ``signoff sim signoff/lna.toml sp --schematic --samples 300`` at tt and at slow_cold, recorded in doc/.
   * - R10
     - The CI budget counted no transient time points. Wake and ip3 need about 230,000 points on an extracted netlist, and the table summed to exactly 60 minutes.
     - medium
     - Rates are measured on the first lna layout, ip3 runs one level at tt only, and 10 minutes are held in reserve.
     - .ci/run on the first lna layout, with the step times from report.json compared with the CI table.
   * - R11
     - Exchanging rfin and rfout in the .subckt line passes LVS, because netgen matches ports by name, so a fault entry that expects lvs to fail is missed.
     - low
     - The fault expects spec:s21 to fail, since the benches connect by position.
     - The swapped-port fault entry in signoff/lna.toml.

Only the primitive library is being built now, so almost none of these tests and runs exist yet. Each test or run not yet built is listed in signoff/pending under a key starting with unbuilt: or under its spec row.

Cases from a second review
--------------------------

A second review, made by reading the plan, raised three cases. Each case was worked by calculation against the plan and the kit's models. For the first, the study ``python3 studies/slow_hot_stage.py`` simulates one stage of 24 npn13G2 units with an ideal current load, ideal coupling capacitors and an ideal feedback resistor of 363 ohm at slow_cold, scaled with the kit's rppd to the other corners. The same script also runs the single sg13_lv_pmos and sg13_lv_nmos devices behind the figures of the other two cases, and all figures below are its output. All three cases hold for the plan.

.. list-table::
   :header-rows: 1
   :widths: 40 7 30 23

   * - failing case
     - severity
     - what the project does
     - test or run that covers it
   * - No planned run measures S21, S11 or NF at slow and hot (ss, res and hbt wcs, 125 C, 1.14 V), where only the op bench runs, against an upper limit. At 125 C the slow and hot current is the fast_hot current divided by the resistor corner ratio, 1.22 for rppd and 1.28 for rsil, whatever the Rref split, while gm falls as 1/T. With the current held at 3.5 mA the study stage gives 12.1 dB and an S11 of -10.0 dB there, against 14.6 dB at slow_cold.
     - high
     - Slow and hot becomes a fourth corner, slow_hot, in signoff/lna.toml, so every row is judged there. The sizing code sizes at slow_cold and slow_hot, and the sp, noise and wake benches run at the other crossings outside CI against the same limits.
     - The s21, s11 and nf rows at slow_hot, ``signoff sim signoff/lna.toml sp --schematic --corner slow_hot``, and the sizing test at both sizing corners.
   * - The replica holds the reference PMOS drain near 0.87 V at slow_cold while the gate line sits near 0.52 V, so the gate cannot be tied to that drain. The replica accepts any current, so nothing compares the reference current with Iref. A separate diode-connected reference brings back the 11 % error of R2 at L = 0.3 um.
     - high
     - The bias cell sinks the scaled Iref from the reference drain, and a cascode biased from the replica or an amplifier holds that drain at the replica's voltage and drives the gate line.
     - The op bench prints the load current against M times the reference current at every corner. A loop-gain run of the bias cell at the three corners, and the wake bench.
   * - The wake bench applies one edge from the settled off state. After a short sleep the core's gate lines float with part of their charge, so the start-up may inject nothing, and the boost timer may not have reset. A core NMOS of W/L 400 at 50 uA carries about 1.0 % of its current at 27 C and 0.25 % at slow_cold when its line is 150 mV low, and without the boost R4's slewing returns.
     - high
     - With en low, the core's gate lines, the start-up's sense node and the boost timer are driven to defined off states.
     - The wake bench prints settle_ns after the first edge and the locked wake_up row judges it. The wake_sleeps bench prints it after sleeps of 10 ns, 100 ns, 1 us and 10 us, and the project's wake_after_sleep row holds the longest of them to the same 50 ns at every corner of signoff/lna.toml.

These cases put rules on the parts not yet built.

The LNA core and its sizing
   The sizing code sizes at slow_cold and at slow_hot and computes S21 and S11 from the full two-port, because the gain equation of the architecture holds only at match. The slow_hot schematic run meets the same targets as slow_cold before layout starts.

The bias cell
   The load mirror's reference carries the scaled Iref at a drain held at the replica's voltage, set by a loop and never by a diode-connected PMOS. The loop's start-up, settling and phase margin are designed with Rf and Cstart on the gate line, and its settling is a term of the wake budget. With en low every node of the core, the start-up and the boost is held in a defined off state, so that a wake after any sleep meets the 50 ns row.

The wake benches
   The wake bench applies the first edge from the DC off point. The wake_sleeps bench then takes en low and high again after each sleep of the sweep, and prints settle_ns for every rising edge after a sleep.

The two-stage cascade
---------------------

The plan moved to a cascade of two shunt-feedback stages after a schematic study showed one stage short of the gain row, and a reviewer with no part in it worked the changed sections with short simulations (cases R16 to R19 of the plan's review). The table gives each case, what the project now does and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 28 22

   * - id
     - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - R16
     - A -40 dBm wake tone drives the second stage near its class-A limit, and the final gain sits 1.06 to 1.41 dB below the .ac reference, so a clean design fails wake_up.
     - high
     - The t_amp bench's tone is -60 dBm, and the project's row t_amp_final_error bounds the final window's gain against the .ac reference within 0.5 dB at every corner in CI. It reads -0.03 to -0.07 dB over every corner and crossing on commit dad027d. The wake bench takes the same tone and row with the bias cell.
     - The row t_amp_final_error, and the envelope test with a tone that settles 2 dB short of the reference.
   * - R17
     - With 15 pF port blocks and a 5.4 pF coupling capacitor, t_amp with ideal gate steps is 42 ns at slow_cold.
     - medium
     - The coupling capacitor and the output block are cut to 1.5 and 3 pF, the shunt capacitor grown to 11.3 pF to hold mu at 0.1 GHz, and a precharge switch on the first base, pulsed for 3 ns after en rises, charges the 15 pF input block. t_amp is 5.25 to 15.0 ns over every corner and crossing, and S11 and mu hold their targets with these capacitors everywhere (doc/lna.rst, Results).
     - The row t_amp at the four corners in CI, and ``signoff sim signoff/lna_crossings.toml sp t_amp --schematic`` at every crossing.
   * - R18
     - RF1 doubled can stay inside the -10 dB row of S11, and a mirror fault that re-sizes the whole loop changes nothing.
     - medium
     - On this sizing RF1 doubled reads -10.25 dB at slow_hot, inside the locked row. The project's row s11_design bounds the same figure at -11 dB, between the clean -14.04 dB and the faulted figure, both gaps above 3 sigma of mismatch, and the fault entry names it. The mirror fault comes with the bias cell.
     - The fault entry rf_doubled in signoff/lna.toml, with both figures in doc/lna.rst.
   * - R19
     - A continuous wake run over the sleep sweep is 2.3 million points a corner.
     - medium
     - Each sleep runs at a free step with the tone off. The sleeps have a bench of their own, wake_sleeps, so that the locked row and the Cstart fault run the wake bench's single window of about 17,000 points. The core's t_amp bench runs 60 ns at a 5 ps step, 12,000 points and about 12 s a corner.
     - The CI time table in doc/lna.rst (CI time), before and after the split, and the CI step times on the first lna layout.

The load loop and the bias cell
-------------------------------

The second review's cases R12 to R15 (the plan's review, Load loop and bias cell) put rules on the bias cell and the load loop. The table gives what the design does about each and the run that covers it. The figures are from ``signoff sim signoff/lna_crossings.toml sp noise op off op_branches off_branches t_amp sp_extra_cbc --schematic`` and ``python3 -m waitlessrf.blocks.lna budget``, both on commit 4d9aebf.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 33 22

   * - id
     - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - R12
     - The reference copy and the replica feed each draw a share of the load current that the supply count left out, and with the bias branches fast_hot reached 6.00 to 6.06 mA.
     - high
     - The sizing code counts the two reference units, the replica feed, both beta multiplier branches, the output branch and the shift sink, each at the bias cell's own corner scale, and sizes the core for 5.4 mA with 4 % of mismatch at fast_hot. It counts 5.07 mA at fast_hot, where the schematic draws 5.23 mA. The 3.1 % between them is the output mirror's systematic error, which the op_branches bench shows as the sink's current against eight times the output branch's.
     - The test test_supply_against_schematic holds the count within 5 % of the op bench at fast_hot and slow_cold, and the op bench reads idd at every corner and crossing.
   * - R13
     - The load mirror alone takes 2.7 % of the 4 % 3-sigma budget, and a beta multiplier large enough for the rest carries about 3 pF of gate, which slows the start.
     - high
     - Not met. The sizing code prints each mirror's share from the kit's mismatch coefficients and the simulated sensitivity of the first load current to every device. After the review of the bias cell, the output mirror has four times the gate area and the start-up is gentler. At tt the load mirror takes 1.90 %, the output mirror 2.55 % and the beta multiplier 3.83 %, 4.98 % in all, and at slow_cold 7.04 %. A larger beta multiplier would slow its start, so the budget is listed as missed.
     - ``python3 -m waitlessrf.blocks.lna budget``, the 20-sample run in CI and the 300-sample runs at tt and slow_cold in doc/lna.rst.
   * - R14
     - In sleep the load PMOS leaks with the whole supply across it, and an unstacked sink or boost on the pulled-up gate line adds about 0.8 uA.
     - medium
     - The sinks, the shift sink and the boost each pass an NMOS switch that is off in sleep, and the beta multiplier's resistor and the start-up's sense device have one too. The supply with en low is 0.85 uA at fast_hot, of which the loads leak 0.32 uA and the precharge switch 0.11 uA.
     - The off bench at every corner and crossing, and off_branches for each path, with a test that the paths add up to the off bench's current.
   * - R15
     - The cascode's margin Vsg_ref - (vdd - Vc) - Vdsat is near zero at fast_hot, so a rule that the cascode stays saturated cannot hold.
     - low
     - The shift device, a copy of the cascode at the same current density, is diode-connected from the replica's collector, so the cascode's gate follows that collector and works in triode where it must. The margin is 0.023 V at fast_hot and -0.033 V at fast transistors with slow passives at 125 C and 1.26 V, where the cascode is in triode. The reference's drain stays within 10.7 mV of the replica's collector and each load within 0.7 % of its intended current at every corner and crossing.
     - op_branches prints the margin, the drain error and each load's error at every corner and crossing, and the loop study in doc/lna.rst includes fast_hot.

Cases from a review of the bias cell as designed
------------------------------------------------

A reviewer with no part in the design received the requirements, the plan, the schematic netlists of commit 55c82e6 and its bench decks, and worked the cases below with decks of its own and hand calculation. The design was changed after the review where the table says so, and the figures in the last column are from the changed design.

.. list-table::
   :header-rows: 1
   :widths: 36 7 33 24

   * - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - The first load current's 3-sigma spread over 300 samples is 8.3 % at slow_cold and 5.9 % at tt, against the plan's 4 %. The output mirror's single diode of 8/1 um takes the largest share, 2.3 % at one sigma at slow_cold.
     - high
     - The output mirror's units now have four times the gate area at the same current density, which halves its share, and a gentler start-up keeps the larger gate line from slowing the wake-up past 35 ns. The spread still misses 4 %, now 5.0 % at tt and 6.9 % at slow_cold over 300 samples, and stays listed.
     - The 300-sample runs at tt, slow_cold and slow_hot in doc/lna.rst (Mismatch), and ``python3 -m waitlessrf.blocks.lna budget``.
   * - After steady operation, a sleep of 0.5 to 5 ns leaves the bypass timer's 2.4 pF charged, because its 1 um clear switch needs 5 to 7 ns. The boost then fires in full with Rf in circuit, overshoots the gate line, and the wake-up at slow_cold reaches 39 to 47 ns, 48 ns for two short sleeps in a row. No bench applies a sleep under 10 ns.
     - medium
     - The clear switches are 16 um, driven from a buffer of their own, and the sleep switches on gate, line and the PMOS gate line 16 um, so the cell resets within about 1 ns of en falling. After a 2 ns sleep from steady operation the wake-up at slow_cold is 28.5 ns on the changed design against 47.0 ns before.
     - ``python3 studies/lna_short_sleep.py`` at slow_cold, tt and fast_hot after sleeps of 0.5 to 5 ns, in doc/lna.rst (Wake-up).
   * - The wake bench takes about 109,000 points a corner at about 3.5 ms a point, and four corners with the Cstart fault take most of the 17 minutes that the CI budget gives lna.
     - medium
     - The sleeps moved to the wake_sleeps bench, so the Cstart fault runs one window a corner, and the pacer at 22 GHz takes a fifth fewer points. The rates after extraction are still to be measured (unbuilt:study:ci_rates).
     - The CI time table in doc/lna.rst (CI time), on 2 cores before and after.
   * - The supply at fast_hot is 5.25 mA, 5.45 mA with 3 sigma, and 4 of 300 samples pass 5.4 mA.
     - low
     - The 6 mA row holds with more than 0.5 mA. The smaller spread of the first case lowers the 3-sigma figure.
     - The op bench at every corner, the 20-sample CI run and the 300-sample runs.
   * - At fast transistors, -40 C and 1.26 V the boost ends 120 mV beyond the final gate voltage, so it does not stop short there. The wake-up is still 22.2 ns.
     - low
     - None. The reference's diode pulls the line back with Rf bypassed, and the crossing meets the row with wide margin.
     - The wake bench at every crossing in doc/lna.rst.
   * - One of 300 samples at slow_hot (seed 11) found no DC solution.
     - low
     - Not fixed. CI samples tt, where seeds 1 to 20 converge, and a failed run fails CI rather than passing. The 300-sample runs on the changed design are in doc/lna.rst.
     - The 20-sample CI run and the 300-sample runs.
   * - The shift sink leaves saturation by 13 to 21 mV at the hot corners.
     - low
     - The shift sink now has four times the gate area at the same density. The reference's drain stays within 11 mV of the replica's collector at every corner and crossing.
     - op_branches at every corner and crossing.

The reviewer's own runs on commit 55c82e6, as its report gives them and not rerun here, also showed what the table above does not repeat: the wake bench's five edges at the four corners settle in 22.5 to 29.6 ns with the final error within 0.05 dB, the Cstart fault leaves the gain 4 dB short after 100 ns at fast_hot, the off current is 0.776 uA at fast_hot, the supply by hand matches the run, the loop's current steps show no overshoot, and the timer runs boost, precharge and bypass in order without overlap. The start-up's pull-up draws 1.7 to 4.1 uA while the cell runs, although the plan says the start-up draws none; that current is counted in idd.

Cases from a review of the core as sized
----------------------------------------

A reviewer with no part in the design received the requirements, the plan and a description of the core as then sized (20 first-stage units, a 48 um precharge switch and a 3 ns pulse), and worked the cases below with decks of its own built from those numbers. The final sizing differs in its counts and values (doc/lna.rst), and the cases still stand for it unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 38 7 33 22

   * - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - With the layout parasitics of the architecture's budget table and the extracted primitives of R21 (10 % more at the slow corners), S11 falls to -8.98 dB at slow_hot and -9.51 dB at slow_cold, and S21 to 14.8 dB.
     - high
     - Not fixed in the core's schematic sizing, which has no layout to count yet. The sizing must run with the primitives' extracted netlists in place before lna is drawn (R21), and the capacitance on the first base, the first collector and the second base must come down there.
     - sp and noise with the extracted primitives at every corner and crossing before layout, listed in signoff/pending under unbuilt:layout:lna_core.
   * - The precharge switch pulls the first base toward vdd, so a long pulse overshoots it by about 0.1 V, saturates the first stage and drives the second base below ground. t_amp stays within 15 ns only for pulses of about 2 to 6.5 ns.
     - medium
     - The bias cell's timer starts the precharge after the boost, when the loads are already on, and its RC pulse is longer at the slow passives. The wake bench meets the row at every corner and crossing with it (doc/lna.rst, Wake-up).
     - The wake bench at every corner and crossing.
   * - With precharge_n stuck high, t_amp is 28 ns at slow_cold and wake_up about 63 ns with the bias cell's 35 ns. Stuck low, the core draws 9.27 mA at fast_hot and S21 is -29.6 dB.
     - medium
     - None in the core. Stuck low, the fault entry precharge_stuck_low fails idd. Stuck high, the whole amplifier wakes within the row, because the precharge now shortens the wake-up by a few ns only, so that fault is a listed miss.
     - The fault entry precharge_stuck_low, and the stuck-high run in doc/lna.rst (Faults), listed in signoff/pending.
   * - One reference unit a gate line gives a 3 sigma load current spread of 4.3 % for stage 1 and 4.5 % for stage 2 at slow_cold, beyond the whole 4 % budget.
     - medium
     - Two reference units. The sizing prints each mirror's share, and the load mirror takes 1.90 % at tt and 2.55 % at slow_cold. The whole spread still misses 4 % (R13).
     - The 300-sample runs at tt, slow_cold and slow_hot in doc/lna.rst (Mismatch).
   * - The kit's 10 % HBT area sigma in a small second stage gives an S21 sigma of 0.20 dB at tt, 0.6 dB at 3 sigma, which no budget counts.
     - low
     - The final sizing has seven amplifying units in stage 2. S21's sigma over 20 samples at tt is 0.20 dB for the whole amplifier with its bias cell, and the S21 margin of 4.2 dB at slow_hot holds it.
     - The 300-sample sp runs at tt, slow_cold and slow_hot in doc/lna.rst (Mismatch).
   * - The supply count left only 55 uA for the beta multiplier at fast_hot.
     - low
     - The sizing counts every branch of the bias cell at its own corner scale. The second load shares the gate line within 0.7 % of its intended current, so no second loop is added.
     - The test test_supply_against_schematic, within 5 % of the op bench at fast_hot and slow_cold.
