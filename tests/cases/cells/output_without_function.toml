name = "hand_buffer"
pg_pins = [["VGND", "primary_ground"], ["VPWR", "primary_power"]]

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "X"
direction = "output"
related_power_pin = "VPWR"
related_ground_pin = "VGND"
