# p+ active inside NWell is no substrate tie
status = 1
shapes = [
    ["Activ.drawing", 0, 0, 1, 1],
    ["pSD.drawing", -0.2, -0.2, 1.2, 1.2],
    ["NWell.drawing", -1, -1, 1.25, 2],
    ["Activ.drawing", 1.5, 0, 3, 1],
    ["Metal1.drawing", 0.2, 0.2, 0.8, 0.8],
]

[[fails]]
rule = "LU.b"
violations = 1
note = "no substrate tie"

[examined]
"LU.b" = "1 N+ area and 0 substrate ties examined"
