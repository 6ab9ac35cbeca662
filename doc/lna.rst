LNA core
========

lna_core is the amplifier of the lna block without its bias cell. It is a cascade of two npn13G2 common-emitter stages, each with a feedback resistor from collector to base and a PMOS current-source load. A MIM capacitor couples the stages, MIM blocks isolate both ports for DC, an rppd in series with a MIM capacitor loads the output for stability, and a PMOS switch charges the input block when the amplifier wakes. The sizing code in waitlessrf/blocks/lna.py writes blocks/lna.toml, and the schematic netlist build/lna_core/lna_core.spice is generated from that file and the primitives' own netlist functions. Every figure on this page is from that schematic, with kit devices everywhere in the core and an ideal stand-in for the bias cell.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - description
   * - rfin
     - input
     - RF input, 50 ohm, DC-blocked by the input block
   * - rfout
     - output
     - RF output, 50 ohm, DC-blocked by the output block
   * - g1
     - input
     - gate line of the first load and of the replica's feed, from the bias cell
   * - g2
     - input
     - gate line of the second load, from the bias cell
   * - precharge_n
     - input
     - low for the precharge pulse after en rises, high otherwise and in sleep
   * - vdd
     - supply
     - 1.2 V, specified from 1.14 to 1.26 V
   * - vss
     - ground
     - ground and substrate

Each feedback resistor carries the base current from its collector, so each stage biases itself with its collector a few mV above its base. The first stage is matched to 50 ohm against the second stage's input, and the second drives the 50 ohm load. The parts below are those of blocks/lna.toml, with their values from the kit's typical models at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - part
     - primitive
     - size
   * - first stage
     - hbt_array lna_core_q1
     - 22 npn13G2 units of one emitter and the array's replica unit, 2.25 mA at tt
   * - RF1
     - res_array lna_core_rf1
     - two rppd segments of 1 by 9.73 um in parallel, 1285 ohm
   * - replica resistor
     - res_array lna_core_replica
     - eleven segments of RF1's geometry in series, 28.3 kohm, M times RF1
   * - first load
     - mos_mirror lna_core_load1
     - 22 sg13_lv_pmos units of 2 by 2.75 um, L 0.175 um, and one more unit that feeds the replica
   * - second stage
     - hbt_array lna_core_q2
     - 4 units and the replica unit, all five amplifying, 0.818 mA at tt
   * - RF2
     - res_array lna_core_rf2
     - two rppd segments of 1 by 11.405 um in parallel, 1500 ohm
   * - second load
     - mos_mirror lna_core_load2
     - 8 units of the first load's geometry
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
     - rppd of 2 by 1.045 um, 170 ohm, in series with 12 units of 25 by 25 um, 11.3 pF
   * - precharge switch
     - kit sg13_lv_pmos
     - 4 fingers of 10 um, L 0.2 um, from vdd to the first base

The load currents are PTAT over the rppd reference that the bias cell will use, so the stages' gm stays nearly constant over temperature. Relative to tt they are 0.713 at slow_cold, 1.185 at slow_hot and 1.445 at fast_hot. The replica unit carries the first load's unit current at the array's current density through M times RF1, so its collector sits at the first collector's voltage, which the branch bench shows within 0.2 mV at every corner. The bias cell will hold the first load's reference at that voltage.

The benches drive the gate lines from lna_core_stand_in, which the sizing code writes beside the netlist. It makes the PTAT current from an ideal voltage over a kit rppd of the reference's geometry, scales it ideally, and sinks it from a reference PMOS unit of each load whose drain an ideal level shift holds at that stage's collector. An RC of one second filters the gate lines, so the stand-in adds nothing at RF. It is a bench part, and the bias cell replaces it.

The input block charges to the first base's operating voltage at every wake-up. Through RF1 alone that takes far longer than the 15 ns that the plan gives the core (RF1 times the block is 19 ns), so the precharge switch pulls the first base up while precharge_n is low. The bias cell's timer will drive precharge_n low for 3 ns after en rises, together with the gate boost. The coupling capacitor and the output block are small, so that the loads charge them within a few ns. The shunt capacitor is large, so that the shunt stays resistive down to 0.1 GHz, where mu is least, and it costs no wake-up time, because both its plates sit at 0 V.

