type = "spiral"
shape = "circle"
outer_diameter = "200u"
width = "5u"
spacing = "2u"
turns = 2
ring = "ptap"
