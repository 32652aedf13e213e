set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

# root buffer beside the clock pin
# The pin is driven by a buf_1 in flash4, which took about 0.8 ns at ss_n40C_1v60 to charge the
# wire to a root placed in the middle of the core, and every flop's clock came that much later.
set block [ord::get_db_block]
set pin [lindex [[$block findBTerm clk] getBPins] 0]
set sinks [[[$block findBTerm clk] getNet] getITerms]
if {[llength $sinks] != 1} { error "the clock pin drives [llength $sinks] cells, expected the root buffer alone" }
set root [[lindex $sinks 0] getInst]
set core [$block getCoreArea]
set box [$pin getBBox]
set width [[$root getMaster] getWidth]
set height [[$root getMaster] getHeight]
set x [expr {min(max(([$box xMin] + [$box xMax]) / 2, [$core xMin]), [$core xMax] - $width)}]
set y [expr {min(max(([$box yMin] + [$box yMax]) / 2, [$core yMin]), [$core yMax] - $height)}]
$root setLocation $x $y

# dout one level up the tree
# The code register drives its pins half a cycle before the loop takes them, so its four flops
# take the root buffer's output, about 0.35 ns ahead of the leaves at ss_n40C_1v60.
set trunk [[$root findITerm X] getNet]
set moved 0
foreach bterm [$block getBTerms] {
    if {![string match {dout*} [$bterm getName]]} { continue }
    foreach iterm [[$bterm getNet] getITerms] {
        if {![$iterm isOutputSignal]} { continue }
        set clock [[$iterm getInst] findITerm CLK_N]
        if {$clock eq "NULL"} { error "dout is not driven by a falling-edge flop" }
        $clock disconnect
        $clock connect $trunk
        incr moved
    }
}
if {$moved != 4} { error "$moved dout flops moved to the root buffer's output, expected 4" }
detailed_placement
estimate_parasitics -placement

repair_timing_helper
detailed_placement
