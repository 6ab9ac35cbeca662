hbt_pair_1to8 base-emitter voltage difference at equal currents

.param iunit=10u
Vdd vdd 0 {vdd}
I1 vdd c1 {iunit}
I2 vdd c2 {iunit}
Vb1 b1 c1 0
Vb2 b2 c2 0
X1 c1 c2 b1 b2 0 0 hbt_pair_1to8
Btemp temp 0 V=temper

.control
set num_threads=1
op
* side 1 has one unit and side 2 eight, so v(c1) - v(c2) is close to VT ln 8
let vt = 1.380649e-23 * (v(temp) + 273.15) / 1.602176634e-19
let ideal = vt * ln(8)
let dvbe = v(c1) - v(c2)
let dvbe_mv = 1000 * dvbe
let ideal_mv = 1000 * ideal
let error = 100 * (dvbe / ideal - 1)
echo "dvbe_mv = $&dvbe_mv"
echo "ideal_mv = $&ideal_mv"
echo "dvbe_error_pct = $&error"
.endc
.end
