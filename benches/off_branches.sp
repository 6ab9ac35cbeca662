lna leakage of each off path with en low, a diagnostic bench for --schematic runs

.include build/lna/lna_counts.spice

Vdd vdd 0 {vdd}
Ven en 0 0
Xdut rfin rfout en vdd 0 lna
Rsource rfin 0 50
Rload rfout 0 50

* Each path is read at the device that blocks it; rest_na is what the listed paths leave of the supply
* current, the logic gates and the switches' junctions.
.control
set num_threads=1
op
let idd_off_na = -i(vdd) * 1e9
let load1 = 0
let k = 1
while k <= load1_units + 1
  set index = "$&k"
  let load1 = load1 + abs(@n.xdut.xcore.xload1.xm{$index}.nsg13_lv_pmos[ids])
  let k = k + 1
end
let load2 = 0
let k = 1
while k <= load2_units
  set index = "$&k"
  let load2 = load2 + abs(@n.xdut.xcore.xload2.xm{$index}.nsg13_lv_pmos[ids])
  let k = k + 1
end
let reference = 0
let k = 1
while k <= reference_units
  set index = "$&k"
  let reference = reference + abs(@n.xdut.xcore.xmreference{$index}.nsg13_lv_pmos[ids])
  let k = k + 1
end
let load1_na = load1 * 1e9
let load2_na = load2 * 1e9
let reference_na = reference * 1e9
let precharge_na = abs(@n.xdut.xcore.xprecharge.nsg13_lv_pmos[ids]) * 1e9
let sink_na = abs(@n.xdut.xbias.xmsink_on.nsg13_lv_nmos[ids]) * 1e9
let shift_na = abs(@n.xdut.xbias.xmshift_on.nsg13_lv_nmos[ids]) * 1e9
let boost_na = abs(@n.xdut.xbias.xmboost_on.nsg13_lv_nmos[ids]) * 1e9
let beta_na = abs(@n.xdut.xbias.xmrref_on.nsg13_lv_nmos[ids]) * 1e9
let startup_na = (abs(@n.xdut.xbias.xminject_on.nsg13_lv_nmos[ids]) + abs(@n.xdut.xbias.xmsense_on.nsg13_lv_nmos[ids])) * 1e9
let rest_na = idd_off_na - load1_na - load2_na - reference_na - precharge_na - sink_na - shift_na - boost_na - beta_na - startup_na
echo "idd_off_na = $&idd_off_na"
echo "load1_na = $&load1_na"
echo "load2_na = $&load2_na"
echo "reference_na = $&reference_na"
echo "precharge_na = $&precharge_na"
echo "sink_na = $&sink_na"
echo "shift_na = $&shift_na"
echo "boost_na = $&boost_na"
echo "beta_na = $&beta_na"
echo "startup_na = $&startup_na"
echo "rest_na = $&rest_na"
.endc
.end
