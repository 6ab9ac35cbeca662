type = "hbt_array"
device = "npn13G2"
units = 24
emitters = 1
dummies = 1
ring = "ptap"
spacing = 2
