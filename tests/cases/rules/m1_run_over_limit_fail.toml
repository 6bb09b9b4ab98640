# a 1.05 um run at 0.21 um beside a 0.31 um line
status = 1
shapes = [
    ["Metal1.drawing", 0, 0, 2, 0.31],
    ["Metal1.drawing", 0.5, 0.52, 1.55, 0.72],
]

[[fails]]
rule = "M1.e"
violations = 1
worst = 0.21