Sizing
------

``python3 -m waitlessrf.blocks.lna size`` sizes the cascade and writes blocks/lna.toml with a first line that names the command. It reads the kit's models for each corner of signoff/lna.limits.toml, signoff/lna.toml and signoff/lna_crossings.toml.

* The emitter and base resistance of a unit come from the npn13G2 card, 7.13 ohm times 4/Nx for the emitter, with the corner's vbic_re and vbic_rbx factors and the card's temperature exponents. At slow_cold the emitter resistance is 28.5 times 1.27 times 1.11, 40.3 ohm.
* gm, gpi and the junction capacitances of one unit come from an ngspice table of the unit against its collector current, with its base tied to its collector. The overlap and substrate parts come from the card.
* The load's conductance, drain capacitance (intrinsic, junction and overlap), noise and gate voltage come from an ngspice table of one load unit over its source-gate and source-drain voltage.
* The rppd and cap_cmim values come from the kit's cards with the corner's sheet resistance, widening, heads and temperature terms, and tests hold them against ngspice within 0.1 %.

Each stage's operating point follows from its current, the unit table and the feedback resistor. The small-signal model of the cascade is a nodal network of each array as a hybrid-pi with its emitter and base resistance, the feedback resistors, the loads, the capacitors and the precharge switch's drain. It gives S-parameters, mu and mu' and the noise figure with noiseless terminations and the source at 290 K, from 71 points in the band and 99 from 0.1 to 20 GHz. The design equations of the architecture (Gm = gm/(1 + gm re), Av = -(Gm - 1/RF)(RL || RF), Rin = (RF + RL)/(1 + Gm RL)) are the low-frequency limit of this network.

The search moves the unit counts, the currents, RF1, RF2, the shunt resistor and the load length. It raises the least of five margins over every corner and crossing, each scaled by the step that the sizing counts as alike: S21 over 16 dB in 1.5 dB, S11 under -12 dB in 3 dB, NF under 3.2 dB in 0.5 dB, mu over 1.1 in 0.15 and the supply with 4 % of mismatch under 5.4 mA in 0.3 mA. So the gain that the cascade has to spare goes into margin everywhere else, and slow_hot, where the gain is least, holds the S21 margin as the plan's sizing corner. The supply counts both loads, the load's reference copy and the replica feed (design review R12), and three bias cell branches of 50 uA at tt that scale with the loads. The search is a deterministic coordinate search, so the same code writes the same file, and a test holds blocks/lna.toml equal to the generator's output.

On commit dad027d the sizing predicts the figures below (``python3 -m waitlessrf.blocks.lna predict``), beside the schematic's from the run under Results. A test holds S21, S11 and NF within 0.5 dB at slow_cold and slow_hot, and the branch bench's stage currents within 1 % and collector voltages within 5 mV.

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
     - 18.80 dB
     - 18.72 dB
     - -15.27 dB
     - -14.97 dB
     - 1.53 dB
     - 1.74 dB
   * - slow_hot
     - 17.71 dB
     - 17.72 dB
     - -14.37 dB
     - -14.04 dB
     - 2.79 dB
     - 2.81 dB

The supply at fast_hot, as the sizing counts it, is 3.25 mA for the first load, 1.18 mA for the second, 0.15 mA each for the reference copy and the replica feed and 0.22 mA for the bias cell, 4.94 mA in all and 5.14 mA with 4 % of mismatch. The op bench reads 4.56 mA for the core, which holds both loads and the replica feed. A second load loop for stage 2 would add a reference branch of 0.17 mA.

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

The figures come from ``signoff sim signoff/lna_crossings.toml sp noise op_branches t_amp sp_extra_cbc --schematic`` on commit fccf791, at the three locked corners, slow_hot and every crossing. Saturation is the load's source-drain voltage less the kit's vdss, for the first and the second load.

