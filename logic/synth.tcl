yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $root/build/logic/flash_logic.v
file mkdir [file dirname $output]

# cells kept out of the netlist
# Power-gating and probe cells need supply and layout handling that a plain netlist
# does not give them, and delay cells are left to hold fixing in the flow.
set excluded {*lpflow* *probe* *clkdly* *dlygate* *dlymetal*}
set dont_use {}
foreach pattern $excluded { lappend dont_use -dont_use $pattern }

read_liberty -lib $liberty
read_slang $root/rtl/flash_logic.sv --top flash_logic -D SYNTHESIS
hierarchy -check -top flash_logic
synth -top flash_logic -flatten
yosys rename -hide w:*.* c:*.*
opt_clean -purge

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants and buffers for a plain cell netlist
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert
tee -o $root/build/logic/flash_logic.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
