# 0.31 um wide Metal1 line, 2 um long, with a 0.2 um line 0.21 um away over the whole run
status = 1
shapes = [
    ["Metal1.drawing", 0, 0, 2, 0.31],
    ["Metal1.drawing", 0, 0.52, 2, 0.72],
]

[[fails]]
rule = "M1.e"
violations = 1
worst = 0.21
at = [1.0, 0.415]

[examined]
"M1.e" = "2 Metal1 shapes examined, 1 wide"
"M1.f" = "2 Metal1 shapes examined, 0 wide"
