lna branch currents, load errors and the load loop's cascode margin with en high, a diagnostic bench for --schematic runs

.include build/lna/lna_counts.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut rfin rfout en vdd 0 lna
Rsource rfin 0 50
Rload rfout 0 50

* The first load's mirror holds the replica feed as unit 1 and the load as units 2 to M+1, the second
* load's mirror only load units. Each load's intended current is its unit count times the reference
* sink's current over the reference units on the line.
.control
set num_threads=1
op
let idd_ma = -i(vdd) * 1000
let stage1 = 0
let k = 2
while k <= load1_units + 1
  set index = "$&k"
  let stage1 = stage1 + @n.xdut.xcore.xload1.xm{$index}.nsg13_lv_pmos[ids]
  let k = k + 1
end
let stage2 = 0
let k = 1
while k <= load2_units
  set index = "$&k"
  let stage2 = stage2 + @n.xdut.xcore.xload2.xm{$index}.nsg13_lv_pmos[ids]
  let k = k + 1
end
let reference = 0
let k = 1
while k <= reference_units
  set index = "$&k"
  let reference = reference + @n.xdut.xcore.xmreference{$index}.nsg13_lv_pmos[ids]
  let k = k + 1
end
let sink = 0
let k = 1
while k <= sink_units
  set index = "$&k"
  let sink = sink + @n.xdut.xbias.xmsink{$index}.nsg13_lv_nmos[ids]
  let k = k + 1
end
let multiplied = 0
let k = 1
while k <= ratio
  set index = "$&k"
  let multiplied = multiplied + @n.xdut.xbias.xmn2_{$index}.nsg13_lv_nmos[ids]
  let k = k + 1
end
let stage1_ma = stage1 * 1000
let stage2_ma = stage2 * 1000
let stage1_intended_ma = sink * load1_units / reference_units * 1000
let stage2_intended_ma = sink * load2_units / reference_units * 1000
let stage1_error_pct = 100 * (stage1_ma / stage1_intended_ma - 1)
let stage2_error_pct = 100 * (stage2_ma / stage2_intended_ma - 1)
let reference_ma = reference * 1000
let sink_ma = sink * 1000
let feed_ua = @n.xdut.xcore.xload1.xm1.nsg13_lv_pmos[ids] * 1e6
let beta_diode_ua = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] * 1e6
let beta_multiplied_ua = multiplied * 1e6
let output_ua = @n.xdut.xbias.xmnd.nsg13_lv_nmos[ids] * 1e6
let shift_ua = @n.xdut.xbias.xmshift_sink.nsg13_lv_nmos[ids] * 1e6
let startup_ua = abs(@n.xdut.xbias.xmsense_weak.nsg13_lv_pmos[ids]) * 1e6
let vc1_v = v(xdut.xcore.c1)
let vc2_v = v(xdut.xcore.c2)
let replica_v = v(xdut.xcore.cr)
let drain_error_mv = 1000 * (v(xdut.xcore.x) - v(xdut.xcore.cr))
let gate_v = v(xdut.gate)
let cascode_margin_v = v(xdut.xcore.c1) - v(xdut.line) - @n.xdut.xcore.xmcascode.nsg13_lv_pmos[vdss]
let saturation1_v = v(vdd) - v(xdut.xcore.c1) - @n.xdut.xcore.xload1.xm2.nsg13_lv_pmos[vdss]
let saturation2_v = v(vdd) - v(xdut.xcore.c2) - @n.xdut.xcore.xload2.xm1.nsg13_lv_pmos[vdss]
echo "idd_ma = $&idd_ma"
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
echo "stage1_intended_ma = $&stage1_intended_ma"
echo "stage2_intended_ma = $&stage2_intended_ma"
echo "stage1_error_pct = $&stage1_error_pct"
echo "stage2_error_pct = $&stage2_error_pct"
echo "reference_ma = $&reference_ma"
echo "sink_ma = $&sink_ma"
echo "feed_ua = $&feed_ua"
echo "beta_diode_ua = $&beta_diode_ua"
echo "beta_multiplied_ua = $&beta_multiplied_ua"
echo "output_ua = $&output_ua"
echo "shift_ua = $&shift_ua"
echo "startup_ua = $&startup_ua"
echo "vc1_v = $&vc1_v"
echo "vc2_v = $&vc2_v"
echo "replica_v = $&replica_v"
echo "drain_error_mv = $&drain_error_mv"
echo "gate_v = $&gate_v"
echo "cascode_margin_v = $&cascode_margin_v"
echo "saturation1_v = $&saturation1_v"
echo "saturation2_v = $&saturation2_v"
.endc
.end
