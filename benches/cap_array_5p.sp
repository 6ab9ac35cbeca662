cap_array_5p capacitance between the plates at 1 MHz, top plate biased at vdd

Vtop top 0 dc {vdd} ac 1
Vbottom bottom 0 0
X1 top bottom 0 cap_array_5p

.control
set num_threads=1
ac lin 1 1meg 1meg
* only the current that crosses to the bottom plate, so the plates' capacitance to the substrate stays out
let c_pf = 1e12 * imag(i(Vbottom)) / (2 * pi * 1e6)
echo "c_pf = $&c_pf"
.endc
.end
