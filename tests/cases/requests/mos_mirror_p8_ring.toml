type = "abutment"
cell = "mos_mirror_p8"
arrangement = "ring"
ring_cell = "guard_ring_ptap"
