# a run of exactly 50 um beside a 5.5 um line
status = 0
shapes = [
    ["TopMetal2.drawing", 0, 0, 60, 5.5],
    ["TopMetal2.drawing", 5, 10.4, 55, 12.4],
]
