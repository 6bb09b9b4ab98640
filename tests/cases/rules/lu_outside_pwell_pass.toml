# far actives that are no N+ in PWell: one in NWell, one under PWell.block,
# one under nSD.block and one on Activ filler
status = 0
shapes = [
    ["Activ.drawing", 0, 0, 1, 1],
    ["pSD.drawing", -0.2, -0.2, 1.2, 1.2],
    ["Activ.drawing", 1.5, 0, 3, 1],
    ["Activ.drawing", 30, 0, 32, 1],
    ["NWell.drawing", 29, -1, 33, 2],
    ["Activ.drawing", 30, 10, 32, 11],
    ["PWell.block", 29, 9, 33, 12],
    ["Activ.drawing", 30, 20, 32, 21],
    ["nSD.block", 29, 19, 33, 22],
    ["Activ.filler", 30, 30, 32, 31],
    ["Metal1.drawing", 0.2, 0.2, 0.8, 0.8],
]

[examined]
"LU.b" = "1 N+ area and 1 substrate tie examined"
