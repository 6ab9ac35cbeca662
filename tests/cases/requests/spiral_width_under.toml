type = "spiral"
shape = "octagon"
outer_diameter = "100u"
width = "1.99u"
spacing = "2u"
turns = 2
ring = "ptap"
