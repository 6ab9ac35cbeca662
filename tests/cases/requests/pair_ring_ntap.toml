type = "hbt_pair"
device = "npn13G2"
units = [2, 2]
emitters = 1
dummies = 1
ring = "ntap"
