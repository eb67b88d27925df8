# Blocks routed by the OpenROAD flow, read whole. Every net that clkbuf_8 drives into our cells is a case.
[[design]]
name = "clock_block"
spef = "../../fixtures/routed/clock_block.spef"
verilog = "../../fixtures/routed/clock_block.v"
split = "held_out"
