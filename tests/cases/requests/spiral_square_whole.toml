type = "spiral"
shape = "square"
outer_diameter = "100u"
width = "4u"
spacing = "2u"
turns = 2
ring = "ptap"
