type = "hbt_array"
device = "nokit"
units = 24
emitters = 1
dummies = 1
ring = "ptap"
