type = "mos_mirror"
device = "sg13_lv_nmos"
w = "1u
l = "1u"
fingers = 2
ratios = [1, 1, 4]
dummies = 1
ring = "ptap"
