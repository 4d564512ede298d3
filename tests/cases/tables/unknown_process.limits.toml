# Limits case: a corner with a process that the kit does not have
[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "xx_hot"
process = "xx"
temp = 125
