type = "cap_array"
device = "cap_cmim"
w = "2.4u"
l = "2.4u"
rows = 2
columns = 2
ring = "ptap"
