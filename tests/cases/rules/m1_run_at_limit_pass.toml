# a run of exactly 1 um is not above 1 um
status = 0
shapes = [
    ["Metal1.drawing", 0, 0, 2, 0.31],
    ["Metal1.drawing", 0.5, 0.52, 1.5, 0.72],
]
