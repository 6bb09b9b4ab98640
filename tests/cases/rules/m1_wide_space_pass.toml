# the same line with its neighbour at exactly 0.22 um
status = 0
shapes = [
    ["Metal1.drawing", 0, 0, 2, 0.31],
    ["Metal1.drawing", 0, 0.53, 2, 0.73],
]

[examined]
"M1.e" = "2 Metal1 shapes examined, 1 wide"
