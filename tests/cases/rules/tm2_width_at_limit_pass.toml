# a 5 um line is not wider than 5 um
status = 0
shapes = [
    ["TopMetal2.drawing", 0, 0, 60, 5.0],
    ["TopMetal2.drawing", 0, 9.9, 60, 11.9],
]
