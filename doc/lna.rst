LNA
===

lna is the low-noise amplifier of waitlessrf, a cascade of two npn13G2 shunt-feedback stages for 3.1 to 4.85 GHz that draws almost nothing while en is low and reaches its gain within 50 ns of en rising. It holds two cells. lna_core is the amplifier with its PMOS loads and the loop that sets their current, and lna_bias is the switchable bias cell that feeds that loop, filters the load gate line and times the wake-up. The sizing code in waitlessrf/blocks/lna.py and waitlessrf/blocks/lna_bias.py writes blocks/lna.toml, and the schematic netlists build/lna/lna.spice, build/lna_core/lna_core.spice and build/lna_bias/lna_bias.spice are generated from that file and the primitives' own netlist functions. No ideal element is left in any of them. Every figure on this page is from those schematics.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - description
   * - rfin
     - input
     - RF input, 50 ohm, DC-blocked on chip
   * - rfout
     - output
     - RF output, 50 ohm, DC-blocked on chip
   * - en
     - input
     - enable, 1.2 V CMOS, high turns the amplifier on
   * - vdd
     - supply
     - 1.2 V, specified from 1.14 to 1.26 V
   * - vss
     - ground
     - ground and substrate

Core
----

Each feedback resistor carries the base current from its collector, so each stage biases itself with its collector a few mV above its base. The first stage is matched to 50 ohm against the second stage's input, and the second drives the 50 ohm load. A MIM capacitor couples the stages, MIM blocks isolate both ports for DC, an rppd in series with a MIM capacitor loads the output for stability, and a PMOS switch charges the input block when the amplifier wakes.

Both loads hang on one gate line, gate, whose voltage the load loop sets. The first load's mirror holds one more unit that feeds the replica, an npn13G2 unit of the first array self-biased through M times RF1, so that the replica's collector cr sits at the first collector's voltage. Two load units on a second line, line, form the reference. The bias cell sinks twice the unit current from line through a PMOS cascode, whose gate is held by a shift device, a diode-connected copy of the cascode at the same current density that hangs from cr. The cascode's source, the reference's drain x, therefore sits at the replica's collector voltage, and the reference carries the sink's current at the load's own source-drain voltage. line is a low-impedance node, and the bias cell's Rf and Cstart filter it onto gate. The second load's collector sits 5 to 8 mV above the first, so it shares the gate line as a scaled copy, and the branch bench shows it within 0.7 % of its intended current at every corner and crossing.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - description
   * - rfin, rfout
     - RF
     - as lna's
   * - gate
     - input
     - the loads' gate line, from the bias cell's filter
   * - line
     - input
     - the reference's gate and the cascode's drain, where the bias cell sinks the reference current
   * - shift
     - input
     - the shift device's gate and drain, where the bias cell sinks its current
   * - precharge_n
     - input
     - low for the precharge pulse after en rises, high otherwise and in sleep
   * - vdd, vss
     - supply
     - as lna's

The parts below are those of blocks/lna.toml, with their values from the kit's typical models at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - part
     - primitive
     - size
   * - first stage
     - hbt_array lna_core_q1
     - 22 npn13G2 units of one emitter and the array's replica unit, 2.0 mA at tt
   * - RF1
     - res_array lna_core_rf1
     - two rppd segments of 1 by 6.965 um in parallel, 930 ohm
   * - replica resistor
     - res_array lna_core_replica
     - eleven segments of RF1's geometry in series, 20.5 kohm, M times RF1
   * - first load
     - mos_mirror lna_core_load1
     - 22 sg13_lv_pmos units of 2 by 2.75 um, L 0.3 um, and one more unit that feeds the replica
   * - second stage
     - hbt_array lna_core_q2
     - 6 units and the replica unit, all seven amplifying, 0.818 mA at tt
   * - RF2
     - res_array lna_core_rf2
     - two rppd segments of 1 by 7.2 um in parallel, 960 ohm
   * - second load
     - mos_mirror lna_core_load2
     - 9 units of the first load's geometry
   * - reference
     - kit sg13_lv_pmos
     - 2 units of the first load's geometry, gate on line
   * - cascode and shift device
     - kit sg13_lv_pmos
     - 16 fingers of 10 um and 1 finger of 4 um, L 0.3 um
   * - input block
     - cap_array lna_core_input
     - 16 cap_cmim units of 25 by 25 um, 15.06 pF, bottom plate on rfin
   * - coupling capacitor
     - cap_array lna_core_coupling
     - 2 units of 22.4 by 22.4 um, 1.51 pF, bottom plate on the first collector
   * - output block
     - cap_array lna_core_output
     - 4 units of 22.4 by 22.4 um, 3.03 pF, bottom plate on rfout
   * - output shunt
     - res_array lna_core_shunt_r, cap_array lna_core_shunt_c
     - rppd of 2 by 1.275 um, 200 ohm, in series with 12 units of 25 by 25 um, 11.3 pF
   * - precharge switch
     - kit sg13_lv_pmos
     - 4 fingers of 10 um, L 0.2 um, from vdd to the first base

The input block charges to the first base's operating voltage at every wake-up, which through RF1 alone takes far longer than the plan's 15 ns for the core, so the precharge switch pulls the first base up while precharge_n is low. The coupling capacitor and the output block are small, so that the loads charge them within a few ns. The shift device draws its current from cr, so the replica runs a few % under the array's current density and cr sits 1.5 to 3 mV under the first collector.

Bias cell
---------

lna_bias holds a beta multiplier, its start-up, an output mirror that sinks the load loop's currents, the filter of the gate line, a wake-up timer with the boost and the bypass of Rf, and the switches that hold every node while en is low.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - part
     - function and size
   * - beta multiplier
     - NMOS 20/1 um and eight copies of it with Rref, one rppd of 1 by 15.745 um (4.1 kohm at tt), in the source, and a PMOS mirror of 20/1 um. It makes a quarter of the load unit current, 22.7 uA at tt.
   * - start-up
     - The sense node is held high in sleep and pulled up weakly while en is high, and a copy of the beta multiplier's NMOS pulls it low once the cell conducts. While it is high, a 1 um NMOS pulls the PMOS gate line low, gently enough that the beta multiplier does not overshoot far. It draws 1.7 to 4.1 uA once the cell runs.
   * - output mirror
     - A PMOS copy feeds the current into an NMOS diode of 16/2 um, and eight copies of that diode sink the reference current from line, a quarter-width copy the shift device's current from shift.
   * - filter
     - Rf, one rppd of 1 by 7.125 um (1.9 kohm), from line to gate, and Cstart, three cap_cmim units of 25 by 25 um (2.82 pF), from gate to vdd. Cstart is 84 % of the gate line's capacitance at tt, and the pole lies at 25 MHz.
   * - timer
     - Three RC delays of rppd and cap_cmim, each cleared in sleep by a 16 um switch on a buffer of its own. At tt the boost runs about 4 ns from en, the precharge about 3 ns after it, and the bypass of Rf about 40 ns from the boost's end.
   * - boost
     - A 2 um NMOS in series with an enable switch pulls the gate line for the boost pulse, and stops short of the final gate voltage at every corner.
   * - bypass
     - A transmission gate across Rf lets the reference's diode settle the gate line directly, and opens once the loop has settled.
   * - switches
     - With en low, switches of 16 um pull gate, line and the PMOS gate line to vdd, the NMOS gate lines and shift to vss, the sense node to vdd and the delays to vss, and the precharge input stays high. The sinks, the boost, Rref and the sense device each pass a switch that is off in sleep (design review R14).

