# 10.5 um wide Metal1 plate with a 12 um run at 0.59 um
status = 1
shapes = [
    ["Metal1.drawing", 0, 0, 12, 10.5],
    ["Metal1.drawing", 0, 11.09, 12, 11.39],
]

[[fails]]
rule = "M1.f"
violations = 1
worst = 0.59
