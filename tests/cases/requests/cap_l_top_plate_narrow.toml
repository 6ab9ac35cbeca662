type = "cap_array"
device = "cap_cmim"
w = "10u"
l = "2.395u"
rows = 2
columns = 2
ring = "ptap"
