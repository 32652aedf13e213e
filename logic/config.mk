export DESIGN_NAME = flash_logic
export DESIGN_NICKNAME = flash_logic
export PLATFORM = sky130hd

# logic/synth.tcl's netlist, which maps to fewer and less leaky cells than the flow's own
# synthesis (3.94 against 4.45 uA of the cells' Liberty leakage at ff_100C_1v95)
export VERILOG_FILES = $(LOGIC_HOME)/rtl/flash_logic.sv
export SYNTH_NETLIST_FILES = $(LOGIC_SYNTH_NETLIST)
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

export CORE_UTILIZATION = 30
# Timing-driven placement keeps the decode of the sequencer's next state beside the cal and nbr
# flops. Placed for wire length alone, those nets were chained with buffers by the repair, which
# leaked about 0.2 uA more at ff_100C_1v95 (doc/failures.rst).
export GPL_TIMING_DRIVEN = 1
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.05

# The tree is built on clk alone: each trim clock gate drives its six latches directly, and
# no delay is added to match the gated branches, since the falling-edge outputs have half a
# cycle less the tree to reach their pins.
export CTS_ARGS = -clk_nets clk -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
    -sink_clustering_size 30 -sink_clustering_max_diameter 100 \
    -buf_list {sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__clkbuf_16}

# Timing is repaired after the tree with the SDC read again, as the flow's own repair would
# time the ports against the ideal clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_HOME)/logic/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)
