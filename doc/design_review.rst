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
     - The wake bench prints settle_ns after the first edge and after sleeps of 10 ns, 100 ns, 1 us and 10 us, and the wake_up row judges every value.

These cases put rules on the parts not yet built.

The LNA core and its sizing
   The sizing code sizes at slow_cold and at slow_hot and computes S21 and S11 from the full two-port, because the gain equation of the architecture holds only at match. The slow_hot schematic run meets the same targets as slow_cold before layout starts.

The bias cell
   The load mirror's reference carries the scaled Iref at a drain held at the replica's voltage, set by a loop and never by a diode-connected PMOS. The loop's start-up, settling and phase margin are designed with Rf and Cstart on the gate line, and its settling is a term of the wake budget. With en low every node of the core, the start-up and the boost is held in a defined off state, so that a wake after any sleep meets the 50 ns row.

The wake bench
   The bench applies the first edge from the DC off point, then takes en low and high again after each sleep of the sweep, and prints settle_ns for every rising edge.
