type = "spiral"
shape = "octagon"
outer_diameter = "400u"
width = "29.01u"
spacing = "2u"
turns = 2
ring = "ptap"
