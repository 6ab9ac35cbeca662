type = "abutment"
cell = "missing_base"
arrangement = "mirrored"
