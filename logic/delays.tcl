# Bridge delays of the co-simulation from the routed flash_logic at one corner.
#
# The co-simulated RTL switches no gate: its flops take their inputs at the clock event that the
# input bridge hands it, and its outputs change 10 ps later (d_cosim's delay). This script times the
# routed netlist and its parasitics at the corner's Liberty view with a propagated clock and writes
# the delays that put each event where the routed logic has it, counted from the clock edge at the
# clk port, which the RTL takes 2 ps after clk_dig crosses (the bridge and the clock's stage, 1 ps
# each):
#
#   an input E - slack of its worst path from the port (input delay 0 at the rising edge at 0) to a
#            register, where E is the capturing edge (P on a rising edge, P/2 on a falling one):
#            E - slack = arrival + setup - L_reg, so the RTL takes the input at the same edge as the
#            routed logic, whose register sees the edge L_reg late; an edge that only sets or clears
#            registers asynchronously is taken on arrival
#   output   T - 62 ps, where T is the delay from the launching clock edge at the clk port to the port,
#            and 62 ps are the clock's 2 ps, d_cosim's 10 ps and half of the output bridge's 100 ps
#            edge
#
# The clock's own latency stays out of the bridge: an event that reaches the logic a few hundred ps
# after clk_dig's edge, where the analog steps are long again, had ngspice reject steps the logic
# had already run past (time reversals of 55 and 116 ps at ss_cold, doc/failures.rst). Delays under
# 1 ps are raised to 1 ps, the least that XSPICE takes.
# Each input and output has a rising and a falling figure (the port's own transition). A port with no
# timed path ends the script with an error. The trim latches' enables are held open, as
# logic/report.tcl does, so that the plate enables are timed through the latch and the decode.
#
# Environment: LOGIC_CORNER (tt, ss_cold or ff_hot), LOGIC_NETLIST, LOGIC_SPEF, LOGIC_DELAYS (the
# file to write).

set root [file dirname [file dirname [file normalize [info script]]]]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

set views {
    tt      tt_025C_1v80
    ss_cold ss_n40C_1v60
    ff_hot  ff_100C_1v95
}
set corner [setting LOGIC_CORNER ""]
if {![dict exists $views $corner]} {
    puts stderr "unknown corner '$corner'"
    exit 1
}
set view [dict get $views $corner]
set pdk [setting PDK_ROOT /opt/pdk]
set netlist [setting LOGIC_NETLIST $root/build/logic/flash_logic_routed.v]
set spef [setting LOGIC_SPEF $root/build/logic/flash_logic_routed.spef]
set out [setting LOGIC_DELAYS ""]
if {$out eq ""} {
    puts stderr "LOGIC_DELAYS names no file"
    exit 1
}

set period 5.0
# the clock's two 1 ps stages, d_cosim's delay and half of the output bridge's edge, ns
set inside 0.062

