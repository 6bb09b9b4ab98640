# a 0.30 um line is not wider than 0.3 um, so 0.21 um beside it passes
status = 0
shapes = [
    ["Metal1.drawing", 0, 0, 2, 0.30],
    ["Metal1.drawing", 0, 0.51, 2, 0.71],
]

[examined]
"M1.e" = "2 Metal1 shapes examined, 0 wide"
