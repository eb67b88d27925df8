[small_flop]
outputs = ["Q"]

[[small_flop.pin]]
name = "CLK"

[[small_flop.pin.state]]
name = "d0_q0"
inputs = { D = 0, RESET_B = 1.001 }
nodes = {}
confirm = {}