The beta multiplier's current follows PTAT only in part. Against tt it is 0.649 at slow_cold, 1.155 at slow_hot and 1.611 at fast_hot, where an ideal PTAT current over rppd gives 0.713, 1.185 and 1.445. The sizing code therefore reads the bias cell's own scale at every corner from a simulation of the cell, and sizes the core with it, so the supply at fast_hot holds its target.

The timer runs the wake-up in order. The boost pulls the gate line most of the way while the beta multiplier starts. The precharge pulse then charges the input block with the loads already on. The bypass closes Rf from the boost's end, so that the reference's diode settles the gate line with a time constant of a few ns rather than through the 25 MHz pole, and opens again once the line has settled. Every node is held in sleep, so the wake-up is the same after any sleep (Wake-up).

Sizing
------

``python3 -m waitlessrf.blocks.lna size`` sizes the cascade, then the bias cell, and writes blocks/lna.toml with a first line that names the command. ``python3 -m waitlessrf.blocks.lna bias`` sizes the bias cell alone for the core in the file. Both read the kit's models for each corner of signoff/lna.limits.toml, signoff/lna.toml and signoff/lna_crossings.toml.

* The emitter and base resistance of a unit come from the npn13G2 card, 7.13 ohm times 4/Nx for the emitter, with the corner's vbic_re and vbic_rbx factors and the card's temperature exponents. At slow_cold the emitter resistance is 28.5 times 1.27 times 1.11, 40.3 ohm.
* gm, gpi and the junction capacitances of one unit come from an ngspice table of the unit against its collector current, with its base tied to its collector. The overlap and substrate parts come from the card.
* The load's conductance, drain capacitance (intrinsic, junction and overlap), noise and gate voltage come from an ngspice table of one load unit over its source-gate and source-drain voltage.
* The rppd and cap_cmim values come from the kit's cards with the corner's sheet resistance, widening, heads and temperature terms, and tests hold them against ngspice within 0.1 %.
* Every bias current follows the beta multiplier's current at the corner against tt, from an operating point of the bias cell alone.

Each stage's operating point follows from its current, the unit table and the feedback resistor. The small-signal model of the cascade is a nodal network of each array as a hybrid-pi with its emitter and base resistance, the feedback resistors, the loads, the capacitors and the precharge switch's drain. It gives S-parameters, mu and mu' and the noise figure with noiseless terminations and the source at 290 K, from 71 points in the band and 99 from 0.1 to 20 GHz. The design equations of the architecture (Gm = gm/(1 + gm re), Av = -(Gm - 1/RF)(RL || RF), Rin = (RF + RL)/(1 + Gm RL)) are the low-frequency limit of this network.

The search moves the unit counts, the currents, RF1, RF2, the shunt resistor and the load length. It raises the least of five margins over every corner and crossing, each scaled by the step that the sizing counts as alike: S21 over 16 dB in 1.5 dB, S11 under -12 dB in 3 dB, NF under 3.2 dB in 0.5 dB, mu over 1.1 in 0.15 and the supply with 4 % of mismatch under 5.4 mA in 0.3 mA. So the gain that the cascade has to spare goes into margin everywhere else, and slow_hot, where the gain is least, holds the S21 margin as the plan's sizing corner. The supply counts both loads, the two reference units and the replica feed (design review R12), both beta multiplier branches, the output branch and the shift sink. The search is a deterministic coordinate search, so the same code writes the same file, and a test holds blocks/lna.toml equal to the generator's output.

The bias cell's device sizes are set in waitlessrf/blocks/lna_bias.py. The sizing code solves Rref's length for a quarter of the unit current at tt on the simulated beta multiplier, and sizes Cstart for at least 80 % of the gate line's capacitance and Rf for a 25 MHz pole, both from the kit's values and the load units' simulated gate capacitance. ``python3 -m waitlessrf.blocks.lna budget`` prints at each locked corner and slow_hot the supply with every branch, counted and simulated, the leakage of every off path, the wake-up budget, and at tt and slow_cold each mirror's share of the mismatch.

The sizing predicts the figures below (``python3 -m waitlessrf.blocks.lna predict``), beside lna_core's schematic with the stand-in bias of the core's benches set to the sizing's current scale. A test holds S21, S11 and NF within 0.5 dB at slow_cold and slow_hot, and the collector voltages within 5 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - S21 predicted
     - S21 schematic
     - S11 predicted
     - S11 schematic
     - NF predicted
     - NF schematic
   * - slow_cold
     - 16.91 dB
     - 16.71 dB
     - -13.45 dB
     - -13.12 dB
     - 1.79 dB
     - 2.02 dB
   * - slow_hot
     - 16.44 dB
     - 16.30 dB
     - -12.95 dB
     - -12.69 dB
     - 3.04 dB
     - 3.08 dB

With the loop in the core, the loads run 0.5 to 1.3 % under the unit current that the sizing takes, because the reference's drain sits a few mV off the replica's collector and the collector 1.5 to 3 mV under the first collector. The test of the stage currents within 1 % of the sizing fails at fast_hot, where the first load is 1.1 % under, and is kept as a listed miss.

Why two stages
--------------

``python3 -m waitlessrf.blocks.lna single`` runs the same search on one matched stage that drives the output block and shunt directly. On commit b502d3e its best stage has 20 units at 3.55 mA at tt, an RF of 490 ohm, a load of 20 units of six 2.75 um fingers at L 0.2 um and a 300 ohm shunt. Beside it stands the cascade of blocks/lna.toml, both predicted by the same code:

.. list-table::
   :header-rows: 1

   * - figure
     - one stage
     - cascade
   * - S21 least, slow_hot
     - 12.15 dB
     - 17.71 dB
   * - S11 greatest, any corner
     - -7.83 dB at slow_hot
     - -14.37 dB at slow_hot
   * - mu least
     - 0.753 at slow_cold
     - 1.218 at fast_hot
   * - supply at fast_hot with 4 % mismatch
     - 6.09 mA
     - 5.14 mA

The single stage meets no row but NF. Its S21 equals the 12.15 dB of the plan's study, where S11 was just inside its row with stabilising elements that this search does not add, and it needs the whole supply. The cascade keeps 1.7 dB of S21 over the 16 dB target with 0.26 mA of supply to spare. This is the reason for two stages.

Results
-------

The figures come from ``signoff sim signoff/lna_crossings.toml sp noise op off op_branches off_branches t_amp sp_extra_cbc --schematic`` and ``signoff sim signoff/lna_crossings.toml wake --schematic`` on commit 4d9aebf, at the three locked corners, slow_hot and every crossing. Wake-up is the longest settling over the five edges of the wake bench, and core t_amp is lna_core's own with its gate stepped ideally.

