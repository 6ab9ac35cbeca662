* Lumped models of the project's spirals for the kit's inductor2 and inductor3 devices, which the
* kit's ngspice library does not model. waitlessrf.models.inductor writes each instance's values.
* Each winding is an inductance in series with its DC resistance and a parallel R and L that
* follows the skin effect, the two inductances adding up to the winding's Greenhouse value at low
* frequency. The capacitances and substrate network are in the extracted netlist.

.subckt inductor2 la lb sub w=2u s=2u d=10u nr_r=1 l=1n rdc=1 rp=1 lp=1p
l1 la n1 {l}
r1 n1 n2 {rdc}
r2 n2 lb {rp}
l2 n2 lb {lp}
.ends inductor2

.subckt inductor3 la lb lc sub w=2u s=2u d=10u nr_r=1 l_a=1n l_b=1n k=0.5
+ rdc_a=1 rp_a=1 lp_a=1p rdc_b=1 rp_b=1 lp_b=1p
l1 la n1 {l_a}
r1 n1 n2 {rdc_a}
r2 n2 lc {rp_a}
l2 n2 lc {lp_a}
l3 lc n3 {l_b}
r3 n3 n4 {rdc_b}
r4 n4 lb {rp_b}
l4 n4 lb {lp_b}
k1 l1 l3 {k}
.ends inductor3
