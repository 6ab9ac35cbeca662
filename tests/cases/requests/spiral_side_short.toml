type = "spiral"
shape = "square"
outer_diameter = "67.99u"
width = "10u"
spacing = "2u"
turns = 1.5
ring = "ptap"
