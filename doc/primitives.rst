Primitives
==========

Each primitive is drawn from a request in requests/, a small TOML file named after the cell. ``make`` writes the views of every request into build/CELL/.

.. list-table::
   :header-rows: 1

   * - view
     - file
     - written by
   * - device cores
     - build/devices/CELL/CORE.gds and CORE.json
     - ``klayout -zz`` with the kit's SG13_dev PCells
   * - layout script
     - build/CELL/CELL.tcl
     - the primitive's generator
   * - layout
     - build/CELL/CELL.gds
     - ``magic -dnull -noconsole`` with the kit's magicrc
   * - netlist for simulation
     - build/CELL/CELL.spice
     - the primitive's netlist writer
   * - netlist for the kit's KLayout LVS
     - build/CELL/CELL.cdl
     - the same writer, with kit devices as M, Q, R and C elements
   * - symbol
     - build/CELL/CELL.sym
     - xschem 3.4 symbol writer, pins in .subckt order

Each primitive has a netlist function beside its layout function. The netlist function computes the intended devices from the request alone and calls none of the layout's placement, slot or grid-drawing code. The layout code places the units and dummies, and stops if it places a different number of devices than the netlist holds. A placement fault that draws an active unit as a dummy therefore shows up in LVS, and signoff/primitives.toml plants two such faults (hbt_array_dummy_pair and mos_mirror_output_dummy). The hbt_array and hbt_pair netlists take the rows and columns of the array from the same function as the layout, because the number of leftover places, which hold dummies, follows from them. A test holds the device count of every committed request against a table written out from the request's fields. An abutment's netlist is the two cells it places, as instances.

The device cores are read into Magic after ``gds readonly true``, so Magic writes them back unchanged, and the Tcl script draws the wiring, dummies, rings, pins and labels. Netlists repeat instances and never put m= on a subcircuit.

Requests
--------

A request that is not valid TOML, lacks a field, has an unknown field, names an unknown device, or gives a size off the 5 nm grid or outside the kit's range stops the build with a message naming the file and the field, and nothing is written into build/. Sizes are in um, as numbers or strings such as "2u".

