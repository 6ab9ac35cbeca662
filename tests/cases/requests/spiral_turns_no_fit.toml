type = "spiral"
shape = "square"
outer_diameter = "100u"
width = "10u"
spacing = "2u"
turns = 5
ring = "ptap"
