type = "hbt_array"
device = "npn13G2"
units = 24
emitters = 11
dummies = 1
ring = "ptap"
