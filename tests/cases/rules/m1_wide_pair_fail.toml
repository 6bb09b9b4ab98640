# two 0.4 um lines facing each other at 0.21 um, both wide
status = 1
shapes = [
    ["Metal1.drawing", 0, 0, 2, 0.40],
    ["Metal1.drawing", 0, 0.61, 2, 1.01],
]

[[fails]]
rule = "M1.e"
violations = 1
worst = 0.21
at = [1.0, 0.505]

[examined]
"M1.e" = "2 Metal1 shapes examined, 2 wide"
