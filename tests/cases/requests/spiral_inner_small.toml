type = "spiral"
shape = "square"
outer_diameter = "110u"
width = "4u"
spacing = "6.005u"
turns = 4.5
ring = "ptap"
