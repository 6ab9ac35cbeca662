type = "abutment"
cell = "hbt_array_12"
arrangement = "ring"
ring_cell = "mos_mirror_n114"