read_liberty $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$view.lib
read_verilog $netlist
link_design flash_logic
if {$spef ne "none"} { read_spef $spef }
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
# rst_n and pd reach asynchronous clears and presets, timed by their recovery checks
set sta_recovery_removal_checks_enabled 1
set inputs [get_ports {q[*] rst_n pd cal_en}]
set_input_delay 0 -clock clk $inputs
set_output_delay 0 -clock clk [all_outputs]
set latches [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlrtp_*"]
if {[llength $latches] != 96} { error "found [llength $latches] trim latches, expected 96" }
set_case_analysis 1 [get_pins -of_objects $latches -filter "name == GATE"]

proc names {objects} {
    set found {}
    foreach object $objects { lappend found [get_full_name $object] }
    return [lsort -dictionary $found]
}

# The one worst path of a report_checks call, as {launch arrival slack latency capture} in ns, each
# "" where the report has none: the launching clock edge at the clk port (none for an input port's
# path), the data arrival, the slack (none for an unconstrained path), the capture clock's latency at
# its register, and the time of the capturing edge for a path that an input launches at 0. A call
# that finds no path returns an empty list.
proc worst_path {args} {
    sta::redirect_string_begin
    report_checks {*}$args -path_delay max -format json
    set report [sta::redirect_string_end]
    if {![regexp {"data_arrival_time": ([-0-9.e+]+)} $report -> arrival]} {
        # an unconstrained path gives its arrival only at the end of its source path
        if {![regexp {"source_path": \[(.*?)\]} $report -> source]} { return {} }
        set arrivals [regexp -all -inline {"arrival": ([-0-9.e+]+)} $source]
        if {[llength $arrivals] < 2} { return {} }
        set arrival [lindex $arrivals end]
    }
    set edge ""
    if {[regexp {"source_clock_path": \[\s*\{[^\}]*"arrival": ([-0-9.e+]+)} $report -> launch]} {
        set edge [expr {$launch * 1e9}]
    }
    set slack ""
    if {[regexp {"slack": ([-0-9.e+]+)} $report -> found]} { set slack [expr {$found * 1e9}] }
    # the capturing edge, at the clk port, of a path launched by an input at the rising edge at 0
    set capture ""
    if {[regexp {"target_clock_edge": "(rise|fall)"} $report -> direction]} {
        set capture [expr {$direction eq "rise" ? $::period : $::period / 2}]
    }
    set latency ""
    if {[regexp {"target_clock_path": \[(.*?)\]} $report -> target]} {
        set arrivals [regexp -all -inline {"arrival": ([-0-9.e+]+)} $target]
        if {[llength $arrivals] >= 4} {
            set latency [expr {([lindex $arrivals end] - [lindex $arrivals 1]) * 1e9}]
        }
    }
    return [list $edge [expr {$arrival * 1e9}] $slack $latency $capture]
}

# clock latency at the registers that take q, reported alone
set latency 0.0
foreach port [get_ports {q[*]}] {
    foreach edge {rise fall} {
        lassign [worst_path -${edge}_from $port -to [all_registers]] launch arrival slack target capture
        if {$target eq "" || $slack eq "" || $capture != $period} {
            error "no capture clock path on a rising edge from [get_full_name $port]"
        }
        set latency [expr {max($latency, $target)}]
    }
}
if {$latency < 0} { error "a negative clock latency" }

set lines [list "clk 0.0010 0.0010"]
foreach port [names $inputs] {
    set figures {}
    foreach edge {rise fall} {
        set path [worst_path -${edge}_from [get_ports $port] -to [all_registers]]
        if {[llength $path] == 5 && [lindex $path 2] ne "" && [lindex $path 4] ne ""} {
            lappend figures [expr {max(0.001, [lindex $path 4] - [lindex $path 2])}]
            continue
        }
        # an edge that only sets or clears registers asynchronously has no check: the RTL takes it
        # when it reaches the register's pin
        set path [worst_path -${edge}_from [get_ports $port] -unconstrained]
        if {[llength $path] != 5} { error "no timed path from the $edge of $port" }
        lappend figures [expr {max(0.001, [lindex $path 1])}]
    }
    lappend lines [format "%s %.4f %.4f" $port {*}$figures]
}
set clipped 0
set constant 0
foreach port [names [all_outputs]] {
    set figures {}
    foreach edge {rise fall} {
        set path [worst_path -${edge}_to [get_ports $port]]
        if {$path eq {} && [worst_path -to [get_ports $port] -unconstrained] eq {}} {
            # a port that no path reaches is tied to a constant
            incr constant
            lappend figures 0.001
            continue
        }
        lassign $path launch arrival slack target
        if {$launch eq ""} { error "no launching clock edge for the $edge of $port" }
        set delay [expr {$arrival - $launch - $inside}]
        if {$delay < 0.001} {
            incr clipped
            set delay 0.001
        }
        lappend figures $delay
    }
    lappend lines [format "%s %.4f %.4f" $port {*}$figures]
}

set file [open $out w]
puts $file "# bridge delays in ns at $corner ($view), written by logic/delays.tcl from $netlist and $spef"
puts $file "# port rise fall; output edges raised to 1 ps: $clipped; output edges of constant ports, 1 ps: $constant"
puts $file [join $lines "\n"]
close $file
puts "wrote [llength $lines] bridge delays to $out, clock latency [format %.4f $latency] ns, output edges raised to 1 ps: $clipped, of constant ports: $constant"
