# the last 0.8 um of the strip lies under GatPoly and still counts as N+ active
status = 1
shapes = [
    ["Activ.drawing", 0, 0, 1, 1],
    ["pSD.drawing", -0.2, -0.2, 1.2, 1.2],
    ["Activ.drawing", 1.5, 0, 21.5, 1],
    ["GatPoly.drawing", 20.7, -0.3, 21.5, 1.3],
    ["Metal1.drawing", 0.2, 0.2, 0.8, 0.8],
]

[[fails]]
rule = "LU.b"
violations = 1
worst = 20.5
