type = "spiral"
shape = "octagon"
outer_diameter = "200.005u"
width = "5u"
spacing = "2u"
turns = 2
ring = "ptap"
