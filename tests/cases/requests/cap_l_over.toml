type = "cap_array"
device = "cap_cmim"
w = "10u"
l = "75.005u"
rows = 2
columns = 2
ring = "ptap"
