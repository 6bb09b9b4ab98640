# the neighbour sits in a child cell placed 0.21 um from the wide line
status = 1
shapes = [
    ["Metal1.drawing", 0, 0, 2, 0.31],
]
child = [
    ["Metal1.drawing", 0, 0, 2, 0.2],
]
placements = [[0, 0.52]]

[[fails]]
rule = "M1.e"
violations = 1
worst = 0.21
