type = "spiral"
shape = "octagon"
outer_diameter = "200u"
width = "5u"
spacing = "2u"
turns = 2.5
centre_tap = true
ring = "ptap"
