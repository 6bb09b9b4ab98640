# a top cell without shapes
status = 2
message = "has no shapes"
shapes = []
