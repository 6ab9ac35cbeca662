lna supply current with en low

Vdd vdd 0 {vdd}
Ven en 0 0
Xdut rfin rfout en vdd 0 lna
Rsource rfin 0 50
Rload rfout 0 50

* benches/off_branches.sp prints each path's leakage on the schematic
.control
set num_threads=1
op
let idd_off_ua = -i(vdd) * 1e6
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
