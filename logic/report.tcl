set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db $::env(LOGIC_ODB)
read_sdc $root/logic/flash_logic.sdc
set_propagated_clock [all_clocks]

# The trim latches' enables are the cal flops, not a clock, and a latch on no clock passes no
# path. They are timed open, as comparator c's is through its search, so that the plate
# enables are timed from the trial register through the latch and the decode.
set latches [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlrtp_*"]
if {[llength $latches] != 96} { error "found [llength $latches] trim latches, expected 96" }
set_case_analysis 1 [get_pins -of_objects $latches -filter "name == GATE"]
foreach corner {slow fast} {
    read_spef -corner $corner $::env(LOGIC_SPEF)
}

foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -group_path_count 3
    report_checks -path_delay min -corner $corner -group_path_count 3
}

# worst setup slack to the plate enables, to dout and to the flops
# The trim latches' inputs are left out of the last: a latch that borrows time ends its path
# with a slack of 0, and the time it borrows is charged to the plate enables.
proc worst {corner pattern} {
    set worst ""
    foreach path_end [find_timing_paths -path_delay max -corner $corner -group_path_count 1000 -endpoint_path_count 1] {
        set name [get_full_name [$path_end pin]]
        set match [string match $pattern $name]
        if {$pattern eq "flops"} {
            set match [expr {![string match {trim_b*} $name] && ![string match {dout*} $name] && ![string match {trims*latch/D} $name]}]
        }
        if {!$match} { continue }
        set slack [$path_end slack]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} { error "no timed path to $pattern at the $corner corner" }
    return [expr {$worst * 1e9}]
}

foreach corner {slow fast} {
    puts [format "setup_slack_ns %s = %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts [format "hold_slack_ns %s = %.4f" $corner [sta::worst_slack -min -corner $corner]]
    puts [format "setup to trim_b, ns, %s = %.4f" $corner [worst $corner {trim_b*}]]
    puts [format "setup to dout, ns, %s = %.4f" $corner [worst $corner {dout*}]]
    puts [format "setup to the flops, ns, %s = %.4f" $corner [worst $corner flops]]
}
