# ties closer together, so the middle of the strip is 19.75 um from both
status = 0
shapes = [
    ["Activ.drawing", 0, 0, 1, 1],
    ["pSD.drawing", -0.2, -0.2, 1.2, 1.2],
    ["Activ.drawing", 40.5, 0, 41.5, 1],
    ["pSD.drawing", 40.3, -0.2, 41.7, 1.2],
    ["Activ.drawing", 1.5, 0, 40, 1],
    ["Metal1.drawing", 0.2, 0.2, 0.8, 0.8],
]
