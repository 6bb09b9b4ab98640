# pin and filler shapes close to a wide drawn line are not Metal1 drawing
status = 0
shapes = [
    ["Metal1.drawing", 0, 0, 2, 0.31],
    ["Metal1.pin", 0, 0.52, 2, 0.72],
    ["Metal1.filler", 0, -0.41, 2, -0.21],
    ["TopMetal1.drawing", 0, 0.52, 2, 0.72],
]

[examined]
"M1.e" = "1 Metal1 shape examined, 1 wide"
