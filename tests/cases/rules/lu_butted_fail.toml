# one active, p+ under pSD for its first 1 um and N+ beyond, 20.5 um long past the tie
status = 1
shapes = [
    ["Activ.drawing", 0, 0, 21.5, 1],
    ["pSD.drawing", -0.2, -0.2, 1.0, 1.2],
    ["Metal1.drawing", 0.2, 0.2, 0.8, 0.8],
]

[[fails]]
rule = "LU.b"
violations = 1
worst = 20.5
at = [21.5, 0.5]
