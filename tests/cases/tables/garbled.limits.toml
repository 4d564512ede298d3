# Limits case: the corner table is never closed
[[corner]
name = "tt"
process = "tt"
temp = 27
