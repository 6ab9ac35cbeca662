mirror_n114 output currents against the reference

.param iref=20u
Vdd vdd 0 {vdd}
Iref vdd d_ref {iref}
Vg g d_ref 0
Vs s 0 0
Vout1 d_out1 0 {vdd/2}
Vout2 d_out2 0 {vdd/2}
X1 d_ref d_out1 d_out2 g s s mos_mirror_n114

.control
set num_threads=1
op
let error1 = 100 * (-i(Vout1) / 20u - 1)
let error2 = 100 * (-i(Vout2) / (4 * 20u) - 1)
let worst = abs(error1) gt abs(error2) ? abs(error1) : abs(error2)
echo "out1_error_pct = $&error1"
echo "out2_error_pct = $&error2"
echo "ratio_error_pct = $&worst"
.endc
.end
