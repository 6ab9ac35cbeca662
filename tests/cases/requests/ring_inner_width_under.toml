type = "guard_ring"
ring = "ptap"
inner_width = "0.95u"
inner_height = "6u"
width = "0.8u"
