# the same line with its neighbour at exactly 5 um
status = 0
shapes = [
    ["TopMetal2.drawing", 0, 0, 60, 5.5],
    ["TopMetal2.drawing", 0, 10.5, 60, 12.5],
]
