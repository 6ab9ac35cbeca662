lna_core branch currents and load headroom with the stand-in bias, a diagnostic bench for tests and --schematic runs

.include build/lna_core/lna_core_stand_in.spice

Vdd vdd 0 {vdd}
Vprecharge precharge_n 0 {vdd}
Xdut rfin rfout gate line shift precharge_n vdd 0 lna_core
Xbias gate line shift vdd 0 lna_core_stand_in
Rsource rfin 0 50
Rload rfout 0 50

* The first load's mirror holds the replica feed as unit 1 and the load as units 2 to M+1, the second
* load's mirror only load units. load1_units and load2_units come from the stand-in's include.
.control
set num_threads=1
op
let idd_ma = -i(vdd) * 1000
let stage1 = 0
let k = 2
while k <= load1_units + 1
  set index = "$&k"
  let stage1 = stage1 + @n.xdut.xload1.xm{$index}.nsg13_lv_pmos[ids]
  let k = k + 1
end
let stage2 = 0
let k = 1
while k <= load2_units
  set index = "$&k"
  let stage2 = stage2 + @n.xdut.xload2.xm{$index}.nsg13_lv_pmos[ids]
  let k = k + 1
end
let stage1_ma = stage1 * 1000
let stage2_ma = stage2 * 1000
let feed_ua = @n.xdut.xload1.xm1.nsg13_lv_pmos[ids] * 1e6
let vc1_v = v(xdut.c1)
let vc2_v = v(xdut.c2)
let vb1_v = v(xdut.b1)
let vb2_v = v(xdut.b2)
let replica_v = v(xdut.cr)
let headroom1_v = v(vdd) - v(xdut.c1)
let headroom2_v = v(vdd) - v(xdut.c2)
let saturation1_v = headroom1_v - @n.xdut.xload1.xm2.nsg13_lv_pmos[vdss]
let saturation2_v = headroom2_v - @n.xdut.xload2.xm1.nsg13_lv_pmos[vdss]
echo "idd_ma = $&idd_ma"
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
echo "feed_ua = $&feed_ua"
echo "vc1_v = $&vc1_v"
echo "vc2_v = $&vc2_v"
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
echo "replica_v = $&replica_v"
echo "headroom1_v = $&headroom1_v"
echo "headroom2_v = $&headroom2_v"
echo "saturation1_v = $&saturation1_v"
echo "saturation2_v = $&saturation2_v"
.endc
.end
