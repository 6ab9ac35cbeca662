lna_core supply current with the loads on

.include build/lna_core/lna_core_stand_in.spice

Vdd vdd 0 {vdd}
Vbias bias 0 {vdd}
Vprecharge precharge_n 0 {vdd}
Xdut rfin rfout g1 g2 precharge_n vdd 0 lna_core
Xbias g1 g2 xdut.c1 xdut.c2 bias 0 lna_core_stand_in
Rsource rfin 0 50
Rload rfout 0 50

* A row bench reads only the supply source, because device probes void the run on an extracted netlist.
* benches/op_branches.sp prints each branch on the schematic.
.control
set num_threads=1
op
let idd_ma = -i(vdd) * 1000
echo "idd_ma = $&idd_ma"
.endc
.end
