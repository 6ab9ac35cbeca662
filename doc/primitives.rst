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

A spiral's width and outer diameter must be multiples of 10 nm, so that their halves stay on the grid. Its width stops at 29 um because Slt.c.TM2 asks for slits in TopMetal2 wider than 30 um, and a diagonal drawn on the grid comes out a few nm wider than asked. A request whose tracks do not fit in the outer diameter is refused, and so is one whose inner diameter, across the flats of the innermost track, is under a fifth of the outer diameter, where further turns add series resistance and little inductance. The straight side of the innermost track must also reach, from its middle, a pitch and half a width for a plain spiral's end, or 2.5 widths and 2 spacings for a centre-tapped coil's crossing and its bridge landings.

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
   * - spiral
     - shape (octagon or square), outer_diameter, width (2 to 29 um), spacing (at least 2 um), turns (whole or half, 1 to 10; with a centre tap, whole rings, 2 to 8), centre_tap (true or false, false if left out), ring (ptap)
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

spiral
   An octagonal or square coil on TopMetal2 under the kit's inductor marker IND, drawn with klayout.db into a core and read into Magic like the device cores. Track k has its centre line k pitches inside the outer one. A plain spiral starts at the middle of the bottom side of the outer track, runs counter-clockwise and passes to the next track inward in the bottom-left corner, on a 45 degree diagonal for the octagon. It ends at the middle of the top side of the innermost track for a half count of turns, or at the bottom for a whole count, and a TopMetal1 underpass takes that end outside the coil. A centre-tapped coil has one closed ring a turn, the rings joined by crossings alternately at the top and the bottom, one link of each crossing on TopMetal2 and the other on a TopMetal1 bridge with TopVia2 arrays at its ends. The centre tap is the middle of the innermost ring on the side without a crossing, led out on Metal5 under the bridges. The geometry of the model and of the layout is written out in the Inductor model section. Diagonals are drawn on the 5 nm grid at a width and spacing rounded up, never down. A ptap ring stands 20 um outside the coil. The IND pins and the LA, LB and inductor2 or inductor3 texts are those that the kit's LVS deck looks for.

   ======= ========= =================================
   pin     metal     net
   ======= ========= =================================
   p1      TopMetal2 outer end, at the bottom
   p2      TopMetal2 inner end through the underpass, at the top for a half count and at the bottom for a whole count; the other end of a centre-tapped coil
   ct      TopMetal1 centre tap, at the top or the bottom
   sub     Metal1    substrate, the ring
   ======= ========= =================================

   The netlist holds one kit device, inductor2 or inductor3, with the drawn width, spacing, inner diameter and turns, and the values of the project's model (see Inductor model).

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
   * - wide metal (waitlessrf/checks/wide_metal.py)
     - no metal comes closer than 0.22 um to a Metal1 line wider than 0.3 um, or 0.24 um to a Metal2 to Metal5 line wider than 0.39 um, over a parallel run longer than 1 um; none closer than 0.6 um to a Metal1 to Metal5 line where width and run both pass 10 um; and none closer than 5 um to a TopMetal2 line wider than 5 um over a run longer than 50 um. As in the kit's TM2.bR, TopMetal2 under the inductor marker IND is left out, because the spirals keep 2 um between wide turns.
   * - latch-up (waitlessrf/checks/latch_up.py)
     - every point of every N+ area outside NWell lies within 20 um of a substrate tie, the kit's LU.b

The latch-up check takes its layers from the derivations of the kit's KLayout DRC deck, which sets LU.b of the kit's layout rules (section 7.2 Latch-up Guidelines) as the maximum space from any portion of N+ Activ inside PWell to a pSD-PWell tie. In the deck's derivations N+ Activ is Activ without pSD or nSD:block, and PWell is what lies outside NWell and PWell:block. Each merged N+ area there is judged, so a MOS device's source, drain and channel form one area, and the npn13G2's N+ Activ counts as the deck counts it. A substrate tie is P+ Activ (Activ with pSD) in PWell with a contact inside it. The deck's tie needs no contact, but a tie without one does not hold the substrate, so the check is stricter there. N+ inside NWell, such as an ntap ring, is not judged. DigiSub is not read, because no cell uses it.

The kit's deck grows the ties by 20 um and flags only N+ areas that do not touch the grown ties at all, so a long strip with a tie at one end passes there. The check measures true distance instead. For each area it takes the vertex farthest from the nearest tie by exact point-to-edge distance, and proves it by growing the ties with a 128-sided polygon inscribed in a circle just larger than that distance, which must cover the area. Where the farthest point lies inside the area, as midway between two ties, a bisection on the radius finds it. The figure is bracketed within 0.03 %, 6 nm at 20 um. An area whose bracket straddles 20 um is tried again with the ties grown by exactly 20 um, first with the same polygon and then with one of 2048 sides, and fails as undecided if neither covers it. A strip that ends exactly 20 um from a tie's edge therefore passes, while a corner exactly 20 um from a tie's corner, which no inscribed polygon reaches, fails as undecided. That case is a listed miss in the tests. The run time grows with the number of areas times the number of ties where the farthest points lie inside the areas, about 55 s for 196 such areas on one core in a synthetic grid of N+ squares between ties, and stays under 10 s for 400 areas decided at their corners. The report names each area past 20 um with its farthest point and distance, and on a pass the worst area of the cell. A cell without N+ in the substrate passes with that said, and N+ without any tie fails.

