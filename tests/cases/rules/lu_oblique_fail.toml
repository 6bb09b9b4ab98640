# N+ square whose far corner is 18.95 um across and 7.85 um up from the tie's corner, 20.512 um straight;
# an octagon grown around the tie would still cover it
status = 1
shapes = [
    ["Activ.drawing", 0, 0, 1, 1],
    ["pSD.drawing", -0.2, -0.2, 1.2, 1.2],
    ["Activ.drawing", 18.95, 7.85, 19.95, 8.85],
    ["Metal1.drawing", 0.2, 0.2, 0.8, 0.8],
]

[[fails]]
rule = "LU.b"
violations = 1
worst = 20.512
at = [19.95, 8.85]
