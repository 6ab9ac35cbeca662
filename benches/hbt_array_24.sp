hbt_array_24 array collector current against the replica's

.param iref=100u
Vdd vdd 0 {vdd}
Iref vdd cr {iref}
Vbase br cr 0
Vb b br 0
Vc c 0 {vdd*0.75}
X1 c b cr br 0 0 hbt_array_24

.control
set num_threads=1
op
* the replica's collector current is Iref less the base currents through Vbase
let replica = 100u + i(Vbase)
let error = 100 * (-i(Vc) / (24 * replica) - 1)
let worst = abs(error)
let replica_ua = 1e6 * replica
echo "replica_ua = $&replica_ua"
echo "array_error_pct = $&error"
echo "ratio_error_pct = $&worst"
.endc
.end