The cases in tests/cases/latch_up/make_cases.py cover a strip 50 nm past and 50 nm inside the limit, two areas in both orders, a farthest point between two ties, a tie in a well, a tie without contact and a tie whose contact only touches its edge from outside, none of which count, a strip exactly at the limit, and one corner whose distance the test works out by hand. The kit's deck, run once with ``run_drc.py --table=latchup``, passes the 20.05 um strip and a 38 um strip that touches its tie, both of which this check fails, and flags a strip that lies wholly 23 um from its tie.

On the committed cells (``make layout`` on commit 21a824e with this check added), the worst distance is 17.62 um, in hbt_array_24 and its pair, at a point near the middle of the array. The 12-unit arrays and hbt_pair_1to8 reach 10.52 um, the mirrors 3.1 um. Capacitor, resistor, spiral and PMOS cells have no N+ in the substrate. An HBT array much larger than 24 units needs ties inside its ring.

Neither signoff's LVS nor the kit's KLayout LVS can compare a cell without devices, so the guard rings and their pair are judged by the ring check. It requires a single closed Metal1 net with every contact on Metal1 and Activ and one label, the ring's, in the top cell. The pending list carries this under a tool row.

Neither can compare a spiral either. signoff's lvs hands inductor2 and inductor3 to the kit's KLayout deck, which counts the separate pieces of TopMetal2 under IND as turns and takes the diameter from the marker's edges, as the kit's own symmetric coil is drawn. It reads spiral_rsm as d=0 and nr_r=2 against the drawn 178 um and 2.5 turns, and spiral_1n likewise. It finds no inductor3 in spiral_ct, because it looks for LA and LB on TopMetal1 and LC on TopMetal2, where the project's coil has p1 and p2 on TopMetal2 and the tap on TopMetal1. The spirals are therefore left out of ``make lvs``, the pending list carries a tool row, and the spiral check (waitlessrf/checks/spiral.py, ``make spirals``) stands in. Along a horizontal line through the coil it finds on each side the number of TopMetal2 tracks that the request implies, each within 5 nm of its place, which fixes the width, spacing, outer diameter and turns. It also requires p1, p2 and the tap labelled once each on one conductor of TopMetal2, TopMetal1 and Metal5 joined through their vias, with no coil metal left unjoined. The left side's line lies a quarter of a diagonal pitch above the centre, where an octagon's left sides are farthest from their corners. A short between turns elsewhere than on that line goes unseen.

signoff signs each spiral off on the model's netlist, build/CELL/CELL.extracted.spice, named as ``extracted`` in signoff/primitives.toml, because Magic sees the coil as one wire. It holds the inductor device with the model's values and the model's capacitances and substrate network as wiring, and signoff's pex requires it to match the schematic and to hold at least half of Magic's capacitance. The device model itself is waitlessrf/models/inductor.spice, given to signoff as spice.include.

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

Inductor model
--------------

waitlessrf/models/inductor.py computes a spiral's lumped model from its request alone, without the layout code. It lays the centre lines of the coil out as straight segments. The plain spiral runs from p1 at the middle of the bottom side of track 0 (shifted right by half a pitch for a whole count of turns) counter-clockwise to its inner end, with the transition to the next track on the line x + y = -(a_k + a_k+1)(1 + tan 22.5 deg)/2 for the octagon, where a_k is the distance from the centre to the centre line of track k. The underpass is a TopMetal1 segment from the inner end to the outer edge. The centre-tapped coil is two windings, p1 to the tap and the tap to p2, each half of every ring joined by ideal 45 degree crossings one pitch wide. The layout draws the same coil on the grid with the crossing's landings, which the model leaves out, as it leaves out the leads.

The inductance is the Greenhouse sum over every pair of segments. A segment's partial self-inductance is Greenhouse's bar formula, (mu0 l / 2 pi)(ln(2 l / GMD) - 1 + AMSD / l), with the exact geometric mean distance of its rectangular section and AMSD = (w + t) / 3. Parallel segments use Grover's closed form for parallel filaments at the geometric mean distance of the two sections, perpendicular ones give zero, and segments at 45 degrees a numerical Neumann integral of the centre lines, which reproduces the closed form on parallel pairs within 0.1 %. The current-sheet formula of Mohan, Hershenson, Boyd and Lee, with their coefficients for the square and the octagon and the inner diameter of n turns, is the check on the sum.

