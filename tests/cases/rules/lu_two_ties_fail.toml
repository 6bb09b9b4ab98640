# a 40 um strip between two ties: its ends are close, its middle is 20.5 um from both
status = 1
shapes = [
    ["Activ.drawing", 0, 0, 1, 1],
    ["pSD.drawing", -0.2, -0.2, 1.2, 1.2],
    ["Activ.drawing", 42, 0, 43, 1],
    ["pSD.drawing", 41.8, -0.2, 43.2, 1.2],
    ["Activ.drawing", 1.5, 0, 41.5, 1],
    ["Metal1.drawing", 0.2, 0.2, 0.8, 0.8],
]

[[fails]]
rule = "LU.b"
violations = 1
worst = 20.5
at = [21.5, 0.5]

[examined]
"LU.b" = "1 N+ area and 2 substrate ties examined"
