# wide TopMetal2 inside IND is not a wide line for this rule
status = 0
shapes = [
    ["TopMetal2.drawing", 0, 0, 60, 5.5],
    ["TopMetal2.drawing", 0, 10.4, 60, 12.4],
    ["IND.drawing", -1, -1, 61, 13.4],
]

[examined]
"TM2.bR" = "2 TopMetal2 shapes examined, 0 wide"
