type = "abutment"
cell = "mos_mirror_n114"
arrangement = "ring"
