name = "hand_buffer"
pg_pins = [["VGND", "primary_ground"], ["VPWR", "primary_power"]]

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "X"
direction = "output"
function = "A"

[[arc]]
pin = "X"
related_pin = "B"
timing_sense = "positive_unate"
