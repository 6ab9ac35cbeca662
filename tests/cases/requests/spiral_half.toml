type = "spiral"
shape = "octagon"
outer_diameter = "120u"
width = "5u"
spacing = "2.5u"
turns = 2.5
ring = "ptap"
