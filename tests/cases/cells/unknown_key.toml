name = "hand_buffer"
pg_pins = [["VGND", "primary_ground"], ["VPWR", "primary_power"]]
drive_strength = "4"

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "X"
direction = "output"
function = "A"