.. list-table::
   :header-rows: 1

   * - corner
     - S21 least
     - S11 greatest
     - NF greatest
     - mu least
     - supply
     - supply off
     - wake-up
     - core t_amp
   * - tt
     - 19.57 dB
     - -17.96 dB
     - 2.07 dB
     - 1.275
     - 3.26 mA
     - 0.011 uA
     - 29.75 ns
     - 8.50 ns
   * - slow_cold
     - 16.86 dB
     - -13.30 dB
     - 2.02 dB
     - 1.426
     - 2.06 mA
     - 0.001 uA
     - 34.25 ns
     - 8.50 ns
   * - fast_hot
     - 21.63 dB
     - -23.94 dB
     - 2.28 dB
     - 1.175
     - 5.23 mA
     - 0.845 uA
     - 14.75 ns
     - 8.50 ns
   * - slow_hot
     - 16.18 dB
     - -12.59 dB
     - 3.12 dB
     - 1.429
     - 3.56 mA
     - 0.072 uA
     - 29.00 ns
     - 8.75 ns
   * - fast and hot, 1.14 V
     - 20.27 dB
     - -18.55 dB
     - 2.39 dB
     - 1.236
     - 4.87 mA
     - 0.795 uA
     - 20.25 ns
     - 8.00 ns
   * - ss, passives bcs, -40 C, 1.14 V
     - 17.98 dB
     - -16.61 dB
     - 1.91 dB
     - 1.245
     - 2.53 mA
     - 0.001 uA
     - 18.75 ns
     - 7.50 ns
   * - ss, passives bcs, -40 C, 1.26 V
     - 19.69 dB
     - -21.72 dB
     - 1.79 dB
     - 1.175
     - 2.81 mA
     - 0.002 uA
     - 30.00 ns
     - 7.50 ns
   * - ss, passives bcs, 125 C, 1.14 V
     - 17.15 dB
     - -14.93 dB
     - 2.98 dB
     - 1.282
     - 4.34 mA
     - 0.072 uA
     - 27.25 ns
     - 7.00 ns
   * - ss, passives bcs, 125 C, 1.26 V
     - 18.73 dB
     - -18.64 dB
     - 2.81 dB
     - 1.205
     - 4.75 mA
     - 0.078 uA
     - 21.25 ns
     - 7.75 ns
   * - ff, passives wcs, -40 C, 1.14 V
     - 20.44 dB
     - -16.59 dB
     - 1.52 dB
     - 1.391
     - 2.42 mA
     - 0.015 uA
     - 35.25 ns
     - 9.50 ns
   * - ff, passives wcs, -40 C, 1.26 V
     - 21.93 dB
     - -21.47 dB
     - 1.42 dB
     - 1.288
     - 2.65 mA
     - 0.024 uA
     - 34.50 ns
     - 12.00 ns
   * - ff, passives wcs, 125 C, 1.14 V
     - 19.32 dB
     - -15.02 dB
     - 2.52 dB
     - 1.421
     - 3.98 mA
     - 0.795 uA
     - 18.75 ns
     - 10.00 ns
   * - ff, passives wcs, 125 C, 1.26 V
     - 20.54 dB
     - -18.02 dB
     - 2.40 dB
     - 1.338
     - 4.27 mA
     - 0.845 uA
     - 27.75 ns
     - 10.75 ns


Every row of the specification holds on the schematic at every corner and crossing. The least margins are S21 4.18 dB over 12 dB at slow_hot, S11 2.59 dB under -10 dB at slow_hot, NF 0.88 dB under 4 dB at slow_hot, a supply 0.77 mA under 6 mA at fast_hot, 1.15 uA under the 2 uA off limit at fast_hot, mu 0.175 over 1 at slow transistors with fast passives, -40 C and 1.26 V, and a wake-up 14.75 ns under 50 ns at fs_cold_low. Against the plan's schematic targets, S21 is 0.18 dB over 16 dB at slow_hot, S11 0.59 dB under -12 dB and NF 0.08 dB under 3.2 dB at slow_hot, and mu holds 1.1 with 0.075 to spare. The supply at fast_hot is 5.23 mA, 5.44 mA with 4 % of mismatch, 0.04 mA past the 5.4 mA target. The wake-up is 34.25 ns at slow_cold and 35.25 ns at fast transistors with slow passives, -40 C and 1.14 V, 0.25 ns past the plan's 35 ns target there. Over 20 fixed-seed samples at tt, S21 runs from 19.04 to 19.78 dB (sigma 0.20 dB), S11 from -18.30 to -16.95 dB (sigma 0.34 dB) and the supply from 3.11 to 3.35 mA (sigma 1.9 %).

With 10 fF added between base and collector of each stage (benches/sp_extra_cbc.sp, design review R3), mu least is unchanged, because it is set at 0.1 GHz. The added coupling costs 1.0 to 1.3 dB of S21, to 15.10 dB at slow_hot, and moves S11 by less than 2.7 dB, to -21.28 dB at fast_hot.

Load loop and supply
--------------------

The branch bench prints each load against its intended current, the unit count times the sink's current over the two reference units, the reference's drain against the replica's collector, the cascode margin Vsg_ref - (vdd - Vc) - Vdsat, and each load's source-drain voltage over the kit's vdss.

.. list-table::
   :header-rows: 1

   * - corner
     - first load
     - second load
     - drain error
     - cascode margin
     - load saturation
     - beta multiplier
   * - tt
     - +0.17 %
     - -0.05 %
     - +6.3 mV
     - +0.195 V
     - 0.093, 0.087 V
     - 22.7 uA
   * - slow_cold
     - +0.36 %
     - +0.07 %
     - +7.0 mV
     - +0.330 V
     - 0.055, 0.050 V
     - 14.8 uA
   * - fast_hot
     - -0.07 %
     - -0.26 %
     - +6.6 mV
     - +0.023 V
     - 0.131, 0.123 V
     - 36.4 uA
   * - slow_hot
     - +0.01 %
     - -0.20 %
     - +3.1 mV
     - +0.200 V
     - 0.045, 0.040 V
     - 26.2 uA
   * - fast and hot, 1.14 V
     - -0.29 %
     - -0.66 %
     - -0.4 mV
     - +0.135 V
     - 0.021, 0.012 V
     - 35.0 uA
   * - ss, passives bcs, -40 C, 1.14 V
     - +0.32 %
     - -0.03 %
     - +5.6 mV
     - +0.362 V
     - 0.029, 0.024 V
     - 18.5 uA
   * - ss, passives bcs, -40 C, 1.26 V
     - +0.30 %
     - +0.14 %
     - +10.2 mV
     - +0.250 V
     - 0.141, 0.136 V
     - 19.6 uA
   * - ss, passives bcs, 125 C, 1.14 V
     - -0.10 %
     - -0.38 %
     - +0.9 mV
     - +0.254 V
     - 0.002, -0.003 V
     - 33.0 uA
   * - ss, passives bcs, 125 C, 1.26 V
     - +0.14 %
     - +0.01 %
     - +8.2 mV
     - +0.148 V
     - 0.108, 0.103 V
     - 34.7 uA
   * - ff, passives wcs, -40 C, 1.14 V
     - +0.27 %
     - -0.03 %
     - +5.7 mV
     - +0.238 V
     - 0.051, 0.046 V
     - 16.2 uA
   * - ff, passives wcs, -40 C, 1.26 V
     - +0.28 %
     - +0.13 %
     - +10.7 mV
     - +0.123 V
     - 0.165, 0.160 V
     - 16.9 uA
   * - ff, passives wcs, 125 C, 1.14 V
     - -0.21 %
     - -0.49 %
     - +2.5 mV
     - +0.080 V
     - 0.064, 0.056 V
     - 27.8 uA
   * - ff, passives wcs, 125 C, 1.26 V
     - -0.04 %
     - -0.20 %
     - +10.7 mV
     - -0.033 V
     - 0.174, 0.166 V
     - 28.9 uA


The first load stays within 0.36 % of its intended current, and the second load, on the same gate line, within 0.67 % of its own, well inside the 5 % past which the plan adds a second loop. The cascode works in triode at fast transistors with slow passives at 125 C and 1.26 V, where its margin is -0.033 V, and the loop holds the reference's drain within 10.7 mV of the replica's collector there. The loads are nearest triode at slow transistors with fast passives, 125 C and 1.14 V, where the first has 2.0 mV over vdss and the second is 3.2 mV into triode, a listed weakness that every row there still meets.

