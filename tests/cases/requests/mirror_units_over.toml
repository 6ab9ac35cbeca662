type = "mos_mirror"
device = "sg13_lv_nmos"
w = "10u"
l = "10u"
fingers = 32
ratios = [4, 5, 16]
dummies = 4
ring = "ptap"
