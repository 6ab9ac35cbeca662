* stand-in for hbt_array_24: the array collector carries gain1 times the replica's collector current,
* and each base draws a current through rbase so that the bench must take it off the reference
.subckt hbt_array_24 c b cr br e sub
Vsense cr sense 0
Rreplica sense e 5k
Rreplicabase br e {rbase}
Rbase b e {rbase}
F1 c e Vsense {gain1}
.ends hbt_array_24