The sizing counts every branch of the supply. ``python3 -m waitlessrf.blocks.lna budget`` on commit 4d9aebf gives at fast_hot:

.. list-table::
   :header-rows: 1

   * - branch
     - counted
     - simulated
   * - first load
     - 3.206 mA
     - 3.312 mA
   * - second load
     - 1.311 mA
     - 1.352 mA
   * - reference, two units
     - 0.291 mA
     - 0.301 mA
   * - replica feed
     - 0.146 mA
     - 0.151 mA
   * - beta multiplier, both branches
     - 0.073 mA
     - 0.072 mA
   * - output mirror's diode
     - 0.036 mA
     - 0.036 mA
   * - shift sink
     - 0.009 mA
     - 0.008 mA

The count is 5.07 mA and the schematic 5.23 mA, 3.1 % more, because the output mirror's sinks run a few % above eight times the diode's current where line sits far below the diode's gate voltage. The start-up's pull-up draws 1.7 to 4.1 uA once the cell runs.

With en low the supply falls to leakage. The off_branches bench reads each path at the device that blocks it.

.. list-table::
   :header-rows: 1

   * - corner
     - supply off
     - loads
     - precharge switch
     - sinks
     - beta multiplier and start-up
     - boost
     - rest
   * - tt
     - 11.3 nA
     - 1.0 nA
     - 0.3 nA
     - 0.3 nA
     - 0.2 nA
     - 0.01 nA
     - 9.4 nA
   * - slow_cold
     - 1.4 nA
     - 0.0 nA
     - 0.0 nA
     - 0.0 nA
     - 0.0 nA
     - 0.00 nA
     - 1.4 nA
   * - fast_hot
     - 845.2 nA
     - 324.1 nA
     - 110.0 nA
     - 73.5 nA
     - 43.4 nA
     - 3.42 nA
     - 290.9 nA
   * - slow_hot
     - 72.5 nA
     - 27.5 nA
     - 7.3 nA
     - 2.4 nA
     - 1.5 nA
     - 0.10 nA
     - 33.7 nA
   * - fast and hot, 1.14 V
     - 795.2 nA
     - 320.8 nA
     - 107.0 nA
     - 68.7 nA
     - 42.8 nA
     - 3.36 nA
     - 252.6 nA
   * - ss, passives bcs, -40 C, 1.14 V
     - 1.4 nA
     - 0.0 nA
     - 0.0 nA
     - 0.0 nA
     - 0.0 nA
     - 0.00 nA
     - 1.4 nA
   * - ss, passives bcs, -40 C, 1.26 V
     - 2.2 nA
     - 0.0 nA
     - 0.0 nA
     - 0.0 nA
     - 0.0 nA
     - 0.00 nA
     - 2.2 nA
   * - ss, passives bcs, 125 C, 1.14 V
     - 72.5 nA
     - 27.5 nA
     - 7.3 nA
     - 2.4 nA
     - 1.5 nA
     - 0.10 nA
     - 33.7 nA
   * - ss, passives bcs, 125 C, 1.26 V
     - 78.3 nA
     - 27.8 nA
     - 7.5 nA
     - 2.5 nA
     - 1.5 nA
     - 0.11 nA
     - 38.8 nA
   * - ff, passives wcs, -40 C, 1.14 V
     - 15.4 nA
     - 0.1 nA
     - 0.0 nA
     - 0.1 nA
     - 0.0 nA
     - 0.00 nA
     - 15.2 nA
   * - ff, passives wcs, -40 C, 1.26 V
     - 23.9 nA
     - 0.1 nA
     - 0.0 nA
     - 0.1 nA
     - 0.0 nA
     - 0.00 nA
     - 23.7 nA
   * - ff, passives wcs, 125 C, 1.14 V
     - 795.2 nA
     - 320.8 nA
     - 107.0 nA
     - 68.7 nA
     - 42.8 nA
     - 3.36 nA
     - 252.6 nA
   * - ff, passives wcs, 125 C, 1.26 V
     - 845.2 nA
     - 324.1 nA
     - 110.0 nA
     - 73.5 nA
     - 43.4 nA
     - 3.42 nA
     - 290.9 nA


Wake-up
-------

The wake bench's settling after each rising edge of en, from the run under Results, is below with the final window's gain against the .ac reference, the error of largest magnitude over the five edges. That bench ran all five edges in one transient. It is now split in two, the wake bench for the first edge and wake_sleeps for the four after a sleep (Benches). On commit f5cce80, with the pacer still at 28 GHz, the two benches gave every settling of this table again at tt, slow_cold, fast_hot, slow_hot and ff with wcs passives at -40 C and 1.14 V, and each final error within 0.002 dB (CI time).

.. list-table::
   :header-rows: 1

   * - corner
     - first edge
     - after 10 ns
     - after 100 ns
     - after 1 us
     - after 10 us
     - final error
   * - tt
     - 29.75 ns
     - 29.25 ns
     - 29.25 ns
     - 29.50 ns
     - 29.75 ns
     - -0.031 dB
   * - slow_cold
     - 34.25 ns
     - 33.00 ns
     - 33.00 ns
     - 33.00 ns
     - 33.25 ns
     - -0.036 dB
   * - fast_hot
     - 14.00 ns
     - 14.75 ns
     - 14.25 ns
     - 14.00 ns
     - 14.00 ns
     - -0.026 dB
   * - slow_hot
     - 28.50 ns
     - 29.00 ns
     - 28.75 ns
     - 28.50 ns
     - 28.50 ns
     - -0.023 dB
   * - fast and hot, 1.14 V
     - 20.00 ns
     - 20.25 ns
     - 20.00 ns
     - 20.00 ns
     - 20.00 ns
     - -0.024 dB
   * - ss, passives bcs, -40 C, 1.14 V
     - 17.25 ns
     - 18.75 ns
     - 18.75 ns
     - 18.75 ns
     - 18.75 ns
     - -0.034 dB
   * - ss, passives bcs, -40 C, 1.26 V
     - 30.00 ns
     - 29.50 ns
     - 29.50 ns
     - 29.75 ns
     - 29.75 ns
     - -0.037 dB
   * - ss, passives bcs, 125 C, 1.14 V
     - 27.00 ns
     - 27.25 ns
     - 27.25 ns
     - 27.00 ns
     - 27.00 ns
     - -0.022 dB
   * - ss, passives bcs, 125 C, 1.26 V
     - 20.75 ns
     - 21.25 ns
     - 21.00 ns
     - 21.00 ns
     - 20.75 ns
     - -0.023 dB
   * - ff, passives wcs, -40 C, 1.14 V
     - 35.25 ns
     - 35.00 ns
     - 35.00 ns
     - 35.00 ns
     - 35.25 ns
     - -0.047 dB
   * - ff, passives wcs, -40 C, 1.26 V
     - 34.50 ns
     - 34.50 ns
     - 34.50 ns
     - 34.50 ns
     - 34.50 ns
     - -0.052 dB
   * - ff, passives wcs, 125 C, 1.14 V
     - 18.50 ns
     - 18.75 ns
     - 18.75 ns
     - 18.50 ns
     - 18.50 ns
     - -0.024 dB
   * - ff, passives wcs, 125 C, 1.26 V
     - 27.75 ns
     - 26.75 ns
     - 27.50 ns
     - 27.75 ns
     - 27.75 ns
     - -0.025 dB

