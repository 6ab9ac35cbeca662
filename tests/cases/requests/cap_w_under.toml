type = "cap_array"
device = "cap_cmim"
w = "1.135u"
l = "10u"
rows = 2
columns = 2
ring = "ptap"
