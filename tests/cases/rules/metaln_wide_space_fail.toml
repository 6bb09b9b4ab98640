# a 0.40 um line with a neighbour on each of Metal2 to Metal5, each level at its own space
status = 1
shapes = [
    ["Metal2.drawing", 0, 0, 2, 0.40],
    ["Metal2.drawing", 0, 0.60, 2, 0.80],
    ["Metal3.drawing", 0, 2, 2, 2.40],
    ["Metal3.drawing", 0, 2.61, 2, 2.81],
    ["Metal4.drawing", 0, 4, 2, 4.40],
    ["Metal4.drawing", 0, 4.62, 2, 4.82],
    ["Metal5.drawing", 0, 6, 2, 6.40],
    ["Metal5.drawing", 0, 6.63, 2, 6.83],
]

[[fails]]
rule = "M2.e"
violations = 1
worst = 0.20
at = [1.0, 0.50]

[[fails]]
rule = "M3.e"
violations = 1
worst = 0.21
at = [1.0, 2.505]

[[fails]]
rule = "M4.e"
violations = 1
worst = 0.22
at = [1.0, 4.51]

[[fails]]
rule = "M5.e"
violations = 1
worst = 0.23
at = [1.0, 6.515]