.. list-table::
   :header-rows: 1

   * - corner
     - S21 least
     - S11 greatest
     - mu least
   * - tt
     - 18.42 dB
     - -17.89 dB
     - 1.275
   * - slow_cold
     - 15.75 dB
     - -13.71 dB
     - 1.426
   * - fast_hot
     - 20.48 dB
     - -21.29 dB
     - 1.175
   * - slow_hot
     - 15.10 dB
     - -12.99 dB
     - 1.429
   * - fast and hot, 1.14 V
     - 19.18 dB
     - -18.06 dB
     - 1.236
   * - ss, passives bcs, -40 C, 1.14 V
     - 16.94 dB
     - -16.52 dB
     - 1.245
   * - ss, passives bcs, -40 C, 1.26 V
     - 18.58 dB
     - -20.26 dB
     - 1.175
   * - ss, passives bcs, 125 C, 1.14 V
     - 16.15 dB
     - -14.97 dB
     - 1.281
   * - ss, passives bcs, 125 C, 1.26 V
     - 17.67 dB
     - -18.00 dB
     - 1.205
   * - ff, passives wcs, -40 C, 1.14 V
     - 19.23 dB
     - -16.95 dB
     - 1.391
   * - ff, passives wcs, -40 C, 1.26 V
     - 20.65 dB
     - -20.94 dB
     - 1.288
   * - ff, passives wcs, 125 C, 1.14 V
     - 18.13 dB
     - -15.47 dB
     - 1.421
   * - ff, passives wcs, 125 C, 1.26 V
     - 19.29 dB
     - -18.21 dB
     - 1.339


No bench applies a sleep under 10 ns. After steady operation, ``python3 studies/lna_short_sleep.py`` on commit cc9cf70 sleeps the amplifier for 0.5 to 5 ns and wakes it with the same tone and reader, and every case meets the row.

.. list-table::
   :header-rows: 1

   * - corner
     - after 0.5 ns
     - after 1 ns
     - after 2 ns
     - after 5 ns
   * - slow_cold
     - 39.25 ns
     - 37.00 ns
     - 34.00 ns
     - 32.75 ns
   * - tt
     - 31.00 ns
     - 30.00 ns
     - 29.25 ns
     - 29.00 ns
   * - fast_hot
     - 20.25 ns
     - 13.25 ns
     - 14.00 ns
     - 14.50 ns

The sleep switches and the timer's clears reset the cell within about 2 ns, so from 2 ns on the wake-up is that of the first edge. A shorter sleep leaves the gate line partly discharged when the boost fires again, which adds up to 5 ns at slow_cold.

The wake-up is the same after every sleep within 1.5 ns, from the DC off point to 10 us, because every node is held in sleep and the timer's delays are cleared at once when en falls. The last window's gain lies within 0.06 dB of the .ac reference at every corner, so the -60 dBm tone does not compress the amplifier (design review R16).

