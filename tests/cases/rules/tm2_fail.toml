# 5.5 um wide TopMetal2 line with a 60 um run at 4.9 um
status = 1
shapes = [
    ["TopMetal2.drawing", 0, 0, 60, 5.5],
    ["TopMetal2.drawing", 0, 10.4, 60, 12.4],
]

[[fails]]
rule = "TM2.bR"
violations = 1
worst = 4.9
at = [30.0, 7.95]

[examined]
"TM2.bR" = "2 TopMetal2 shapes examined, 1 wide"
