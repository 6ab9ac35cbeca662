type = "spiral"
shape = "octagon"
outer_diameter = "200u"
width = "6u"
spacing = "2u"
turns = 3
centre_tap = true
ring = "ptap"
