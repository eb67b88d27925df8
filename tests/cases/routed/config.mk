export DESIGN_NAME = clock_block
export DESIGN_NICKNAME = clock_block
export PLATFORM = sky130hd

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))clock_block.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

# CLOCK TREE
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_8
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 40

# The sinks are instantiated by name, and the resizer must not swap them for other drive strengths
export DONT_USE_CELLS += sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfrtp_2 \
    sky130_fd_sc_hd__dlxtn_2 sky130_fd_sc_hd__dlxtn_4 \
    sky130_fd_sc_hd__sdlclkp_1 sky130_fd_sc_hd__sdlclkp_4 \
    sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__dlclkp_2