.. list-table::
   :header-rows: 1

   * - corner
     - S21 least
     - S11 greatest
     - NF greatest
     - mu least
     - core supply
     - t_amp
     - saturation
   * - tt
     - 20.29 dB
     - -18.21 dB
     - 1.90 dB
     - 1.362
     - 3.17 mA
     - 11.5 ns
     - 0.133, 0.120 V
   * - slow_cold
     - 18.72 dB
     - -14.97 dB
     - 1.74 dB
     - 1.458
     - 2.26 mA
     - 10.5 ns
     - 0.068, 0.057 V
   * - fast_hot
     - 21.47 dB
     - -21.63 dB
     - 2.20 dB
     - 1.221
     - 4.56 mA
     - 10.0 ns
     - 0.215, 0.197 V
   * - slow_hot
     - 17.72 dB
     - -14.04 dB
     - 2.81 dB
     - 1.465
     - 3.76 mA
     - 10.25 ns
     - 0.081, 0.069 V
   * - fast and hot, 1.14 V
     - 21.08 dB
     - -18.54 dB
     - 2.22 dB
     - 1.276
     - 4.56 mA
     - 9.5 ns
     - 0.090, 0.072 V
   * - ss, passives bcs, -40 C, 1.14 V
     - 19.77 dB
     - -16.57 dB
     - 1.66 dB
     - 1.305
     - 2.75 mA
     - 5.25 ns
     - 0.045, 0.034 V
   * - ss, passives bcs, -40 C, 1.26 V
     - 20.33 dB
     - -20.20 dB
     - 1.63 dB
     - 1.221
     - 2.75 mA
     - 8.75 ns
     - 0.171, 0.161 V
   * - ss, passives bcs, 125 C, 1.14 V
     - 18.78 dB
     - -15.27 dB
     - 2.67 dB
     - 1.337
     - 4.58 mA
     - 8.25 ns
     - 0.045, 0.032 V
   * - ss, passives bcs, 125 C, 1.26 V
     - 19.31 dB
     - -18.10 dB
     - 2.63 dB
     - 1.254
     - 4.58 mA
     - 9.25 ns
     - 0.172, 0.159 V
   * - ff, passives wcs, -40 C, 1.14 V
     - 20.85 dB
     - -16.68 dB
     - 1.41 dB
     - 1.453
     - 2.26 mA
     - 12.75 ns
     - 0.082, 0.072 V
   * - ff, passives wcs, -40 C, 1.26 V
     - 21.21 dB
     - -18.95 dB
     - 1.40 dB
     - 1.453
     - 2.26 mA
     - 15.0 ns
     - 0.206, 0.196 V
   * - ff, passives wcs, 125 C, 1.14 V
     - 19.87 dB
     - -15.74 dB
     - 2.38 dB
     - 1.458
     - 3.74 mA
     - 14.0 ns
     - 0.122, 0.105 V
   * - ff, passives wcs, 125 C, 1.26 V
     - 20.16 dB
     - -17.24 dB
     - 2.36 dB
     - 1.458
     - 3.74 mA
     - 15.0 ns
     - 0.246, 0.229 V

Every schematic target of the plan's budget table that the core can show is met at every corner and crossing. The least margins are S21 1.72 dB over 16 dB at slow_hot, S11 2.04 dB under -12 dB at slow_hot, NF 0.39 dB under 3.2 dB at slow_hot and mu 0.121 over 1.1 at fast_hot, where mu' is least at 0.1 GHz. t_amp reaches the 15 ns target exactly at fast transistors with slow passives and 1.26 V. The supply target needs the bias cell and is left to it. The core's own figures at tt over the 20 fixed-seed samples of the same run are S21 20.03 to 20.53 dB (sigma 0.14 dB), S11 -18.54 to -17.82 dB (sigma 0.19 dB) and a supply of 3.08 to 3.23 mA (sigma 1.2 %).

With 10 fF added between base and collector of each stage (benches/sp_extra_cbc.sp, design review R3), mu least is unchanged at 1.221 at fast_hot, because it is set at 0.1 GHz. The added coupling costs 1.2 to 1.4 dB of S21, to 16.50 dB at slow_hot, and moves S11 by less than 2.1 dB, to -14.27 dB at slow_hot and -19.52 dB at fast_hot.

Wake-up of the core
-------------------

The t_amp bench steps both gate lines from vdd to the stand-in's operating gate voltages at 1 ns, with precharge_n low for the precharge pulse, and demodulates a -60 dBm tone at 4 GHz in windows of four cycles. t_amp is the end of the last window whose gain lies more than 1 dB from the .ac gain of the same deck, and final_error_db is the last window's gain against it. A window fit of an offset and a ramp with the tone keeps the wake-up step at rfout, tens of mV beside a tone of a few mV, out of the gain.

