type = "hbt_pair"
device = "npn13G2"
units = [1, 3]
emitters = 1
dummies = 1
ring = "ptap"
