# a tie and an N+ area without any metal
status = 2
message = "has no metal on any level"
shapes = [
    ["Activ.drawing", 0, 0, 1, 1],
    ["pSD.drawing", -0.2, -0.2, 1.2, 1.2],
    ["Activ.drawing", 1.5, 0, 3, 1],
]

[examined]
"LU.b" = "1 N+ area and 1 substrate tie examined"
"M1.e" = "0 Metal1 shapes examined, 0 wide"
"TM2.bR" = "0 TopMetal2 shapes examined, 0 wide"