The series resistance is the TopMetal2 and TopMetal1 sheet resistance of the kit's Magic extraction rules, 11 and 18 mohm per square, times the squares of each segment, and the TopVia2 arrays at the kit's ITF figure of 1.1 ohm a via. The skin effect follows the dissertation's equation 4.7 with the thickness from the ITF file (3 um of TopMetal2), which puts the current in one face of the track and doubles the resistance of spiral_rsm by 2.5 GHz. In the SPICE model each winding's inductance is in series with its DC resistance and a parallel R and L, fitted to that resistance at 2.5 and 10 GHz. Its L is taken out of the winding's inductance, so the winding keeps its Greenhouse value at low frequency and loses up to Lp of it as the skin effect sets in.

Cs is the overlap of the underpass or the crossing bridges with the TopMetal2 above them, at the ITF's 2.8 um of oxide. Cox is the kit's TopMetal2 area and fringe capacitance to substrate from the Magic rules, with fringe on both edges of every segment, split between the ends of each winding. Csub and Rsub are a slab of silicon 20 um deep at the target substrate resistivity of 50 ohm cm from the kit's process specification (section 2.13), the depth being the project's choice. It gives the dissertation's typical 1e-7 S/um^2 and 5.3e-3 fF/um^2.

The figures below come from ``python3 -m waitlessrf.models.inductor requests/spiral_rsm.toml requests/spiral_ct.toml requests/spiral_1n.toml --ngspice build/inductor`` on commit 9c7dc2d. The same command simulates each extracted netlist with ngspice at 2.5 GHz, and its input impedance agrees with the Python figure within 4e-6 for all three.

.. list-table::
   :header-rows: 1

   * - request
     - geometry
     - Greenhouse L
     - current-sheet L
     - Greenhouse against current sheet
   * - spiral_rsm
     - octagon, 300 um, 19 um wide, 2 um apart, 2.5 turns
     - 2.470 nH
     - 2.552 nH
     - -3.2 %
   * - spiral_ct
     - octagon, 480 um, 8 um wide, 2 um apart, 5 rings with a centre tap
     - 5.832 nH each half, 21.13 nH in all (k = 0.81)
     - 21.99 nH in all
     - -3.9 %, a rough reference only
   * - spiral_1n
     - square, 132 um, 10 um wide, 2 um apart, 2.5 turns
     - 1.006 nH
     - 1.088 nH
     - -7.5 %

The plan's bar for the sum against the current-sheet formula is 10 % on the square and octagonal spirals, and tests/test_inductor_model.py holds it on a square spiral.

The two published coils are set beside the model below. Neither comparison is a pass mark. The RSM paper simulated its coil in HFSS over 1 um of aluminium, 5 um of oxide and silicon of 10 S/m, and gives only its inductance and Q. The textbook's coil is its own process's 6 nH half coil, whose geometry it does not give; spiral_ct is the project's coil whose half comes nearest it. Q is Im(Z)/Re(Z) at p1, with the other end of the half or the whole coil and the substrate grounded.

.. list-table::
   :header-rows: 1

   * - figure
     - RSM paper
     - spiral_rsm model
     - textbook half coil
     - spiral_ct half coil model
   * - inductance
     - 2 nH
     - 2.470 nH
     - 6 nH
     - 5.832 nH
   * - series resistance
     - not given
     - 1.229 ohm DC, 2.466 ohm at 2.5 GHz
     - 9.3 ohm
     - 5.237 ohm DC, 10.26 ohm at 2.43 GHz
   * - capacitance
     - not given
     - Cs 9.4 fF, Cox 129 fF at each port
     - Cs 220 fF, Gs 0.2 mS
     - Cs 3.3 fF, Cox 159 fF at p1 and 318 fF at the tap
   * - Q
     - 12.54 at 2.5 GHz
     - 11.44 at 2.5 GHz
     - 8.33 at 2.43 GHz
     - 4.39 at 2.43 GHz
   * - peak Q
     - not given
     - 11.57 at 2.03 GHz
     - not given
     - 5.22 at 1.36 GHz
   * - self-resonance
     - not given
     - 12.7 GHz
     - not given
     - 6.49 GHz

The textbook gives its whole coil as 12 nH, 18.6 ohm and Q 7.2 at 2.43 GHz, twice the half. The model's whole coil is 21.13 nH with Q 1.50 at 2.43 GHz, since its halves couple with k = 0.81 and the whole coil resonates at 3.70 GHz. spiral_1n has a peak Q of 12.5 at 15.7 GHz and 6.11 at 2.5 GHz, with its self-resonance at 38 GHz.

The model leaves out several effects, each of which moves a figure in a known direction:

- The skin formula puts the current in one face of the track, which overstates the resistance at a few GHz. With both faces carrying current spiral_rsm would have 1.47 times its DC resistance at 2.5 GHz, not 2.
- Cox counts the fringe on both edges of every track, although the neighbouring turn 2 um away shields most of it. The fringe is half of spiral_rsm's Cox, so Cox and the substrate loss are high and the self-resonance low.
- Cs holds only the underpass or the crossings. The capacitance between neighbouring turns is left out, so Cs is far under the textbook's.
- Proximity and current crowding, the inductance of the vias and leads, the Metal5 tap lead, the ptap ring and eddy currents in the substrate are left out.
- The Greenhouse sum runs 4 to 12 % under the current-sheet formula on small square spirals with few turns.
