lna supply current with en high

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut rfin rfout en vdd 0 lna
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