The sizing's wake-up budget adds the beta multiplier's start (t_core, its gate lines charged at full drive), the replica's settling (t_loop), the boost's slewing of the gate line (C dV/I, cut at the boost's pulse), the tail of the gate line from where the boost stops to the error that moves S21 by 1 dB (tau ln(dV_tail/dV_1dB), tau being the line's capacitance over the reference's gm while Rf is bypassed), and the core's own t_amp. ``python3 -m waitlessrf.blocks.lna budget`` on commit 4d9aebf gives:

.. list-table::
   :header-rows: 1

   * - corner
     - t_core
     - t_loop
     - C dV/I
     - tail
     - t_amp
     - budget
     - wake bench
   * - tt
     - 1.64 ns
     - 0.23 ns
     - 3.11 ns
     - 11.10 ns
     - 8.50 ns
     - 24.58 ns
     - 29.75 ns
   * - slow_cold
     - 1.88 ns
     - 0.28 ns
     - 3.72 ns
     - 16.01 ns
     - 8.50 ns
     - 30.39 ns
     - 34.25 ns
   * - slow_hot
     - 2.54 ns
     - 0.30 ns
     - 3.83 ns
     - 14.03 ns
     - 8.75 ns
     - 29.45 ns
     - 28.50 ns
   * - fast_hot
     - 1.50 ns
     - 0.20 ns
     - 2.57 ns
     - 7.93 ns
     - 8.50 ns
     - 20.69 ns
     - 14.00 ns

The tail dominates. The budget takes the boost's current as half the full drive of one of its two stacked devices, which leaves 0.40 to 0.45 V of a 0.72 to 0.78 V swing to the tail. The review's run at slow_cold found the boost stronger than that, stopping 34 mV short of the final gate voltage, and the tail coming mostly from the beta multiplier's overshoot at start-up, which the budget does not model (design review, the bias cell as designed). The budget and the bench still agree within a factor of 2. A boost twice as wide overshot the gate line by 0.24 V at slow_cold on an earlier sizing, where the cascode then limits the current that pulls the line back, and the wake-up grew from 30 to 33 ns, so the boost stays at 2 um. A test runs the wake bench's first window at slow_cold and holds the budget within a factor of 2 of it.

The core's own wake-up with the gate stepped ideally, t_amp, depends on the precharge pulse. On an earlier sizing, ``signoff sim signoff/lna_crossings.toml t_amp --schematic --corner slow_cold,slow_hot,fast_hot,tt,fs_cold_high --at precharge_ns=0.001,1.5,2,2.5,3,3.5,4,5,6`` on commit dad027d gave the figures below, where fs_cold_high is fast transistors with slow passives at -40 C and 1.26 V. A pulse of 1 ps leaves the switch off.

.. list-table::
   :header-rows: 1

   * - pulse
     - slow_cold
     - slow_hot
     - fast_hot
     - tt
     - fs_cold_high
   * - none
     - 32.5 ns
     - 20.0 ns
     - 11.0 ns
     - 17.75 ns
     - 19.0 ns
   * - 1.5 ns
     - 22.5 ns
     - 10.75 ns
     - 7.0 ns
     - 8.25 ns
     - 6.25 ns
   * - 2 ns
     - 18.25 ns
     - 7.75 ns
     - 8.25 ns
     - 8.25 ns
     - 11.75 ns
   * - 2.5 ns
     - 14.0 ns
     - 7.75 ns
     - 9.25 ns
     - 9.25 ns
     - 13.5 ns
   * - 3 ns
     - 10.5 ns
     - 10.25 ns
     - 10.0 ns
     - 11.5 ns
     - 15.0 ns
   * - 3.5 ns
     - 9.75 ns
     - 11.25 ns
     - 10.5 ns
     - 12.75 ns
     - 15.75 ns
   * - 4 ns
     - 11.25 ns
     - 12.25 ns
     - 11.25 ns
     - 13.5 ns
     - 16.5 ns
   * - 5 ns
     - 14.75 ns
     - 13.75 ns
     - 12.25 ns
     - 14.75 ns
     - 17.75 ns
   * - 6 ns
     - 17.0 ns
     - 15.0 ns
     - 13.25 ns
     - 15.75 ns
     - 19.0 ns

A short pulse leaves the block to charge through RF1, and a long one overshoots the base and saturates the first stage. A fixed pulse meets 15 ns at all five only from 2.5 to 3 ns. The switch is strong at fast transistors and weak at slow ones, so a pulse that is longer at slow transistors and shorter at fast ones, as a MOS delay is, widens the window: 2.5 to 5 ns at slow_cold against 1.5 to 3 ns at fs_cold_high. The bias cell's timer must keep its pulse inside that window at every corner (design review, the core as sized).

The attempts on the way, each on the sizing named:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - attempt
     - result
   * - The plan's study blocks, 15 pF at both ports and a 5.4 pF coupling capacitor, no precharge
     - t_amp 42 ns at slow_cold, from the plan's study (design review R17)
   * - The input block alone, 15 pF, with no precharge pulse, on commit dad027d
     - t_amp 32.5 ns at slow_cold and 11.0 ns at fast_hot, from the pulse table above
   * - Smaller blocks without precharge, the input block cut to 4 to 8 pF
     - ``python3 studies/lna_input_block.py`` on commit b502d3e, the sizing code's mu and S11 over every corner and crossing and the t_amp bench with the switch off: 12.0 pF gives 28.75 ns at slow_cold and mu 1.140, 9.65 pF gives 24.0 ns and mu 1.089, and 3.77 pF gives 14.5 ns but mu 1.013 at 0.1 GHz and S11 -11.93 dB, short of both targets
   * - The precharge switch on the first base with a fixed 3 ns pulse, on commit dad027d
     - t_amp from 5.25 to 15.0 ns over every corner and crossing, the table above


The timer's precharge pulse is an RC delay of rppd and cap_cmim, 1.6 ns by its time constant at tt and longer at the slow passives. In the whole amplifier the precharge comes after the boost, when the loads are already on, and shortens the wake-up by 5.75 ns at slow_cold: with the core's precharge input held high the wake bench gives 40.0 ns at slow_cold and 30.25 ns at tt (Faults).

Mismatch
--------

CI samples mismatch at tt only, 20 fixed seeds, for the rows s21_mismatch, s11_mismatch and idd_mismatch. ``signoff sim signoff/lna.toml sp op --schematic --samples 300 --corner tt,slow_cold,slow_hot`` on commit 4d9aebf runs 300 fixed-seed samples of the kit's mismatch at each of three corners (design review R9). Every sample meets every row.

.. list-table::
   :header-rows: 1

   * - corner
     - S21 least
     - S21 sigma
     - S11 greatest
     - S11 sigma
     - supply
     - supply sigma
     - 3 sigma of the supply
   * - tt
     - 19.04 dB
     - 0.19 dB
     - -16.88 dB
     - 0.34 dB
     - 3.11 to 3.44 mA
     - 0.054 mA
     - 5.0 %
   * - slow_cold
     - 16.14 dB
     - 0.26 dB
     - -12.39 dB
     - 0.30 dB
     - 1.94 to 2.22 mA
     - 0.047 mA
     - 6.9 %
   * - slow_hot
     - 15.71 dB
     - 0.15 dB
     - -12.04 dB
     - 0.19 dB
     - 3.43 to 3.71 mA
     - 0.046 mA
     - 3.9 %

Both loads follow one gate line, so the supply's relative spread is the load current's. The sizing's shares come from the simulated sensitivity of the first load current to each device's threshold and current factor and the kit's mismatch coefficients (``python3 -m waitlessrf.blocks.lna budget`` on commit 4d9aebf), and they add up to the spread that the samples show within 0.2 %.

.. list-table::
   :header-rows: 1

   * - mirror
     - 3 sigma at tt
     - 3 sigma at slow_cold
   * - load mirror, two reference units against the loads
     - 1.90 %
     - 2.55 %
   * - output mirror, the diode against the eight sinks
     - 2.55 %
     - 3.70 %
   * - beta multiplier, its NMOS pair and PMOS mirror
     - 3.83 %
     - 5.41 %
   * - level shift, the cascode against the shift device
     - 0.17 %
     - 0.30 %
   * - total
     - 4.98 %
     - 7.04 %

The spread misses the plan's budget of 4 % at tt and slow_cold and meets it at slow_hot. The beta multiplier takes the largest share, and its offset weighs more when cold, where n Vt ln K is smallest. A pair large enough to meet the budget would carry several pF on its gate line, which slows its start, and the output mirror's larger units already moved the wake-up at slow_cold from 29 to 34 ns. The budget is listed in signoff/pending as missed. At slow_hot, where the gain is least, the worst of 300 samples still has S21 at 15.71 dB and S11 at -12.04 dB.


Loops and start-up
------------------

``python3 studies/lna_loops.py`` on commit 4d9aebf cuts each loop at one node and finds its return ratio T by Middlebrook's double injection, from two .ac runs with en high. The beta multiplier's loop is cut at its NMOS gate line with the start-up's sense device on the far side, the load loop at line with Rf, the bypass and the reference's gates on the far side, so that the path through the gate line, the loads, the replica and the shift device is cut too.

.. list-table::
   :header-rows: 1

   * - loop
     - corner
     - DC loop gain
     - unity-gain frequency
     - phase margin
   * - beta multiplier
     - tt
     - -0.378
     - none, below one at every frequency
     - none
   * - load loop
     - tt
     - +16.2
     - 418.8 MHz
     - 128.6 degrees
   * - beta multiplier
     - slow_cold
     - -0.381
     - none, below one at every frequency
     - none
   * - load loop
     - slow_cold
     - +18.2
     - 337.7 MHz
     - 133.2 degrees
   * - beta multiplier
     - fast_hot
     - -0.388
     - none, below one at every frequency
     - none
   * - load loop
     - fast_hot
     - +14.9
     - 474.3 MHz
     - 127.3 degrees

A positive T at DC is negative feedback. The beta multiplier's loop is positive feedback of 0.38 at DC and stays below one at every frequency, as a beta multiplier's must at its operating point, so it has neither crossover nor phase margin. The hand figure for an ideal cell in weak inversion, 1/(1 + ln 8) = 0.32, is near the 0.38 simulated. The load loop's gain is low, 15 to 18, because the sink's output resistance sets it, but the load errors above show it enough. A 2 uA step into line at tt gives the same DC gain within 3 % (16.6 against 16.2) with no overshoot.

The same script ramps the supply from zero in 10 ns and in 1 us with en tied to vdd, from every node at 0 V.

.. list-table::
   :header-rows: 1

   * - corner
     - ramp
     - beta multiplier, peak against its operating point
     - settled after the ramp
     - first load, peak against its operating point
     - settled after the ramp
   * - slow_cold
     - 10 ns
     - 2.77
     - 36.5 ns
     - 2.44
     - 84.4 ns
   * - slow_cold
     - 1 us
     - 1.02
     - 5.5 ns
     - 1.02
     - 19.5 ns
   * - fast_hot
     - 10 ns
     - 1.00
     - 28.2 ns
     - 1.00
     - 56.4 ns
   * - fast_hot
     - 1 us
     - 1.01
     - 0.0 ns
     - 1.00
     - 0.0 ns

The cell starts at both corners and both ramps. With a 10 ns ramp at slow_cold, the timer fires while the supply is still low, and the first load overshoots to 2.4 times its current before it settles 84 ns after the ramp, a listed weakness of power-up. The supply's own power-up is not a row of the specification, and the wake bench holds vdd steady. The ramp also does not prove the start-up circuit needed: with the injector's gate tied to vss the cell still starts from leakage, 130 ns after a 10 ns ramp at slow_cold on an earlier run of the study. From the DC off point, which the switches hold at zero current, the start-up is what wakes the cell: the wake bench's first window at slow_cold, run on a copy of commit 55c82e6's netlists with the injector's gate tied to vss (before the start-up was made gentler), leaves the beta multiplier off for all 100 ns and the gain 52 dB short at the window's end.

Faults
------

Each fault is a patch in tests/faults/ whose first lines say that it is a deliberate test bug, planted by ``signoff run signoff/lna.toml`` in a copy of the project and rebuilt with ``python3 -m waitlessrf.blocks.lna netlist``. The faulted figures below are from ``signoff sim signoff/lna.toml`` on patched copies of commit cc9cf70, beside the clean figures of the same corner.

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - fault
     - row
     - clean and faulted figure
   * - RF1 doubled, one of its two parallel segments left out
     - s11_design, at most -11 dB
     - S11 -12.59 dB clean and -9.43 dB faulted at slow_hot, -13.30 and -9.92 dB at slow_cold. The fault now fails the locked -10 dB row too, at slow_hot and slow_cold. The project's row keeps its bound between the clean and the faulted figure, 1.59 dB inside the one and 1.57 dB outside the other at slow_hot, both more than 3 sigma of S11 over 300 samples at slow_hot (0.57 dB).
   * - rfin and rfout exchanged in lna_core's .subckt line
     - s21, at least 12 dB
     - 16.18 dB clean and -40.68 dB faulted at slow_hot: lna connects its core by position, so the benches measure the reverse gain.
   * - Cstart ten times larger, 30 units
     - wake_up, at most 50 ns
     - 34.25 ns clean and 100 ns faulted at slow_cold, 14.00 ns and 100 ns at fast_hot, where the gain is still 52 dB and 6 dB short of the reference at the end of the window and the bench reports the window's length (design review R5 and R6). The figures are the wake bench's first edge in the CI run of commit 2e7ea9d (CI time).
   * - the reference's width doubled, which halves the first load's ratio to it, with the sink and the replica as sized
     - s21, at least 12 dB
     - 16.18 dB clean and 8.19 dB faulted at slow_hot, 16.87 and 8.53 dB at slow_cold. Both loads share the gate line, so the second stage's current halves too, and the locked row catches the fault without a row of the project's own (design review R18).
   * - precharge_n of the core tied low, the precharge switch always on
     - idd, at most 6 mA
     - 5.23 mA clean and 9.11 mA faulted at fast_hot, with S21 at -28 dB.

With the core's precharge input tied to vdd, so that the input block charges through RF1 alone, the wake bench gives 40.0 ns at slow_cold and 30.25 ns at tt on a patched copy of commit cc9cf70, inside the 50 ns row. No row bounds the precharge, so that fault is a listed miss in signoff/pending rather than a fault entry that nothing catches.

Benches
-------

Each bench is a plain ngspice deck in benches/, fed from {vdd}. The row benches hold lna and read only its ports and the supply source, so that they run on an extracted netlist too (design review R22). A post script, ``python3 -m waitlessrf.figures BENCH``, reads what the deck wrote and prints the figures. Each reader fails on a missing or garbled file, a missing band edge, fewer than 36 band points, a transient that ends early or steps too coarsely, or a value that is not finite.

.. list-table::
   :header-rows: 1
   :widths: 13 45 42

   * - bench
     - analysis
     - prints
   * - sp
     - ``.sp`` from 0.1 to 20 GHz in 25 MHz steps, 71 points from 3.1 to 4.85 GHz with both edges
     - s21_min_db, s11_max_db, s22_max_db, mu_min (the least of mu and mu')
   * - ac
     - ``.ac`` with an ideal 50 ohm source and load, 71 points in the band, for tests only
     - s21_min_db and s11_max_db from the port voltages, held within 0.1 dB of sp at every band point by a test
   * - noise
     - ``.noise`` with noiseless terminations, the source's 4 k T0 Z0 at T0 = 290 K
     - nf_max_db. A test reads a matched 3 dB pad at 2.55, 3.01 and 3.75 dB at -40, 17 and 125 C, where ngspice's own ``.sp`` noise figure reads 3.00 dB at 125 C.
   * - op
     - operating point with en high
     - idd_ma
   * - off
     - operating point with en low
     - idd_off_ua
   * - wake
     - ``.ac`` at 4 GHz with en high, then a transient of 101 ns with en rising at 1 ns from the DC off point, followed by a window of 100 ns with a -60 dBm tone at 4 GHz
     - settle_ns and final_error_db of that edge
   * - wake_sleeps
     - ``.ac`` at 4 GHz with en high, then a transient of 11.6 us with en rising at 1 ns from the DC off point and again after sleeps of 10 ns, 100 ns, 1 us and 10 us, each edge followed by a window of 100 ns. The tone is on in the four windows after a sleep.
     - settle_ns, the longest of the four, final_error_db, the final window error of largest magnitude, and for each edge settle_LABEL_ns and final_error_LABEL_db
   * - t_amp
     - lna_core alone with the stand-in: ``.ac`` at 4 GHz and a 60 ns transient at a 5 ps step, the load gate stepped ideally and the precharge pulse at 1 ns
     - t_amp_ns, final_error_db
   * - op_branches
     - the op bench's operating point, in signoff/lna_crossings.toml only, run with --schematic
     - every branch current, each load against its intended current, the reference's drain against the replica's collector, the cascode margin and each load's margin over vdss
   * - off_branches
     - the off bench's operating point, likewise
     - the leakage of each off path and the rest
   * - sp_extra_cbc
     - sp with 10 fF from base to collector of each stage, likewise
     - as sp

The wake benches gate their tone on 2 ns before each rising edge that they read and off at the end of its window, and a 22 GHz sine on an isolated RC, switched on in every window, holds ngspice's step near 6 ps and under 9 ps inside the windows through its truncation-error control, while the sleeps take a free step (design review R19). A breakpoint grid would do the same with 1.6 times the points, because ngspice cuts its step to a tenth at every breakpoint. The reader interpolates each window onto a 5 ps grid and refuses a step over 10 ps. The locked wake_up row reads the first edge from the wake bench, and the project's wake_after_sleep row, with the same 50 ns bound, reads the longest settling after a sleep from wake_sleeps. The wake_sleeps bench wakes the amplifier once without the tone, so that its first sleep follows 100 ns of operation as the others do, and leaves that edge to the wake bench. The pacer runs in that window too, since with a free step through the wake-up ngspice stopped on a time step too small at sf_hot_low and fs_hot_low. The fault that enlarges Cstart fails wake_up and so runs the wake bench alone.

CI runs sp, noise, op, off, wake, wake_sleeps and t_amp at the four corners of signoff/lna.toml, and sp and op over 20 fixed-seed samples at tt.

CI time
-------

The tables below give where the time of ``.ci/run`` goes on 2 cores, before and after the wake bench was split and the pacer changed. Each run is a clean clone of the commit with an empty HOME, pinned with ``taskset`` to two cores. The two runs ran side by side on the same machine, commit 7858684 on cores 2 and 3 and commit 2e7ea9d on cores 0 and 1, with nothing else running. A bench's seconds are its ngspice run alone, from the creation to the last write of the run folder's run.log. The signoff checks' seconds are those that signoff prints.

.. list-table::
   :header-rows: 1

   * - step
     - 7858684
     - 2e7ea9d
   * - pip install
     - 5 s
     - 4 s
   * - build of every view, the kit's LVS and the own checks on the primitives, interleaved by make -j2
     - 181 s
     - 95 s
   * - pytest
     - 175 s, one worker
     - 87 s, two workers
   * - signoff run, primitives
     - 135 s
     - 87 s
   * - signoff run, lna, spec
     - 443 s
     - 444 s
   * - signoff run, lna, faults
     - 821 s
     - 122 s
   * - .ci/run in all
     - 1761 s
     - 840 s

Of the primitives' signoff run, spec takes 26 and 16 s, drc 34 and 17 s, pex 39 and 20 s, lvs 54 and 28 s and faults 80 and 58 s, before and after. Every other lna check is not applicable until lna has a layout.

The bench and fault seconds below are given at tt, slow_cold, fast_hot and slow_hot in that order.

.. list-table:: Seconds of each lna bench a corner
   :header-rows: 1

   * - bench
     - 7858684
     - 2e7ea9d
   * - sp, noise, op, off
     - 0 to 2 s at each corner, and 0 to 2 s for each of the 20 samples of sp and op at tt
     - 0 to 2 s at each corner, and 0 to 2 s for each of the 20 samples of sp and op at tt
   * - t_amp
     - 11, 11, 10 and 10 s
     - 10, 10, 10 and 10 s
   * - wake
     - 194, 195, 197 and 211 s, five windows, 108,806 to 108,825 points
     - 34, 35, 32 and 35 s, one window, 16,939 to 16,954 points
   * - wake_sleeps
     - none, the sleeps ran in wake
     - 177, 177, 153 and 159 s, five windows of which four carry the tone, 85,705 to 85,761 points

.. list-table:: Each lna fault
   :header-rows: 1

   * - fault
     - 7858684
     - 2e7ea9d
   * - cstart_times_ten, wake at four corners
     - 815 s in all, 181, 170, 185 and 277 s a corner
     - 118 s in all, 27, 26, 31 and 34 s a corner
   * - rf_doubled, ports_swapped, mirror_halved, sp at four corners, and precharge_stuck_low, op at four corners
     - 3 to 6 s each, 0 to 2 s a corner
     - 3 to 6 s each, 0 to 2 s a corner

signoff runs each fault's benches one at a time, so the Cstart fault's four wake runs were the longest path of the run. They now run one window each, and the faults take 122 s instead of 821 s. pytest halves on two workers. The lna spec check is as long as before. wake and wake_sleeps together run six paced windows a corner, the first edge twice, with a fifth fewer points in each window, 102,700 points in all against 108,800. CI ends after 14 minutes, against the 60 minutes of the architecture's budget.

The build and the primitives' signoff run, which nothing here changed, took 86 s and 48 s longer in the run of commit 7858684 than in that of 2e7ea9d. An earlier run of commit 7858684, beside one of commit 900344f, took 88 s and 89 s for them and 1672 s in all, so that part of the difference is the machine's. Run apart on commit 7858684, ``make -j2 all`` takes 20 s, ``make -j2 lvs`` 43 s and ``make -j2 rings spirals layout`` 40 s.

Solver and step
~~~~~~~~~~~~~~~

ngspice's KLU solver and a coarser step inside the windows were measured against the default Sparse solver and the pacer at 28 GHz, on the benches of commit f5cce80, whose wake_sleeps bench still took a free step through its first window. Each case ran alone on one core with ``signoff sim signoff/lna_crossings.toml BENCH --schematic --corner CORNER``, six at a time. fs_cold_low, fast transistors with wcs passives at -40 C and 1.14 V, is the crossing with the slowest wake-up (Wake-up).

.. list-table::
   :header-rows: 1

   * - setting
     - corner
     - wake points
     - wake seconds
     - wake settle_ns
     - wake final_error_db
     - wake_sleeps points
     - wake_sleeps seconds
     - wake_sleeps settle_ns, by sleep
     - wake_sleeps final_error_db
   * - Sparse, 28 GHz
     - slow_cold
     - 21,528
     - 43
     - 34.25
     - -0.034
     - 87,368
     - 171
     - 33.00, 33.00, 33.00, 33.25
     - -0.035
   * - Sparse, 28 GHz
     - fast_hot
     - 21,535
     - 47
     - 14.00
     - -0.025
     - 87,361
     - 170
     - 14.75, 14.25, 14.00, 14.00
     - -0.025
   * - Sparse, 28 GHz
     - fs_cold_low
     - 21,525
     - 48
     - 35.25
     - -0.045
     - 87,369
     - 175
     - 35.00, 35.00, 35.00, 35.25
     - -0.046
   * - KLU, 28 GHz
     - slow_cold
     - 21,516
     - 48
     - 34.25
     - -0.034
     - 87,378
     - 175
     - 33.00, 33.00, 33.00, 33.25
     - -0.035
   * - KLU, 28 GHz
     - fast_hot
     - 21,519
     - 43
     - 14.00
     - -0.026
     - 87,358
     - 171
     - 15.00, 14.25, 14.00, 14.00
     - -0.027
   * - KLU, 28 GHz
     - fs_cold_low
     - 21,532
     - 48
     - 35.25
     - -0.045
     - 87,375
     - 171
     - 35.00, 35.00, 35.00, 35.25
     - -0.046
   * - Sparse, 20 GHz
     - slow_cold
     - 15,437
     - 29
     - 34.00
     - -0.051
     - 62,693
     - 116
     - 32.75, 32.50, 32.75, 33.00
     - -0.051
   * - Sparse, 20 GHz
     - fast_hot
     - 15,426
     - 29
     - 14.25
     - -0.039
     - 62,684
     - 114
     - 14.50, 14.25, 14.25, 14.25
     - -0.041
   * - Sparse, 20 GHz
     - fs_cold_low
     - 15,414
     - 27
     - 35.25
     - -0.062
     - 62,681
     - 121
     - 34.75, 34.75, 35.00, 35.00
     - -0.061
   * - Sparse, 22 GHz
     - slow_cold
     - 16,950
     - 29
     - 34.25
     - -0.045
     - 68,861
     - 128
     - 32.75, 32.75, 32.75, 33.00
     - -0.045
   * - Sparse, 22 GHz
     - fast_hot
     - 16,954
     - 29
     - 14.00
     - -0.035
     - 68,845
     - 125
     - 14.50, 14.25, 14.00, 14.25
     - -0.035
   * - Sparse, 22 GHz
     - fs_cold_low
     - 16,954
     - 30
     - 35.25
     - -0.055
     - 68,871
     - 131
     - 34.75, 35.00, 35.00, 35.00
     - -0.056

KLU gave the same points and the same settling within one reader step, and saved no time. With ``options = "klu"`` in [spice] of signoff/lna.toml, which applies to every simulation, sp gave the same figures to the printed digit at the four corners, but ngspice 45 refused ``.noise`` under ``option klu`` at every corner. KLU is not adopted.

The pacer's frequency sets the largest step in a window, 6.9 ps at 28 GHz, 8.8 ps at 22 GHz and 9.7 ps at 20 GHz, against the 10 ps that the reader accepts. At 16 GHz steps of 11.8 to 12.1 ps were refused at every corner. Linear interpolation over the longer steps takes 0.01 to 0.02 dB more off the tone, which shows in the final errors. ``signoff sim signoff/lna_crossings.toml wake wake_sleeps --schematic --corner tt,slow_cold,fast_hot,slow_hot,fs_cold_low``, run on copies of commit f5cce80 at each setting, gives the comparison at all four corners of signoff/lna.toml. Against 28 GHz there, 22 GHz moved no settling by more than 0.25 ns and no final error by more than 0.011 dB, and 20 GHz moved the settling after the 100 ns sleep at slow_cold by 0.50 ns, the bound itself, and the final errors by up to 0.017 dB. The pacer runs at 22 GHz. It takes 21 % fewer points and about a quarter less time.

The free step through wake_sleeps' first window stopped ngspice on a time step too small at sf_hot_low and fs_hot_low on commit 900344f. Commit 2e7ea9d runs the pacer in that window as well, which costs 17,000 points a corner, and both crossings then run, with every settling within 0.25 ns of the five-edge bench under Results. The settling at slow_cold did not change.
