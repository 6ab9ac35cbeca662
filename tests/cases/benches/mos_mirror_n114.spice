* stand-in for mos_mirror_n114, its outputs sink gain1 and gain2 times the reference current
.subckt mos_mirror_n114 d_ref d_out1 d_out2 g s b
Vsense d_ref sense 0
Rref sense s 10k
F1 d_out1 s Vsense {gain1}
F2 d_out2 s Vsense {gain2}
.ends mos_mirror_n114
