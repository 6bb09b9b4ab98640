# far corner 13 um away in x and in y, 18.385 um straight
status = 0
shapes = [
    ["Activ.drawing", 0, 0, 1, 1],
    ["pSD.drawing", -0.2, -0.2, 1.2, 1.2],
    ["Activ.drawing", 13, 13, 14, 14],
    ["Metal1.drawing", 0.2, 0.2, 0.8, 0.8],
]
