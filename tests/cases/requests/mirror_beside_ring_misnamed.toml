type = "abutment"
cell = "mos_mirror_n114"
arrangement = "ring"
ring_cell = "guard_ring_ptap"
