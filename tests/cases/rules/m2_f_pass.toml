# the same plate with its neighbour at exactly 0.6 um
status = 0
shapes = [
    ["Metal2.drawing", 0, 0, 12, 10.5],
    ["Metal2.drawing", 0, 11.10, 12, 11.40],
]
