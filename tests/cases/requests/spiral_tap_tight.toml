type = "spiral"
shape = "octagon"
outer_diameter = "100u"
width = "10u"
spacing = "10u"
turns = 2
centre_tap = true
ring = "ptap"
