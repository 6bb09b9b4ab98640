# 10.5 um plates with a 12 um run on Metal3, Metal4 and Metal5, each level at its own space
status = 1
shapes = [
    ["Metal3.drawing", 0, 0, 12, 10.5],
    ["Metal3.drawing", 0, 11.07, 12, 11.37],
    ["Metal4.drawing", 0, 20, 12, 30.5],
    ["Metal4.drawing", 0, 31.08, 12, 31.38],
    ["Metal5.drawing", 0, 40, 12, 50.5],
    ["Metal5.drawing", 0, 51.09, 12, 51.39],
]

[[fails]]
rule = "M3.f"
violations = 1
worst = 0.57

[[fails]]
rule = "M4.f"
violations = 1
worst = 0.58

[[fails]]
rule = "M5.f"
violations = 1
worst = 0.59
