export DESIGN_NAME = flash_logic
export DESIGN_NICKNAME = flash_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_HOME)/rtl/flash_logic.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SYNTHESIS
export SDC_FILE = $(LOGIC_HOME)/logic/flash_logic.sdc

# slow and fast corners, each repaired
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib

# The outputs drive kit buffers in flash4 and the inputs come from them, so the flow adds no port
# buffers, whose leakage would count against power-down current.
export DONT_BUFFER_PORTS = 1
export ABC_AREA = 1

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45
export HOLD_SLACK_MARGIN = 0.05

# Timing is repaired after the tree with the SDC read again, as the flow's own repair would
# time the ports against the ideal clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_HOME)/logic/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)