.. list-table::
   :header-rows: 1

   * - type
     - fields
   * - mos_mirror
     - device (sg13_lv_nmos or sg13_lv_pmos), w (finger width), l, fingers (even), ratios (reference first), dummies, ring (ptap for NMOS, ntap for PMOS)
   * - hbt_array
     - device (npn13G2), units (even), emitters (Nx of each unit), dummies (columns at each side), ring (ptap)
   * - hbt_pair
     - device (npn13G2), units (a list of two, at most one of them odd, 48 in all), emitters, dummies, ring (ptap)
   * - res_array
     - device (rppd or rsil), w, l (of one segment), segments, connection (series or parallel), dummies (segments at each end), ring (ptap)
   * - cap_array
     - device (cap_cmim), w, l (of one unit, 2.4 to 75 um), rows, columns, ring (ptap)
   * - guard_ring
     - ring (ptap or ntap), inner_width, inner_height, width, each on the 0.05 um placement grid
   * - abutment
     - cell, arrangement (mirrored or repeated, and the request is named CELL_pair; or ring, with ring_cell naming a guard_ring of the cell's own ring kind, and the request is named CELL_ring)

Cells
-----

Every cell has its lower left corner at the origin and its outline on the 0.05 um placement grid. Pin centres lie on that grid. A ptap ring's outer edge is the outline. An ntap ring sits 0.35 um inside an NWell that fills the outline, so that abutted cells merge their wells.

mos_mirror
   Units of the requested finger count stand in one row, each a PCell with source diffusion at both ends. Nets with an even unit count take symmetric pairs of places, and an odd reference goes to the centre, so 1:8 is drawn as four outputs, the reference and four outputs. The dummies at both ends have drain, gate and source on s. Sources join a Metal1 rail below the row, the gates a Metal1 line above it, and each drain net a Metal3 track above the gate line.

   ======= ======= ===================================
   pin     metal   net
   ======= ======= ===================================
   d_ref   Metal3  reference drain
   d_outN  Metal3  drain of output N
   g       Metal1  common gate
   s       Metal1  common source
   b       Metal1  bulk, the ring
   ======= ======= ===================================

hbt_array
   The units lie on a grid of odd rows and columns with the replica unit at the centre. Active units are taken in point-symmetric pairs about the replica, nearest first, and the places left over hold dummies, as does one column at each side for each dummy in the request. Dummies short collector and base to the emitter. Each row has Metal3 tracks for c, b and e, and the replica's row also cr and br. Metal4 trunks at both edges join the rows.

   ======= ======= ===================================
   pin     metal   net
   ======= ======= ===================================
   c       Metal4  collectors of the array units
   b       Metal4  bases of the array units
   cr      Metal3  collector of the replica
   br      Metal3  base of the replica
   e       Metal4  all emitters
   sub     Metal1  substrate, the ring
   ======= ======= ===================================

hbt_pair
   The units of both sides share one grid and the hbt_array's tracks and trunks. An odd side takes the centre of an odd grid. The point-symmetric pairs of places, nearest the centre first, go to the side with the smaller share of its units placed so far, so that both sides have their centroid at the grid's centre. Four units in a row read 1 2 2 1, and 1:8 is a 3 by 3 grid with side 1 in the middle. Places left over and the dummy columns hold dummies.

   ======= ======= ===================================
   pin     metal   net
   ======= ======= ===================================
   c1      Metal4  collectors of side 1
   c2      Metal4  collectors of side 2
   b1      Metal4  bases of side 1
   b2      Metal4  bases of side 2
   e       Metal4  all emitters
   sub     Metal1  substrate, the ring
   ======= ======= ===================================

res_array
   Segments stand side by side, each its own rppd or rsil PCell with one segment and no bend. Parallel segments join p along their top heads and n along their bottom heads on Metal1. Series segments are linked at alternate ends, p entering the first at its top. The dummy segments at both ends of the row have both heads tied to the ring.

   ======= ======= ===================================
   pin     metal   net
   ======= ======= ===================================
   p       Metal1  first end of the chain
   n       Metal1  last end of the chain
   sub     Metal1  substrate, the ring
   ======= ======= ===================================

cap_array
   cap_cmim units stand on a grid with 1 um between their Metal5 bottom plates. A TopMetal1 strap along each row joins the top plates into a trunk on the left side, and a Metal5 strap up each column joins the bottom plates into a trunk below the array. The two plates' wiring crosses only where a row strap passes over the edge of a bottom plate. The netlist puts the top plate first. Units under 2.4 um a side are refused, because the PCell then draws its TopMetal1 narrower than TM1.a allows.

   ======= ========= =================================
   pin     metal     net
   ======= ========= =================================
   top     TopMetal1 top plates
   bottom  Metal5    bottom plates
   sub     Metal1    substrate, the ring
   ======= ========= =================================

guard_ring
   A tap ring with one row of contacts along its middle, and its single pin ring on Metal1.

abutment
   Two copies of a primitive side by side. The second is mirrored about the joint or repeated. Pins take the prefixes a\_ and b\_, except the ring net, which the two copies share. The ring arrangement places a guard_ring cell against the primitive's right edge, bottoms aligned, so that the two rings merge into the primitive's ring net. The pins are the primitive's own. One primitive of each type is listed beside its ring in signoff/primitives.toml.

Checks
------

``make test`` runs pytest, the kit's KLayout LVS in deep mode on every cell with devices, the layout checks and the ring check, and ``signoff run`` on signoff/primitives.toml. The kit's run_lvs.py exits 0 on a mismatch as well, so the wrapper reads its summary and fails unless the status is PASS and the netlists match. The kit's deck merges resistors in series and in parallel by default, which would pass a wrong segment count, so resistor arrays and their pairs run with ``--no_series_res --no_parallel_res`` and are compared segment by segment.

The layout checks run on every cell (``make layout``).

.. list-table::
   :header-rows: 1

   * - check
     - passes when
   * - guard ring (waitlessrf/checks/guard_ring.py)
     - a tap ring of the kind that the request names is closed in Activ, implant and Metal1, its contacts leave no stretch longer than 2 um, and every device (MOS gate, npn13G2, poly resistor, MIM) lies inside one of its holes. A PMOS mirror's ring is its ntap well tie, and every other cell's is a ptap ring.
   * - pin grid (waitlessrf/checks/pin_grid.py)
     - the top cell has pins, each pin is a box with its centre on the 0.05 um placement grid and its edges on the 5 nm manufacturing grid, and each carries exactly one label on its own metal

Neither signoff's LVS nor the kit's KLayout LVS can compare a cell without devices, so the guard rings and their pair are judged by the ring check. It requires a single closed Metal1 net with every contact on Metal1 and Activ and one label, the ring's, in the top cell. The pending list carries this under a tool row.

Benches
-------

The mirror and array benches run at every corner on the extracted netlists and print the worst output error against the ratio in percent.

.. list-table::
   :header-rows: 1

   * - bench
     - cell
     - operating point
     - figure
   * - mirror_n114
     - mos_mirror_n114
     - 20 uA into the diode-connected reference, outputs at vdd/2
     - ratio_error_pct, at most 5
   * - mirror_p8
     - mos_mirror_p8
     - 20 uA out of the diode-connected reference, output at vdd/2
     - ratio_error_pct, at most 5
   * - hbt_array_24, hbt_array_12
     - hbt_array_24, hbt_array_12
     - 100 uA into the diode-connected replica, array collector at 0.75 vdd
     - ratio_error_pct against N times the replica's collector current, at most 5
   * - hbt_pair_1to8
     - hbt_pair_1to8
     - 10 uA into each diode-connected side
     - dvbe_error_pct, the base-emitter voltage difference against VT ln 8 at the corner's temperature, from -5 to 5
   * - res_array_rf
     - res_array_rf
     - vdd/12 across the array
     - r_ohm, from 300 to 420
   * - cap_array_5p
     - cap_array_5p
     - 1 V at 1 MHz on the top plate, biased at vdd
     - c_pf from the current into the bottom plate, from 4.4 to 5.7

Results
-------

These figures come from ``signoff run signoff/primitives.toml`` on commit a423326, on the extracted netlists. The worst corner of every row was fast_hot.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - wiring capacitance
     - worst ratio error
     - least over the corners
   * - mos_mirror_n114
     - 267.0 um²
     - 13.3 fF
     - 4.15 %
     - 0.40 %
   * - mos_mirror_p8
     - 262.8 um²
     - 19.5 fF
     - 1.17 %
     - 0.02 %
   * - hbt_array_24
     - 1911.3 um²
     - 86.1 fF
     - 0.93 %
     - 0.02 %
   * - hbt_array_12
     - 1204.7 um²
     - 51.9 fF
     - 0.94 %
     - 0.02 %

The NMOS mirror's error comes from the outputs' drain voltage, vdd/2, against the diode-connected reference at its gate voltage, and it grows with temperature. Its 4.15 % stands close to the 5 % row.

The pair and array primitives were added later. Their figures come from ``signoff run signoff/primitives.toml`` on commit de0b45f, on the extracted netlists, with the bench figures at tt and at the worst corner.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - wiring capacitance
     - bench figure at tt
     - worst corner
   * - hbt_pair_1to1
     - 431.0 um²
     - 28.4 fF
     -
     -
   * - hbt_pair_1to8
     - 880.3 um²
     - 70.9 fF
     - 55.30 mV, 2.81 %
     - 4.31 % at fast_hot
   * - res_array_rf
     - 82.0 um²
     - 2.9 fF
     - 356.2 ohm
     - 326.7 ohm at fast_hot
   * - res_array_rref
     - 143.5 um²
     - 6.8 fF
     -
     -
   * - res_array_rsil
     - 147.0 um²
     - 7.1 fF
     -
     -
   * - cap_array_5p
     - 5367.0 um²
     - 80.4 fF
     - 5.039 pF
     - 4.543 pF at fast_hot
   * - cap_array_1p
     - 1366.0 um²
     - 21.7 fF
     -
     -

Each bench figure was checked against a hand calculation from the kit's typical models.

.. list-table::
   :header-rows: 1

   * - figure
     - hand calculation
     - extracted at tt
   * - hbt_pair_1to8 dvbe
     - VT ln 8 = 53.79 mV, times the model's nf of 1.018, plus 0.25 mV across the emitter resistance (28.5 ohm for one emitter at 10 uA against eight at 1.25 uA), gives 55.0 mV
     - 55.30 mV
   * - res_array_rf
     - two segments of 1 x 2.5 um in parallel, each 260 ohm/sq times 2.5 squares plus 35 ohm at each head, give 360 ohm. The model's effective width, 12 nm wider than drawn, gives 356.2 ohm.
     - 356.2 ohm
   * - cap_array_5p
     - 16 units of 14.4 x 14.4 um at 1.5 fF/um² and 40 aF/um of perimeter give 5.014 pF
     - 5.039 pF, with 25 fF of wiring between the plates

From the same typical sheet and head resistance, the rppd Rref array of five 1 x 3.5 um segments in series comes to 5 times (260 ohm/sq times 3.5 squares plus 70 ohm), or 4900 ohm. The rsil array of four 1 x 5 um segments comes to 4 times (7 ohm/sq times 5 squares plus 9 ohm), or 176 ohm. They have no committed bench. A copy of the res_array_rf bench, run on each with ``signoff sim`` at tt on commit d20fcde, gave 4846 ohm and 173.3 ohm on both the intended-device netlist and the extracted one.

Mismatch
--------

The kit puts random mismatch only into its mismatch corner libraries, and ``signoff sim`` draws from them with fixed seeds. Each sg13_lv MOS instance gets its own threshold shift, current factor, width and length. A_VT is 3.9 mV um for NMOS and 2.2 mV um for PMOS, and A_beta is 0.5 % um and 0.33 % um. Each npn13G2 instance gets its own area factor with a 10 % sigma, whatever its emitter count. The figures below come from ``python3 studies/primitive_mismatch.py`` on commit 1b2ff19. It runs each ratio bench with ``signoff sim signoff/primitives.toml BENCH --samples 300`` at tt and slow_cold on the extracted netlists, and reads the signed figure of every sample.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - mean
     - sigma
     - least
     - greatest
   * - mirror_n114 out1_error_pct
     - tt
     - 2.36 %
     - 3.05 %
     - -4.89 %
     - 11.16 %
   * - mirror_n114 out1_error_pct
     - slow_cold
     - 0.20 %
     - 3.57 %
     - -8.45 %
     - 10.38 %
   * - mirror_n114 out2_error_pct
     - tt
     - 2.19 %
     - 2.46 %
     - -5.39 %
     - 9.41 %
   * - mirror_n114 out2_error_pct
     - slow_cold
     - 0.01 %
     - 2.87 %
     - -8.73 %
     - 8.52 %
   * - mirror_p8 out1_error_pct
     - tt
     - -0.07 %
     - 1.36 %
     - -3.98 %
     - 3.85 %
   * - mirror_p8 out1_error_pct
     - slow_cold
     - -1.07 %
     - 1.51 %
     - -5.32 %
     - 3.26 %
   * - hbt_array_24 array_error_pct
     - tt
     - 0.62 %
     - 10.41 %
     - -19.59 %
     - 34.59 %
   * - hbt_array_24 array_error_pct
     - slow_cold
     - 0.14 %
     - 10.33 %
     - -19.93 %
     - 33.83 %
   * - hbt_array_12 array_error_pct
     - tt
     - 0.99 %
     - 9.60 %
     - -22.55 %
     - 34.62 %
   * - hbt_array_12 array_error_pct
     - slow_cold
     - 0.50 %
     - 9.52 %
     - -22.86 %
     - 33.82 %
   * - hbt_pair_1to8 dvbe_error_pct
     - tt
     - 3.02 %
     - 5.20 %
     - -12.31 %
     - 24.96 %
   * - hbt_pair_1to8 dvbe_error_pct
     - slow_cold
     - 2.20 %
     - 5.18 %
     - -13.07 %
     - 24.09 %

The ratio rows of signoff/primitives.toml bound the figures at the corners without mismatch. With mismatch, the mean and 3 sigma together exceed 5 % for both NMOS outputs at both corners, for the PMOS output at slow_cold (-5.6 %) and for both HBT arrays. The mean of each mirror figure is the systematic error of the outputs' drain voltage against the reference's.

The expected figures are the hand check. It takes one unit's sigma as the root sum of squares of (gm/Id) sigma_VT, sigma_beta/beta and the width and length terms, and sigma_out = sigma_unit sqrt(1 + 1/n) for an output of n units against the single reference unit. ``python3 studies/mirror_mismatch_hand.py`` reads the coefficients from the kit's MOS mismatch library and takes gm/Id and the current's sensitivity to width and length from an operating point of one reference and one output unit at 20 uA, with the typical models at 27 C and the slow ones at -40 C. The width and length terms add about 3 % to the PMOS figure and nothing visible to the NMOS one. For the HBTs the area factor alone gives the array's error a sigma of 10 % sqrt(1 + 1/N), and the pair's delta-Vbe a sigma of VT 0.1 sqrt(1 + 1/8), which is 2.74 mV at 27 C.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - gm/Id
     - expected sigma
     - expected 3 sigma
     - 3 sigma simulated
   * - mirror_n114 out1
     - tt
     - 7.59 /V
     - 2.99 %
     - 9.0 %
     - 9.2 %
   * - mirror_n114 out1
     - slow_cold
     - 9.03 /V
     - 3.55 %
     - 10.7 %
     - 10.7 %
   * - mirror_n114 out2
     - tt
     - 7.59 /V
     - 2.37 %
     - 7.1 %
     - 7.4 %
   * - mirror_n114 out2
     - slow_cold
     - 9.03 /V
     - 2.81 %
     - 8.4 %
     - 8.6 %
   * - mirror_p8 out1
     - tt
     - 7.66 /V
     - 1.33 %
     - 4.0 %
     - 4.1 %
   * - mirror_p8 out1
     - slow_cold
     - 8.65 /V
     - 1.49 %
     - 4.5 %
     - 4.5 %
   * - hbt_array_24
     - tt
     -
     - 10.2 %
     - 30.6 %
     - 31.2 %
   * - hbt_array_12
     - tt
     -
     - 10.4 %
     - 31.2 %
     - 28.8 %
   * - hbt_pair_1to8 delta-Vbe
     - tt
     -
     - 4.96 %
     - 14.9 %
     - 15.6 %

The sigma of a sigma from 300 samples is about 4 % of its value, and the expected and simulated figures agree within 5 %, except hbt_array_12, whose simulated sigma is 8 % under its expected one.

The hbt_array replica unit sets a voltage and is no current reference for the array. Its own area error goes into the array's current in full, so the array current against N times the replica's has a sigma of about 10 % whatever N is, and an array bias that must hold a few percent needs a current set outside the array. The kit's 10 % area sigma does not shrink with emitter count or area, which makes every npn13G2 ratio in these simulations worse than larger devices would give on silicon.
