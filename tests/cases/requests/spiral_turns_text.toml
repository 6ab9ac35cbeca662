type = "spiral"
shape = "octagon"
outer_diameter = "200u"
width = "5u"
spacing = "2u"
turns = "two"
ring = "ptap"
