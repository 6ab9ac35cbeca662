type = "abutment"
cell = "mos_mirror_n114"
arrangement = "mirrored"
ring_cell = "guard_ring_ptap"
