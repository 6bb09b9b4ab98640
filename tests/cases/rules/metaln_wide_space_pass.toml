# on Metal2 to Metal5, 0.24 um beside a 0.40 um line, 0.23 um beside a 0.39 um line
# and 0.23 um beside a 0.40 um line over a run of exactly 1 um
status = 0
shapes = [
    ["Metal2.drawing", 0, 0, 2, 0.40],
    ["Metal2.drawing", 0, 0.64, 2, 0.84],
    ["Metal2.drawing", 4, 0, 6, 0.39],
    ["Metal2.drawing", 4, 0.62, 6, 0.82],
    ["Metal2.drawing", 8, 0, 10, 0.40],
    ["Metal2.drawing", 8.5, 0.63, 9.5, 0.83],
    ["Metal3.drawing", 0, 2, 2, 2.40],
    ["Metal3.drawing", 0, 2.64, 2, 2.84],
    ["Metal3.drawing", 4, 2, 6, 2.39],
    ["Metal3.drawing", 4, 2.62, 6, 2.82],
    ["Metal3.drawing", 8, 2, 10, 2.40],
    ["Metal3.drawing", 8.5, 2.63, 9.5, 2.83],
    ["Metal4.drawing", 0, 4, 2, 4.40],
    ["Metal4.drawing", 0, 4.64, 2, 4.84],
    ["Metal4.drawing", 4, 4, 6, 4.39],
    ["Metal4.drawing", 4, 4.62, 6, 4.82],
    ["Metal4.drawing", 8, 4, 10, 4.40],
    ["Metal4.drawing", 8.5, 4.63, 9.5, 4.83],
    ["Metal5.drawing", 0, 6, 2, 6.40],
    ["Metal5.drawing", 0, 6.64, 2, 6.84],
    ["Metal5.drawing", 4, 6, 6, 6.39],
    ["Metal5.drawing", 4, 6.62, 6, 6.82],
    ["Metal5.drawing", 8, 6, 10, 6.40],
    ["Metal5.drawing", 8.5, 6.63, 9.5, 6.83],
]

[examined]
"M2.e" = "6 Metal2 shapes examined, 2 wide"
"M5.e" = "6 Metal5 shapes examined, 2 wide"
