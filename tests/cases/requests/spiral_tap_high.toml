type = "spiral"
shape = "octagon"
outer_diameter = "1000u"
width = "2u"
spacing = "2u"
turns = 8
centre_tap = true
ring = "ptap"
