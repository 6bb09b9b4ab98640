# N+ square off the tie's corner: its far corner is 15.2 um away in x and in y, 21.496 um straight
status = 1
shapes = [
    ["Activ.drawing", 0, 0, 1, 1],
    ["pSD.drawing", -0.2, -0.2, 1.2, 1.2],
    ["Activ.drawing", 15.2, 15.2, 16.2, 16.2],
    ["Metal1.drawing", 0.2, 0.2, 0.8, 0.8],
]

[[fails]]
rule = "LU.b"
violations = 1
worst = 21.496
at = [16.2, 16.2]
