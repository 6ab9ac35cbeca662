type = "spiral"
shape = "square"
outer_diameter = "20u"
width = "2u"
spacing = "2u"
turns = 1
ring = "ptap"
