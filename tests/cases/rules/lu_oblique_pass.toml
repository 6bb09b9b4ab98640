# far corner 18 um across and 7.45 um up from the tie's corner, 19.481 um straight
status = 0
shapes = [
    ["Activ.drawing", 0, 0, 1, 1],
    ["pSD.drawing", -0.2, -0.2, 1.2, 1.2],
    ["Activ.drawing", 18, 7.45, 19, 8.45],
    ["Metal1.drawing", 0.2, 0.2, 0.8, 0.8],
]
