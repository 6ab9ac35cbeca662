mirror_p8 output current against the reference

.param iref=20u
Vdd vdd 0 {vdd}
Iref d_ref 0 {iref}
Vg g d_ref 0
Vout d_out1 0 {vdd/2}
X1 d_ref d_out1 g vdd vdd mos_mirror_p8

.control
set num_threads=1
op
let error = 100 * (i(Vout) / (8 * 20u) - 1)
let worst = abs(error)
echo "out1_error_pct = $&error"
echo "ratio_error_pct = $&worst"
.endc
.end
