type = "spiral"
shape = "octagon"
outer_diameter = "1000u"
width = "29u"
spacing = "50u"
turns = 3
ring = "ptap"
