type = "mos_mirror"
device = "nokit"
w = "1u"
l = "1u"
fingers = 2
ratios = [1, 1, 4]
dummies = 1
ring = "ptap"
