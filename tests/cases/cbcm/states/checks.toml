# SOUND STATES

[small_flop]
outputs = ["Q"]

[[small_flop.pin]]
name = "CLK"

[[small_flop.pin.state]]
name = "d0_q0"
inputs = { D = 0, RESET_B = 1 }
nodes = { master = 1, slave = 0 }
confirm = { Q = 0 }

[[small_flop.pin.state]]
name = "d1_q1"
inputs = { D = 1, RESET_B = 1 }
nodes = { master = 0, slave = 1 }
confirm = { Q = 1 }

[[small_flop.pin]]
name = "D"

[[small_flop.pin.state]]
name = "q0"
inputs = { CLK = 0, RESET_B = 1 }
nodes = {}
confirm = { Q = 0 }

[[small_flop.pin]]
name = "RESET_B"

[[small_flop.pin.state]]
name = "q0"
inputs = { CLK = 0, D = 0 }
nodes = {}
confirm = { Q = 0 }

# ONE BROKEN RULE EACH

[held_output]
outputs = ["Q"]

[[held_output.pin]]
name = "CLK"

[[held_output.pin.state]]
name = "q0"
inputs = { D = 0, RESET_B = 1, Q = 0 }
nodes = {}
confirm = {}

[held_absent]
outputs = ["Q"]

[[held_absent.pin]]
name = "CLK"

[[held_absent.pin.state]]
name = "q0"
inputs = { D = 0, RESET_B = 1, SET_B = 1 }
nodes = {}
confirm = {}

[floating_input]
outputs = ["Q"]

[[floating_input.pin]]
name = "CLK"

[[floating_input.pin.state]]
name = "q0"
inputs = { D = 0 }
nodes = {}
confirm = {}

[swept_held]
outputs = ["Q"]

[[swept_held.pin]]
name = "CLK"

[[swept_held.pin.state]]
name = "q0"
inputs = { CLK = 0, D = 0, RESET_B = 1 }
nodes = {}
confirm = {}

[confirm_storage]
outputs = ["Q"]

[[confirm_storage.pin]]
name = "CLK"

[[confirm_storage.pin.state]]
name = "gate1"
inputs = { D = 1, RESET_B = 1 }
nodes = { latch = 1 }
confirm = { latch = 1 }

[[confirm_storage.pin]]
name = "D"

[[confirm_storage.pin.state]]
name = "q1"
inputs = { CLK = 0, RESET_B = 1 }
nodes = { latch = 1 }
confirm = { Q = 1 }

[[confirm_storage.pin]]
name = "RESET_B"

[[confirm_storage.pin.state]]
name = "q0"
inputs = { CLK = 0, D = 0 }
nodes = { latch = 0 }
confirm = { Q = 0 }

[confirm_unknown]
outputs = ["Q"]

[[confirm_unknown.pin]]
name = "CLK"

[[confirm_unknown.pin.state]]
name = "gate1"
inputs = { D = 1, RESET_B = 1 }
nodes = { latch = 1 }
confirm = { other = 1 }
