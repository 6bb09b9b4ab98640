# the same strip ending 19.5 um from the tie
status = 0
shapes = [
    ["Activ.drawing", 0, 0, 1, 1],
    ["pSD.drawing", -0.2, -0.2, 1.2, 1.2],
    ["Activ.drawing", 1.5, 0, 20.5, 1],
    ["nSD.drawing", 1.4, -0.1, 20.6, 1.1],
    ["PWell.drawing", -2, -2, 24, 3],
    ["Metal1.drawing", 0.2, 0.2, 0.8, 0.8],
]

[examined]
"LU.b" = "1 N+ area and 1 substrate tie examined"
