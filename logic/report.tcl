set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db $::env(LOGIC_ODB)
read_sdc $root/logic/flash_logic.sdc
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
    read_spef -corner $corner $::env(LOGIC_SPEF)
}

foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -group_path_count 3
    report_checks -path_delay min -corner $corner -group_path_count 3
}
foreach corner {slow fast} {
    puts [format "setup_slack_ns %s = %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts [format "hold_slack_ns %s = %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
