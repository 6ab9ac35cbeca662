type = "spiral"
shape = "octagon"
outer_diameter = "53.44u"
width = "2u"
spacing = "2u"
turns = 2
centre_tap = true
ring = "ptap"
