# a 0.5 um run at 0.21 um beside a 0.31 um line
status = 0
shapes = [
    ["Metal1.drawing", 0, 0, 2, 0.31],
    ["Metal1.drawing", 0.75, 0.52, 1.25, 0.72],
]
