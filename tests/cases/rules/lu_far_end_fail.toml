# a 20 um N+ strip starts 0.5 um from a 1 um tie, so its far end is 20.5 um away;
# nSD drawing and PWell drawing over it change nothing
status = 1
shapes = [
    ["Activ.drawing", 0, 0, 1, 1],
    ["pSD.drawing", -0.2, -0.2, 1.2, 1.2],
    ["Activ.drawing", 1.5, 0, 21.5, 1],
    ["nSD.drawing", 1.4, -0.1, 21.6, 1.1],
    ["PWell.drawing", -2, -2, 24, 3],
    ["Metal1.drawing", 0.2, 0.2, 0.8, 0.8],
]

[[fails]]
rule = "LU.b"
violations = 1
worst = 20.5
at = [21.5, 0.5]

[examined]
"LU.b" = "1 N+ area and 1 substrate tie examined"
