type = "spiral"
shape = "octagon"
outer_diameter = "100u"
width = "10u"
spacing = "5u"
turns = 2.5
ring = "ptap"
