type = "guard_ring"
ring = "ptap"
inner_width = "1u"
inner_height = "1u"
width = "0.5u"
