# active without pSD is N+, not a tie
status = 1
shapes = [
    ["Activ.drawing", 0, 0, 1, 1],
    ["Activ.drawing", 1.5, 0, 3, 1],
    ["Metal1.drawing", 0.2, 0.2, 0.8, 0.8],
]

[[fails]]
rule = "LU.b"
violations = 2
note = "no substrate tie"

[examined]
"LU.b" = "2 N+ areas and 0 substrate ties examined"
