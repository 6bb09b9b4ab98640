# a 10 um plate is not wider than 10 um
status = 0
shapes = [
    ["Metal2.drawing", 0, 0, 12, 10.0],
    ["Metal2.drawing", 0, 10.59, 12, 10.89],
]

[examined]
"M2.f" = "2 Metal2 shapes examined, 0 wide"
