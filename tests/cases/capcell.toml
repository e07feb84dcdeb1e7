name = "capcell"
kind = "latch"

[[pin]]
name = "GATE"
direction = "input"
role = "enable"

[[pin]]
name = "D"
direction = "input"
role = "data"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[[pin]]
name = "VDD"
direction = "power"

[[pin]]
name = "VSS"
direction = "ground"

[state]
kind = "latch"
variables = ["IQ", "IQN"]
enable = "GATE"
data_in = "D"
