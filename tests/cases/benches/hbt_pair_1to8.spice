* stand-in for hbt_pair_1to8: ideal diodes whose saturation currents stand in the ratio gain1
.subckt hbt_pair_1to8 c1 c2 b1 b2 e sub
D1 b1 e ideal area=1
D2 b2 e ideal area={gain1}
.model ideal d is=1e-16 n=1
.ends hbt_pair_1to8
