set root [file dirname [file dirname [file normalize [info script]]]]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

# corner to Liberty view and its supply
set views {
    tt      {tt_025C_1v80 1.80}
    ss_cold {ss_n40C_1v60 1.60}
    ff_hot  {ff_100C_1v95 1.95}
}
set corner [setting LOGIC_CORNER tt]
if {[dict exists $views $corner]} {
    lassign [dict get $views $corner] view supply
} else {
    set view $corner
    set supply ""
    dict for {name entry} $views {
        if {[lindex $entry 0] eq $view} { set supply [lindex $entry 1] }
    }
    if {$supply eq ""} {
        puts stderr "unknown corner $corner"
        exit 1
    }
}

set pdk [setting PDK_ROOT /opt/pdk]
set liberty $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$view.lib
set netlist [setting LOGIC_NETLIST $root/build/logic/flash_logic_routed.v]
set spef [setting LOGIC_SPEF $root/build/logic/flash_logic_routed.spef]
set vcd [setting LOGIC_VCD ""]
set scope [setting LOGIC_VCD_SCOPE flash_cosim/core]
set activity [setting LOGIC_ACTIVITY 0.1]

read_liberty $liberty
read_verilog $netlist
link_design flash_logic
if {$spef ne "none"} { read_spef $spef }
create_clock -name clk -period 5 [get_ports clk]

# switching activity
# Without a waveform the decisions toggle at the given rate per cycle, and the
# static controls (rst_n, pd, cal_en) do not toggle.
if {$vcd ne ""} {
    read_vcd -scope $scope $vcd
} else {
    set_power_activity -input_ports [get_ports {q[*]}] -activity $activity -duty 0.5
    set_power_activity -input_ports [get_ports {rst_n cal_en}] -activity 0 -duty 1
    set_power_activity -input_ports [get_ports pd] -activity 0 -duty 0
}

report_power

# internal, switching, leakage and total of the whole design come first
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts [format "logic_power_mw = %.6g" [expr {$total * 1e3}]]
puts [format "logic_leakage_ua = %.6g" [expr {$leakage / $supply * 1e6}]]
