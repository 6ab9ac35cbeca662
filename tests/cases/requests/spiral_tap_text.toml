type = "spiral"
shape = "octagon"
outer_diameter = "200u"
width = "5u"
spacing = "2u"
turns = 2
centre_tap = "yes"
ring = "ptap"