The precharge pulse sets t_amp. ``signoff sim signoff/lna_crossings.toml t_amp --schematic --corner slow_cold,slow_hot,fast_hot,tt,fs_cold_high --at precharge_ns=0.001,1.5,2,2.5,3,3.5,4,5,6`` on commit dad027d gives the figures below, where fs_cold_high is fast transistors with slow passives at -40 C and 1.26 V, the worst crossing. A pulse of 1 ps leaves the switch off.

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

Faults
------

``signoff run signoff/lna.toml`` on commit dad027d plants both faults of the core in copies of the project.

.. list-table::
   :header-rows: 1
   :widths: 18 24 58

   * - fault
     - row
     - clean and faulted figure
   * - RF1 doubled (tests/faults/rf_doubled.patch leaves out one of RF1's two parallel segments)
     - s11_design, at most -11 dB
     - -14.04 dB clean and -10.25 dB faulted at slow_hot, -14.97 and -10.79 dB at slow_cold. The locked -10 dB row passes the faulted core at every locked corner, so the project's row s11_design bounds the same figure at -11 dB, 3.0 dB inside the clean figure and 0.75 dB outside the faulted one at slow_hot. S11's sigma over 20 samples at tt is 0.19 dB, so both gaps exceed 3 sigma.
   * - rfin and rfout exchanged in the .subckt line (tests/faults/ports_swapped.patch)
     - s21_core, at least 12 dB
     - 17.72 dB clean and -44.70 dB faulted at slow_hot: the benches connect by position and measure the reverse gain.

Until lna exists, the locked rows are about a cell that no bench holds, so the faults name the project's rows of the same figures on lna_core. The two faults of the bias cell come with it.

Benches
-------

Each bench is a plain ngspice deck in benches/, fed from {vdd}, with the stand-in included from build/lna_core. A post script, ``python3 -m waitlessrf.figures BENCH``, reads what the deck wrote and prints the figures. Each reader fails on a missing or garbled file, a missing band edge, fewer than 36 band points or a value that is not finite.

.. list-table::
   :header-rows: 1
   :widths: 12 45 43

   * - bench
     - analysis
     - prints
   * - sp
     - ``.sp`` from 0.1 to 20 GHz in 25 MHz steps, 71 points from 3.1 to 4.85 GHz with both edges
     - s21_min_db, s11_max_db, s22_max_db, mu_min (the least of mu and mu')
   * - ac
     - ``.ac`` with an ideal 50 ohm source and load, 71 points in the band
     - s21_min_db and s11_max_db from the port voltages, held within 0.1 dB of sp at every band point by a test
   * - noise
     - ``.noise`` with noiseless terminations, the source's 4 k T0 Z0 at T0 = 290 K
     - nf_max_db. A test reads a matched 3 dB pad at 2.55, 3.01 and 3.75 dB at -40, 17 and 125 C, where ngspice's own ``.sp`` noise figure reads 3.00 dB at 125 C.
   * - op
     - operating point with the loads on
     - idd_ma from the supply source only, so that it runs on an extracted netlist too
   * - op_branches
     - the same operating point, in signoff/lna_crossings.toml only, run with --schematic
     - idd_ma, stage1_ma, stage2_ma, feed_ua, the collector, base and replica voltages, each load's headroom and its margin over vdss, all read from device probes and inner nets
   * - t_amp
     - ``.ac`` at 4 GHz and a 60 ns transient at a 5 ps step, gate steps and the precharge pulse at 1 ns
     - t_amp_ns, final_error_db
   * - sp_extra_cbc
     - sp with 10 fF from base to collector of each stage, in signoff/lna_crossings.toml only
     - as sp

CI runs sp, noise, op and t_amp at the four corners of signoff/lna.toml. The rows s21_core, s11_core, nf_core, stability_core, s11_design, t_amp (at most 15 ns) and t_amp_final_error (within 0.5 dB) hold lna_core's schematic. Each stays in signoff/pending only because lna_core has no layout yet.
