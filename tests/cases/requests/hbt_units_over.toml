type = "hbt_array"
device = "npn13G2"
units = 50
emitters = 1
dummies = 1
ring = "ptap"
