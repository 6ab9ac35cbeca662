type = "cap_array"
device = "cap_cmim"
w = "75u"
l = "75u"
rows = 2
columns = 2
ring = "ptap"
