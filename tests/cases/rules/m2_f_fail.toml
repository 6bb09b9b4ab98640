# 10.5 um wide Metal2 plate with a 12 um run at 0.59 um, which clears the 0.24 um tier
status = 1
shapes = [
    ["Metal2.drawing", 0, 0, 12, 10.5],
    ["Metal2.drawing", 0, 11.09, 12, 11.39],
]

[[fails]]
rule = "M2.f"
violations = 1
worst = 0.59
at = [6.0, 10.795]

[examined]
"M2.e" = "2 Metal2 shapes examined, 1 wide"
"M2.f" = "2 Metal2 shapes examined, 1 wide"
