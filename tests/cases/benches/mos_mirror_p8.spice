* stand-in for mos_mirror_p8, its output sources gain1 times the reference current
.subckt mos_mirror_p8 d_ref d_out1 g s b
Vsense s sense 0
Rref sense d_ref 10k
F1 s d_out1 Vsense {gain1}
.ends mos_mirror_p8
