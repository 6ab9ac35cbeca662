type = "guard_ring"
ring = "ptap"
inner_width = "500u"
inner_height = "500u"
width = "5u"
