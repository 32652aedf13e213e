current_design flash_logic

set period 5.0
create_clock -name clk -period $period [get_ports clk]

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# each input comes from a kit buffer, each output drives one
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# decisions
# q moves a decision time after the rising edge at the slices, which clkdrv aligns with clk_dig.
# The slowest is 1.808 ns (1 mV beyond, ss_cold) and the fastest 0.341 ns (400 mV beyond, ff_hot),
# from signoff run signoff/slice.toml on the extracted slice (doc/slice.rst, With the drawn
# wiring). The minimum takes the schematic's faster 0.237 ns at ff_hot instead.
set_input_delay -clock clk -max 1.81 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.24 [get_ports {q[*]}]

# selects
# cal and nbr launch on a falling edge and need only settle by the rising edge 1.5 cycles later,
# because no comparator's first decision after a select change reaches the code or the search.
# The selector's In node settled to 0.46 mV of 0.4 V 2.35 ns after a select change at ss_cold
# (doc/slice.rst, Selector settling), a time constant of about 0.35 ns, so 0.1 mV needs 2.9 ns.
set_multicycle_path -setup 2 -from [get_clocks clk] -to [get_ports {cal[*] nbr[*]}]
set_multicycle_path -hold 1 -from [get_clocks clk] -to [get_ports {cal[*] nbr[*]}]
set_output_delay -clock clk -max 2.9 [get_ports {cal[*] nbr[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {cal[*] nbr[*]}]

# plate enables
# A trial launches on a falling edge and the evaluation half a cycle later is discarded, so the
# plate enables need only settle by the rising edge 1.5 cycles later, whose evaluation the search
# decides. The plate driver is two inverters into the trim plates, and N1 and N2 recover through
# the precharge devices; 1.0 ns is an estimate at ss_cold, not a measured figure.
set_multicycle_path -setup 2 -from [get_clocks clk] -to [get_ports {trim_b[*]}]
set_multicycle_path -hold 1 -from [get_clocks clk] -to [get_ports {trim_b[*]}]
set_output_delay -clock clk -max 1.0 [get_ports {trim_b[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {trim_b[*]}]

# code
# dout launches on a falling edge and is taken by the loop on the next rising edge.
set_output_delay -clock clk -max 1.0 [get_ports {dout[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*]}]

# asynchronous controls
# rst_n and pd reach only asynchronous sets and clears, and pd changes while clkdrv holds clk_dig
# low; cal_en enters a two-flop synchronizer. Each keeps a bound of one period and no hold check.
set_max_delay $period -ignore_clock_latency -from [get_ports {rst_n pd cal_en}]
set_false_path -hold -from [get_ports {rst_n pd cal_en}]
