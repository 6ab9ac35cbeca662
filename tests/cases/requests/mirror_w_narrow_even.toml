type = "mos_mirror"
device = "sg13_lv_nmos"
w = "0.16u"
l = "0.13u"
fingers = 2
ratios = [1, 1, 4]
dummies = 0
ring = "ptap"
