type = "spiral"
shape = "octagon"
outer_diameter = "1000u"
width = "2u"
spacing = "2u"
turns = 10.5
ring = "ptap"
