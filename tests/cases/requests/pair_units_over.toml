type = "hbt_pair"
device = "npn13G2"
units = [8, 41]
emitters = 1
dummies = 1
ring = "ptap"
