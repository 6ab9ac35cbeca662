type = "guard_ring"
ring = "ptap"
inner_width = "10u"
inner_height = "6u"
width = "5.05u"
