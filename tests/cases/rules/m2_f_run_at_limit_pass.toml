# a run of exactly 10 um beside a 10.5 um plate
status = 0
shapes = [
    ["Metal2.drawing", 0, 0, 12, 10.5],
    ["Metal2.drawing", 1, 11.09, 11, 11.39],
]
