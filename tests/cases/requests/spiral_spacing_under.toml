type = "spiral"
shape = "octagon"
outer_diameter = "100u"
width = "5u"
spacing = "1.995u"
turns = 2
ring = "ptap"
