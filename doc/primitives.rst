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
     - the same writer, with kit devices as M and Q elements
   * - symbol
     - build/CELL/CELL.sym
     - xschem 3.4 symbol writer, pins in .subckt order

The layout and the netlist share only the request. The device cores are read into Magic after ``gds readonly true``, so Magic writes them back unchanged, and the Tcl script draws the wiring, dummies, rings, pins and labels. Netlists repeat instances and never put m= on a subcircuit.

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
   * - guard_ring
     - ring (ptap or ntap), inner_width, inner_height, width, each on the 0.05 um placement grid
   * - abutment
     - cell, arrangement (mirrored or repeated); the request is named CELL_pair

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

guard_ring
   A tap ring with one row of contacts along its middle, and its single pin ring on Metal1.

abutment
   Two copies of a primitive side by side. The second is mirrored about the joint or repeated. Pins take the prefixes a\_ and b\_, except the ring net, which the two copies share.

Checks
------

``make test`` runs pytest, the kit's KLayout LVS in deep mode on every cell with devices, the ring check on the rings, and ``signoff run`` on signoff/primitives.toml. The kit's run_lvs.py exits 0 on a mismatch as well, so the wrapper reads its summary and fails unless the status is PASS and the netlists match.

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
