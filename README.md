# waitlessrf

waitlessrf is a Python library of layout primitives for the IHP SG13G2 process and the blocks built from them. The first block is a 3.1 to 4.85 GHz resistive-feedback npn13G2 low-noise amplifier with a switchable bias cell that wakes it within 50 ns, for a duty-cycled UWB receiver.

A primitive is asked for by a small TOML request in requests/. The library checks the request, draws the device cores with the kit's KLayout PCells, writes a Magic Tcl script that places and wires them, and writes an xschem symbol and the netlist of the intended devices, which each primitive computes from the request alone and not from its placement. A placement fault that draws a unit as a dummy therefore shows up in LVS, and one that places a different number of devices stops the build.

## Primitives

| type | devices | pins |
|---|---|---|
| hbt_array | N npn13G2 units in parallel around one replica unit, dummies, ptap ring | c b cr br e sub |
| hbt_pair | two npn13G2 sides in common-centroid placement, dummies, ptap ring | c1 c2 b1 b2 e sub |
| mos_mirror | sg13_lv_nmos or sg13_lv_pmos, one reference and outputs with integer ratios, dummies, ring | d_ref d_out1 ... g s b |
| res_array | rppd or rsil segments in series or parallel, dummy segments at both ends, ptap ring | p n sub |
| cap_array | cap_cmim units in parallel on a grid, ptap ring | top bottom sub |
| spiral | octagonal or square coil on TopMetal2 with a TopMetal1 underpass, or a centre-tapped coil with crossings, ptap ring; simulated on the project's lumped model | p1 p2 (ct) sub |
| guard_ring | ptap or ntap ring around an inner area | ring |
| abutment | two copies of a primitive side by side, the second mirrored | the copies' pins with a_ and b_, the shared ring once |
| abutment, ring arrangement | a primitive with a guard_ring cell of its ring kind against its right edge | the primitive's pins |

## LNA

lna is the amplifier with its switchable bias. lna_core holds two shunt-feedback npn13G2 stages with PMOS current-source loads, the loop that sets the loads' current, a MIM coupling capacitor, MIM port blocks, an output shunt for stability and a precharge switch that charges the input block at wake-up. lna_bias holds a beta multiplier with its start-up, the mirror that sinks the loop's currents, the gate line's filter, the wake-up timer and the switches that hold every node while en is low. The sizing code in waitlessrf/blocks/lna.py and waitlessrf/blocks/lna_bias.py writes blocks/lna.toml, from which the schematic netlists are generated out of the primitives' netlists. The benches of lna_core alone feed its loop from an ideal stand-in that the same code writes beside its netlist.

| command | does |
|---|---|
| `python3 -m waitlessrf.blocks.lna size` | sizes the cascade and the bias cell, writes blocks/lna.toml and prints the predicted figures and supply branches |
| `python3 -m waitlessrf.blocks.lna bias` | sizes the bias cell for the core of blocks/lna.toml and writes the file back |
| `python3 -m waitlessrf.blocks.lna budget` | prints the supply with every branch, the leakage of every off path, the wake-up budget and each mirror's mismatch share per corner |
| `python3 -m waitlessrf.blocks.lna predict` | prints the predicted figures of blocks/lna.toml at the locked corners and slow_hot |
| `python3 -m waitlessrf.blocks.lna single` | sizes the best single stage with the same code and prints its figures |
| `python3 -m waitlessrf.blocks.lna netlist` | writes the netlists of lna, lna_core and lna_bias, the core benches' stand-in and the wake benches' schedules into build/ (part of `make`) |
| `signoff sim signoff/lna_crossings.toml sp noise op off wake wake_sleeps op_branches off_branches t_amp --schematic` | runs the benches at the locked corners, slow_hot and every crossing |
| `python3 studies/lna_loops.py` | prints the loop gain and phase margin of the beta multiplier and the load loop, and the start-up from zero current |

## Use

The environment needs PDK_ROOT, with the kit in $PDK_ROOT/ihp-sg13g2. The Makefile sets PDK=ihp-sg13g2 itself, because the machine's default kit is another.

| command | what it does |
|---|---|
| `make` | builds every view of every request into build/CELL/: the Magic Tcl script, GDS, SPICE and CDL netlists and the xschem symbol |
| `make test` | runs pytest, the kit's KLayout LVS on every primitive except the spirals, the guard-ring, pin-grid, wide-metal and latch-up checks on every cell, the ring check on the device-free rings, the spiral check on the spirals, and `signoff run` on signoff/primitives.toml and signoff/lna.toml, then prints signoff/pending |
| `python3 -m waitlessrf.models.inductor requests/spiral_rsm.toml` | prints a spiral's Greenhouse and current-sheet inductance, resistance, capacitances, Q and self-resonance |

## Sign-off

The project needs the installed `signoff` command. Its configurations are signoff/primitives.toml and signoff/lna.toml, which include the specification's locked limits, and signoff/lna_crossings.toml, which adds the crossings for runs outside CI. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending, the list of figures not yet met and of parts not yet built.

## Documents

The reference manual is in doc/, with the primitives' results, mismatch and inductor model in doc/primitives.rst, the LNA's design, sizing, corner, wake-up, mismatch and loop results in doc/lna.rst, and the project's design review in doc/design_review.rst.
