res_array_rf resistance between p and n

* 0.1 V across the array at the nominal supply
Vp p 0 {vdd/12}
Vn n 0 0
Vsub sub 0 0
X1 p n sub res_array_rf

.control
set num_threads=1
op
let r_ohm = v(p) / i(Vn)
echo "r_ohm = $&r_ohm"
.endc
.end
