set netlist_path build/xschem/slice.spice
set gds_path build/layout/slice.gds

# floorplan, bottom row first
# Each row is {kind max_finger_um entries ?down? ?well NET?} and each channel
# above it lists its metal3 track lines from the bottom, where - leaves a line
# empty. Entries left of | are drawn mirrored, and an instance named several
# times is split into that many equal parts. tap, ptap and ntap are substrate
# and well taps, gap is 1 um of space, dummy:NAME is a device the size of one
# part of NAME with every terminal on the row's body, and NAME* takes its gate
# up on the side towards the axis. A row marked down takes its gates to the
# channel below it, and a row marked well NET stands in an isolated p-well
# tapped to NET.
set rows {
    {p 2.0 {tap MPCALB tap gap MPNBRNR MPOWNNR MPOWNPI MPSIGP tap | tap MPSIGN MPOWNNI MPOWNPR MPNBRPR gap tap MPNBRB tap}}
    {n 2.3 {MNCALB tap MNNBRNR MNOWNNR MNOWNPI MNSIGP tap | tap MNSIGN MNOWNNI MNOWNPR MNNBRPR tap MNNBRB}}
    {n 2.3 {tap dummy:MINN MINN MREFP | MREFP MINN dummy:MINN tap} well x2}
    {n 2.3 {tap dummy:MINP MINP MREFN | MREFN MINP dummy:MINP tap} well x1}
    {n 3.0 {tap MSW1 | MSW2 tap}}
    {n 2.0 {tap MNQBB MNQBA gap ntap MPQBA MPQBB | MPQB MPQA ntap gap MNQA MNQB tap}}
    {n 3.0 {tap MNOUT1* MNL1* gap ntap MPOUT1 MPRES1 MPRE1 MPL1 | MPL2 MPRE2 MPRES2 MPOUT2 ntap gap MNL2* MNOUT2* tap}}
    {n 3.3 {tap MTRIMA1_4 MTRIMB1_4 MTRIMC2_4 MTRIMD2_4 MTRIMA1_3 MTRIMB1_3 MTRIMC2_3 MTRIMD2_3 MTRIMA1_2 MTRIMB1_2 MTRIMC2_2 MTRIMD2_2 tap MTRIMA1_1 MTRIMB1_1 MTRIMC2_1 MTRIMD2_1 MTRIMA1_0 MTRIMB1_0 MTRIMC2_0 MTRIMD2_0 |
            MTRIMD1_0 MTRIMC1_0 MTRIMB2_0 MTRIMA2_0 MTRIMD1_1 MTRIMC1_1 MTRIMB2_1 MTRIMA2_1 tap MTRIMD1_2 MTRIMC1_2 MTRIMB2_2 MTRIMA2_2 MTRIMD1_3 MTRIMC1_3 MTRIMB2_3 MTRIMA2_3 MTRIMD1_4 MTRIMC1_4 MTRIMB2_4 MTRIMA2_4 tap} down}
    {n 4.6 {tap MNDRV1_4 MNEN1_4 MNDRV1_3 MNEN1_3 tap MNDRV1_2 MNEN1_2 MNDRV1_1 MNEN1_1 tap MNDRV1_0 MNEN1_0 tap |
            tap MNEN2_0 MNDRV2_0 tap MNEN2_1 MNDRV2_1 MNEN2_2 MNDRV2_2 tap MNEN2_3 MNDRV2_3 MNEN2_4 MNDRV2_4 tap}}
    {p 1.4 {tap MPDRV1_4 MPEN1_4 MPDRV1_3 MPEN1_3 tap MPDRV1_2 MPEN1_2 MPDRV1_1 MPEN1_1 tap MPDRV1_0 MPEN1_0 tap |
            tap MPEN2_0 MPDRV2_0 tap MPEN2_1 MPDRV2_1 MPEN2_2 MPDRV2_2 tap MPEN2_3 MPDRV2_3 MPEN2_4 MPDRV2_4 tap}}
}
set channels {
    {avdd {in_pos in_neg} {ref_neg ref_pos} {inp inn} {nbrn nbrp} ownn ownp cal cal_b nbr nbr_b}
    {vss in_pos in_neg ref_pos ref_neg {inp inn} {nbrn nbrp} ownn ownp cal cal_b nbr nbr_b}
    {vss x2 in_neg ref_pos avdd x1}
    {vss x1 in_pos ref_neg avdd {in_neg ref_pos}}
    {vss clk {x1 x2} {s1 s2}}
    {q_b vss q {qb_mid q_mid} {set reset} avdd}
    {{n1< n2>} vss {n2< n1>} {set reset clk< clk>} avdd {s1 s2} n1 - n2 {n1< n2>}}
    {vss trim_a1_0 trim_a2_0 trim_b1_0 trim_b2_0 trim_a1_1 trim_a2_1 trim_b1_1 trim_b2_1
        trim_a1_2 trim_a2_2 trim_b1_2 trim_b2_2 trim_a1_3 trim_a2_3 trim_b1_3 trim_b2_3
        trim_a1_4 trim_a2_4 trim_b1_4 trim_b2_4}
    {vss {trim_a1_0 trim_a2_0 trim_a1_2 trim_a2_2 trim_a1_4 trim_a2_4} {trim_a1_1 trim_a2_1 trim_a1_3 trim_a2_3}
        {trim_b1_0 trim_b2_0 trim_b1_2 trim_b2_2 trim_b1_4 trim_b2_4} {trim_b1_1 trim_b2_1 trim_b1_3 trim_b2_3}
        {up_b0 down_b0} {up_b1 down_b1} {up_b2 down_b2} {up_b3 down_b3} {up_b4 down_b4}}
    {avdd {trim_a1_0 trim_a2_0 trim_a1_2 trim_a2_2 trim_a1_4 trim_a2_4} {trim_a1_1 trim_a2_1 trim_a1_3 trim_a2_3}
        {trim_b1_0 trim_b2_0 trim_b1_2 trim_b2_2 trim_b1_4 trim_b2_4} {trim_b1_1 trim_b2_1 trim_b1_3 trim_b2_3}
        {up_b0 down_b0} {up_b1 down_b1} {up_b2 down_b2} {up_b3 down_b3} {up_b4 down_b4}}
}

# metal4 trunks join the tracks of a net, at a position or at an instance's terminal
set trunks {
    {avdd -25.6} {avdd 25.6} {vss -24.8} {vss 24.8}
    {n1 -1.0} {n1 2.6} {n2 1.0} {n2 -2.6}
    {ref_neg -13.0} {nbrn -12.2} {ownn -11.4} {cal -10.6} {ownp -9.8} {in_pos -9.0} {cal_b -8.2} {inp -7.4}
    {ref_pos 13.0} {nbrp 12.2} {nbr 10.6} {in_neg 9.0} {nbr_b 8.2} {inn 7.4}
    {s1 -4.9} {clk -4.0} {x1 -1.0} {s2 4.9} {clk 4.0} {x2 1.0} {set MPOUT1} {reset MPOUT2}
}

# the plate enables run from the driver rows to the top edge
set top_pins {}
foreach bit {0 1 2 3 4} {
    foreach side {1 2} {
        lappend trunks [list trim_a${side}_$bit MNDRV${side}_$bit] [list trim_b${side}_$bit MNEN${side}_$bit]
    }
    lappend trunks [list up_b$bit MPEN1_$bit] [list down_b$bit MPEN2_$bit]
    lappend top_pins up_b$bit down_b$bit
}
set max_width 80.0

# drawing rules in um
set grid 0.005
set track_pitch 0.66
set via1_rise 0.30
set riser_offset 0.45
set device_margin 0.24
set tap_margin 0.35
set down_margin 0.3
set gap_width 1.0

proc fail {message} {
    error "slice layout: $message"
}

proc units {um} {
    return [expr {int(round($um / $::grid))}]
}

proc paint_box {type x1 y1 x2 y2} {
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    paint $type
}

# netlist
proc read_netlist {path} {
    if {![file exists $path]} {fail "no netlist $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set devices [dict create]
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {[lindex $words 1] eq "slice"} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$key eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        if {[string index $key 0] ne "x"} {fail "element not drawn: $line"}
        set name [string range [lindex $words 0] 1 end]
        set model [lindex $words 5]
        if {![regsub {^sky130_fd_pr__} $model {} model]} {fail "$name: model $model"}
        set values [dict create]
        foreach param {W L m nf} {
            if {![regexp "\\s$param=(\[0-9.eE+-\]+)" $line -> value]} {fail "$name: no $param"}
            dict set values $param $value
        }
        dict set devices $name [dict create model $model \
            d [lindex $words 1] g [lindex $words 2] s [lindex $words 3] b [lindex $words 4] \
            w [expr {[dict get $values W] / [dict get $values nf]}] l [dict get $values L] \
            count [expr {[dict get $values nf] * [dict get $values m]}]]
    }
    if {[llength $ports] == 0} {fail "no .subckt slice in $path"}
    return [list $ports $devices]
}

# body of the nfets in a row: vss, or the net of its isolated well
proc row_body {row} {
    set options [lrange $row 3 end]
    set at [lsearch $options well]
    if {$at < 0} {return vss}
    return [lindex $options [expr {$at + 1}]]
}

# device kind and gate pad distance
proc model_kind {model} {
    switch -- $model {
        nfet_01v8 - nfet_01v8_lvt {return n}
        pfet_01v8 - pfet_01v8_lvt - pfet_01v8_hvt {return p}
    }
    fail "model $model has no generator here"
}

proc gate_pad_distance {kind} {
    return [expr {$kind eq "n" ? 0.275 : 0.32}]
}

# finger pitch as the generator draws it, with half the effective length on the grid
proc finger_pitch {l nf} {
    set effective $l
    if {$nf > 1 && $l < 0.185} {set effective 0.185}
    set half [expr {ceil($effective / 2.0 / $::grid - 1e-6) * $::grid}]
    return [expr {2.0 * $half + 0.29}]
}

# generated cells, one for each size
proc device_cell {model w l nf} {
    set key "$model/$w/$l/$nf"
    if {[info exists ::cells($key)]} {return $::cells($key)}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 min_allc 0]
    set ::cells($key) $name
    return $name
}

proc probe {x y} {
    box values [expr {[units $x] - 1}] [expr {[units $y] - 1}] [expr {[units $x] + 1}] [units $y]
    select area
    set found [lindex [what -list] 0]
    select clear
    return $found
}

# The generator centres the cell on its bounding box, which moves the device
# off the origin when only one poly contact is drawn. The offset is measured
# from the top of the first drain strip, and every terminal is then checked.
proc check_cell {cell kind w nf pitch} {
    set contact [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    pushstack $cell
    set x0 [expr {-$nf / 2.0 * $pitch}]
    set top ""
    for {set step 0} {$step < 80} {incr step} {
        set y [expr {$w / 2.0 + 0.2 - $step * $::grid}]
        if {[lsearch [probe $x0 $y] metal1] >= 0} {
            set top $y
            break
        }
    }
    if {$top eq ""} {
        popstack
        fail "$cell: no drain strip found"
    }
    set shift [expr {round(($top - $w / 2.0) / $::grid) * $::grid}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2.0) * $pitch}]
        if {[lsearch [probe $x $shift] $contact] < 0} {
            popstack
            fail "$cell: no $contact at column $k"
        }
    }
    set y [expr {$shift - $w / 2.0 - [gate_pad_distance $kind]}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
        if {[lsearch [probe $x $y] polycont] < 0} {
            popstack
            fail "$cell: no poly contact under gate $k"
        }
    }
    popstack
    return $shift
}

proc via1 {x y} {
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    box values [units [expr {$x - 0.14}]] [units [expr {$y - 0.14}]] [units [expr {$x + 0.14}]] [units [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box values [units [expr {$x - 0.16}]] [units [expr {$y - 0.16}]] [units [expr {$x + 0.16}]] [units [expr {$y + 0.16}]]
    sky130::via3_draw
}

# a tap column of height h under the row line
proc tap_column {kind x top h} {
    set bottom [expr {$top - $h + 0.12}]
    set upper [expr {$top - 0.12}]
    box values [units [expr {$x - 0.085}]] [units $bottom] [units [expr {$x + 0.085}]] [units $upper]
    if {$kind eq "n"} {
        sky130::subconn_draw
    } else {
        paint nsc
        paint_box li [expr {$x - 0.085}] [expr {$bottom - 0.08}] [expr {$x + 0.085}] [expr {$upper + 0.08}]
        paint_box nsd [expr {$x - 0.085}] [expr {$bottom - 0.12}] [expr {$x + 0.085}] [expr {$upper + 0.12}]
    }
    box values [units [expr {$x - 0.085}]] [units $bottom] [units [expr {$x + 0.085}]] [units $upper]
    sky130::mcon_draw vert
}

# placement of one row: returns a list of parts with their geometry
proc plan_row {index row devices} {
    lassign $row kind max_w entries
    set down [expr {"down" in [lrange $row 3 end]}]
    set body [row_body $row]
    set occurrences [dict create]
    foreach entry $entries {
        set entry [string trimright $entry *]
        if {[dict exists $devices $entry]} {dict incr occurrences $entry}
    }
    set parts {}
    set x 0.0
    set mirrored 1
    set row_w 0.42
    foreach entry $entries {
        if {$entry eq "|"} {
            set mirrored 0
            set ::row_axis($index) [expr {$x + 0.3}]
            set x [expr {$x + 0.6}]
            continue
        }
        if {$entry eq "gap"} {
            set x [expr {$x + $::gap_width}]
            continue
        }
        if {$entry in {tap ntap ptap}} {
            set tap_kind [dict get {tap "" ntap p ptap n} $entry]
            if {$tap_kind eq ""} {set tap_kind $kind}
            set x [expr {$x + $::tap_margin}]
            set net [expr {$tap_kind eq "p" ? "avdd" : $body}]
            lappend parts [dict create type tap x $x kind $tap_kind net $net]
            set x [expr {$x + $::tap_margin}]
            continue
        }
        set dummy 0
        set inner [expr {[string index $entry end] eq "*"}]
        set entry [string trimright $entry *]
        set riser_left [expr {$mirrored != $inner}]
        if {[regexp {^dummy:(.+)$} $entry -> like]} {
            set dummy 1
            set name $like
            set parts_of [dict get $occurrences $like]
        } else {
            set name $entry
            if {![dict exists $devices $name]} {fail "row $index: $name is not in the netlist"}
            set parts_of [dict get $occurrences $name]
        }
        set device [dict get $devices $name]
        set model [dict get $device model]
        set expected [expr {[model_kind $model] eq "n" ? $body : "avdd"}]
        if {!$dummy && [dict get $device b] ne $expected} {fail "$name: body on [dict get $device b] in row $index"}
        set w [dict get $device w]
        set split [expr {int(ceil($w / $max_w - 1e-9))}]
        set fingers [expr {[dict get $device count] * $split}]
        if {$fingers % $parts_of != 0} {fail "$name: $fingers fingers in $parts_of parts"}
        set nf [expr {$fingers / $parts_of}]
        set finger_w [expr {round($w / $split / 0.01) * 0.01}]
        if {abs($finger_w * $split - $w) > 0.01 * $w} {fail "$name: finger width $finger_w off by over 1 %"}
        if {$finger_w < 0.42} {fail "$name: finger width $finger_w under 0.42"}
        set l [dict get $device l]
        set pitch [finger_pitch $l $nf]
        set half [expr {$nf * $pitch / 2.0}]
        if {$down} {
            set x [expr {$x + $::down_margin}]
            set center [expr {$x + $half}]
            set x [expr {$x + 2.0 * $half + $::down_margin}]
        } else {
            set x [expr {$x + $::device_margin}]
            if {$riser_left} {set x [expr {$x + $::riser_offset}]}
            set center [expr {$x + $half}]
            set x [expr {$x + 2.0 * $half + $::device_margin}]
            if {!$riser_left} {set x [expr {$x + $::riser_offset}]}
        }
        if {$dummy} {set name "dummy:$name"}
        lappend parts [dict create type device name $name model $model w $finger_w l $l nf $nf \
            pitch $pitch center $center mirrored $mirrored riser_left $riser_left kind [model_kind $model] body $body]
        if {$finger_w > $row_w} {set row_w $finger_w}
    }
    set ::row_width($index) $x
    set ::row_finger($index) $row_w
    return $parts
}

# terminal nets of a part, columns from the left
proc part_terminals {part devices} {
    set name [dict get $part name]
    set nf [dict get $part nf]
    if {[string match dummy:* $name]} {
        set device [dict get $devices [string range $name 6 end]]
        set net_s [expr {[dict get $part kind] eq "n" ? [dict get $part body] : "avdd"}]
        set net_d $net_s
        set net_g $net_s
    } else {
        set device [dict get $devices $name]
        set net_s [dict get $device s]
        set net_d [dict get $device d]
        set net_g [dict get $device g]
    }
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set from_left [expr {[dict get $part mirrored] ? $nf - $k : $k}]
        lappend columns [expr {$from_left % 2 == 0 ? $net_s : $net_d}]
    }
    return [list $columns $net_g]
}

proc trunk_x {spec net pins} {
    if {[string is double -strict $spec]} {return $spec}
    if {![regexp {^([A-Za-z0-9_]+)(@last)?([+-][0-9.]+)?$} $spec -> instance last offset]} {fail "trunk $net at $spec"}
    if {$offset eq ""} {set offset 0}
    set found {}
    foreach pin $pins {
        lassign $pin row pin_net x y owner
        if {$owner eq $instance && $pin_net eq $net} {lappend found $x}
    }
    if {[llength $found] == 0} {fail "trunk $net: $instance has no terminal on $net"}
    set x [lindex $found [expr {$last eq "" ? 0 : "end"}]]
    return [expr {$x + $offset}]
}

proc side_ok {side x} {
    return [expr {$side eq "both" || ($side eq "left" && $x < 0) || ($side eq "right" && $x > 0)}]
}

proc find_group {key} {
    upvar 1 group group
    while {$group($key) ne $key} {set key $group($key)}
    return $key
}

proc draw {} {
    lassign [read_netlist $::netlist_path] ports devices

    snap internal
    load slice
    box values 0 0 0 0

    # plan rows and check that each device is drawn exactly once
    set plans {}
    set placed [dict create]
    set index 0
    foreach row $::rows {
        set parts [plan_row $index $row $devices]
        foreach part $parts {
            if {[dict get $part type] eq "device" && ![string match dummy:* [dict get $part name]]} {
                dict set placed [dict get $part name] 1
            }
        }
        if {$::row_width($index) > $::max_width} {
            fail "row $index is [format %.2f $::row_width($index)] um wide, over $::max_width um"
        }
        lappend plans $parts
        puts [format "row %d: %.2f um wide" $index $::row_width($index)]
        incr index
    }
    set missing {}
    foreach name [dict keys $devices] {
        if {![dict exists $placed $name]} {lappend missing $name}
    }
    if {[llength $missing] > 0} {fail "not in the floorplan: $missing"}
    if {[llength $::channels] != [llength $::rows]} {fail "[llength $::rows] rows but [llength $::channels] channels"}

    # stack rows and channels
    set pins {}
    set line_y [dict create]
    set top 0.0
    set previous_top_line ""
    set wells {}
    set holes {}
    set index 0
    foreach parts $plans row $::rows channel $::channels {
        set row_w $::row_finger($index)
        set pad 0.0
        foreach part $parts {set pad [expr {max($pad, [gate_pad_distance [dict get $part kind]])}]}
        if {$previous_top_line eq ""} {
            set top [expr {$row_w + $pad + 0.5}]
        } else {
            set top [expr {$previous_top_line + 0.19 + 0.3 + $row_w + $pad + 0.2}]
        }
        set shift [expr {-$::row_axis($index)}]
        set well ""
        foreach part $parts {
            set kind [dict get $part kind]
            set x [expr {[dict get $part [expr {[dict get $part type] eq "tap" ? "x" : "center"}]] + $shift}]

            # pfet and well taps lie in wells that span each run of them in the row
            if {[dict get $part type] eq "tap"} {
                set extent [list [expr {$x - 0.5}] [expr {$x + 0.5}]]
            } else {
                set half [expr {[dict get $part nf] * [dict get $part pitch] / 2.0}]
                set extent [list [expr {$x - $half - 0.6}] [expr {$x + $half + 0.6}]]
            }
            if {$kind eq "p"} {
                if {$well eq ""} {
                    set well $extent
                } else {
                    set well [list [lindex $well 0] [lindex $extent 1]]
                }
            } elseif {$well ne ""} {
                lappend wells [list [lindex $well 0] [expr {$top - $row_w - $pad - 0.4}] [lindex $well 1] [expr {$top + 0.35}]]
                set well ""
            }

            if {[dict get $part type] eq "tap"} {
                tap_column $kind $x $top $row_w
                paint_box m1 [expr {$x - 0.115}] [expr {$top - 0.2}] [expr {$x + 0.115}] [expr {$top + $::via1_rise}]
                via1 $x [expr {$top + $::via1_rise}]
                lappend pins [list $index [dict get $part net] $x [expr {$top + $::via1_rise}] tap up]
                continue
            }
            set name [dict get $part name]
            set model [dict get $part model]
            set w [dict get $part w]
            set nf [dict get $part nf]
            set pitch [dict get $part pitch]
            set cell [device_cell $model $w [dict get $part l] $nf]
            if {![info exists ::shift($cell)]} {
                set ::shift($cell) [check_cell $cell $kind $w $nf $pitch]
            }
            set down [expr {"down" in [lrange $row 3 end]}]
            set device_top [expr {$down ? $top - $row_w + $w : $top}]
            set center_y [expr {$device_top - $w / 2.0 - $::shift($cell)}]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [units $x] [units $center_y]
            set owner [regsub {^dummy:} $name {}]
            lassign [part_terminals $part $devices] columns net_g
            set half [expr {$nf * $pitch / 2.0}]
            for {set k 0} {$k <= $nf} {incr k} {
                set column_x [expr {$x + ($k - $nf / 2.0) * $pitch}]
                paint_box m1 [expr {$column_x - 0.115}] [expr {$device_top - 0.2}] [expr {$column_x + 0.115}] [expr {$device_top + $::via1_rise}]
                via1 $column_x [expr {$device_top + $::via1_rise}]
                lappend pins [list $index [lindex $columns $k] $column_x [expr {$device_top + $::via1_rise}] $owner up]
            }
            set pad_y [expr {$device_top - $w - [gate_pad_distance $kind]}]
            set first_gate [expr {$x - $half + $pitch / 2.0}]
            set last_gate [expr {$x + $half - $pitch / 2.0}]
            set riser [expr {[dict get $part riser_left] ? $x - $half - $::riser_offset : $x + $half + $::riser_offset}]

            # a gate taken down needs no riser beside the device, and its via sits
            # low enough on the gate bar to clear the drain strips above it
            if {$down} {set riser $x}
            if {$nf > 1} {
                paint_box poly [expr {$first_gate - 0.165}] [expr {$pad_y - 0.165}] [expr {$last_gate + 0.165}] [expr {$pad_y + 0.165}]
                paint_box li [expr {$first_gate - 0.165}] [expr {$pad_y - 0.085}] [expr {$last_gate + 0.165}] [expr {$pad_y + 0.085}]
            }
            paint_box m1 [expr {min($first_gate - 0.145, $riser)}] [expr {$pad_y - 0.115}] [expr {max($last_gate + 0.145, $riser)}] [expr {$pad_y + 0.115}]
            set via_y [expr {$down ? $pad_y - 0.06 : $pad_y}]
            via1 $riser $via_y
            if {$down} {
                if {$index == 0} {fail "row 0 has no channel below"}
                lappend pins [list [expr {$index - 1}] $net_g $riser $via_y $owner down]
            } else {
                lappend pins [list $index $net_g $riser $pad_y $owner up]
            }
        }
        if {$well ne ""} {
            lappend wells [list [lindex $well 0] [expr {$top - $row_w - $pad - 0.4}] [lindex $well 1] [expr {$top + 0.35}]]
        }

        # isolated p-well around the whole row
        if {[row_body $row] ne "vss"} {
            set left ""
            set right ""
            foreach part $parts {
                if {[dict get $part type] eq "tap"} {
                    set x [expr {[dict get $part x] + $shift}]
                    set reach 0.5
                } else {
                    set x [expr {[dict get $part center] + $shift}]
                    set reach [expr {[dict get $part nf] * [dict get $part pitch] / 2.0 + 0.6}]
                }
                if {$left eq "" || $x - $reach < $left} {set left [expr {$x - $reach}]}
                if {$right eq "" || $x + $reach > $right} {set right [expr {$x + $reach}]}
            }
            lappend holes [list $left [expr {$top - $row_w - $pad - 0.45}] $right [expr {$top + 0.45}] $index $top $row_w]
        }

        # channel lines above the row
        set base [expr {$top + 0.85}]
        set line 0
        foreach nets $channel {
            if {$nets eq "-"} {
                incr line
                continue
            }
            foreach entry $nets {
                set side both
                if {[regexp {^(.+)([<>])$} $entry -> net mark]} {
                    set side [expr {$mark eq "<" ? "left" : "right"}]
                } else {
                    set net $entry
                }
                dict lappend line_y $net [list $index [expr {$base + $line * $::track_pitch}] $side]
            }
            incr line
        }
        if {$line == 0} {fail "channel $index has no track"}
        set previous_top_line [expr {$base + ($line - 1) * $::track_pitch}]
        puts [format "channel %d: %d lines, %.2f to %.2f um" $index $line $top $previous_top_line]
        set ::row_top($index) $top
        incr index
    }
    foreach well $wells {
        paint_box nwell {*}$well
    }

    # One deep n-well holds every isolated p-well. Its n-well ring reaches 0.45 um
    # outside it and at least 1.05 um inside, and is tapped to avdd at both ends
    # of each isolated row.
    if {[llength $holes] > 0} {
        set x1 [expr {[tcl::mathfunc::min {*}[lmap hole $holes {lindex $hole 0}]] - 1.05}]
        set y1 [expr {[tcl::mathfunc::min {*}[lmap hole $holes {lindex $hole 1}]] - 1.05}]
        set x2 [expr {[tcl::mathfunc::max {*}[lmap hole $holes {lindex $hole 2}]] + 1.05}]
        set y2 [expr {[tcl::mathfunc::max {*}[lmap hole $holes {lindex $hole 3}]] + 1.05}]
        paint_box dnwell $x1 $y1 $x2 $y2
        paint_box nwell [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
        foreach hole $holes {
            lassign $hole left bottom right upper index top row_w
            paint_box pwell $left $bottom $right $upper
            foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
                tap_column p $x $top $row_w
                paint_box m1 [expr {$x - 0.115}] [expr {$top - 0.2}] [expr {$x + 0.115}] [expr {$top + $::via1_rise}]
                via1 $x [expr {$top + $::via1_rise}]
                lappend pins [list $index avdd $x [expr {$top + $::via1_rise}] tap up]
            }
        }
        puts [format "deep n-well: %.2f to %.2f by %.2f to %.2f um" $x1 $x2 $y1 $y2]
    }

    # trunks on metal4
    set top_line [tcl::mathfunc::max {*}[lmap {net entries} $line_y {tcl::mathfunc::max {*}[lmap entry $entries {lindex $entry 1}]}]]
    set trunk_list {}
    foreach trunk $::trunks {
        lassign $trunk net spec only
        if {![dict exists $line_y $net]} {fail "trunk $net has no track"}
        set x [trunk_x $spec $net $pins]
        set ys {}
        foreach entry [dict get $line_y $net] {
            if {[side_ok [lindex $entry 2] $x] && ($only eq "" || [lindex $entry 0] in $only)} {
                lappend ys [lindex $entry 1]
            }
        }
        if {[llength $ys] < 2} {fail "trunk $net at $spec meets fewer than two tracks"}
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {$net in $::top_pins} {set y2 $top_line}

        # a trunk that lands too close to an earlier one moves aside by up to 5 um
        set wanted $x
        set x ""
        for {set step 0} {$step <= 200 && $x eq ""} {incr step} {
            set candidate [expr {$wanted + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.05}]
            set free 1
            foreach other $trunk_list {
                lassign $other other_net other_x other_y1 other_y2
                if {abs($other_x - $candidate) < 0.799 && $other_y1 < $y2 + 0.8 && $y1 < $other_y2 + 0.8} {set free 0}
            }
            if {$free} {set x $candidate}
        }
        if {$x eq ""} {
            set near {}
            foreach other $trunk_list {
                if {abs([lindex $other 1] - $wanted) < 5} {lappend near [format "%s at %.2f" {*}[lrange $other 0 1]]}
            }
            fail "no room for the $net trunk near [format %.2f $wanted], beside [join $near {, }]"
        }
        lappend trunk_list [list $net $x $y1 $y2 $only]
        puts [format "trunk %s at %.2f, %.2f to %.2f um" $net $x $y1 $y2]
    }

    # stubs from every terminal to its track
    set spans [dict create]
    set stubs {}
    set landings [dict create]
    foreach pin $pins {
        lassign $pin index net x y owner direction
        set track_y ""
        set track_side ""
        if {[dict exists $line_y $net]} {
            foreach entry [dict get $line_y $net] {
                lassign $entry line_index line_y_value side
                if {$line_index != $index || ![side_ok $side $x]} continue

                # half lines before whole ones, and the nearest line to the terminal
                set better 0
                if {$track_y eq ""} {
                    set better 1
                } elseif {$track_side eq "both" && $side ne "both"} {
                    set better 1
                } elseif {($track_side eq "both") == ($side eq "both")} {
                    set better [expr {$direction eq "up" ? $line_y_value < $track_y : $line_y_value > $track_y}]
                }
                if {$better} {
                    set track_y $line_y_value
                    set track_side $side
                }
            }
        }
        if {$track_y eq ""} {fail "$owner: net $net has no track in channel $index"}
        paint_box m2 [expr {$x - 0.1}] [expr {min($y, $track_y)}] [expr {$x + 0.1}] [expr {max($y, $track_y)}]

        # stubs of one net that land close together share one via
        set shared ""
        if {[dict exists $landings "$index $track_y"]} {
            foreach landing [dict get $landings "$index $track_y"] {
                lassign $landing other_x other_net
                if {abs($other_x - $x) < 0.5} {
                    if {$other_net ne $net} {fail "$owner: $net lands beside $other_net in channel $index"}
                    set shared $other_x
                }
            }
        }
        if {$shared eq ""} {
            via2 $x $track_y
            dict lappend landings "$index $track_y" [list $x $net]
        } else {
            paint_box m2 [expr {min($x, $shared) - 0.14}] [expr {$track_y - 0.19}] [expr {max($x, $shared) + 0.14}] [expr {$track_y + 0.19}]
        }
        lappend stubs [list $index $net $x $track_y $direction $owner]
        dict lappend spans "$index $track_y $net $track_side" $x
    }
    # a gate stub coming down into a channel must stay above the stubs rising into it
    foreach down $stubs {
        lassign $down index net x y direction owner
        if {$direction ne "down"} continue
        foreach up $stubs {
            lassign $up up_index up_net up_x up_y up_direction up_owner
            if {$up_direction ne "up" || $up_index != $index || $up_net eq $net} continue
            if {abs($up_x - $x) < 0.5 && $up_y > $y - 0.6} {
                fail "gate of $owner comes down onto the $up_net stub of $up_owner"
            }
        }
    }

    set links {}
    foreach trunk $trunk_list {
        lassign $trunk net x y1 y2 only
        set met {}
        foreach entry [dict get $line_y $net] {
            lassign $entry index y side
            if {![side_ok $side $x] || $y < $y1 || $y > $y2} continue
            if {$only ne "" && $index ni $only} continue
            via3 $x $y
            dict lappend spans "$index $y $net $side" $x
            lappend met "$index $y $net $side"
        }
        lappend links $met
        paint_box m4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    }

    # every piece of a net must be joined to the rest through the trunks
    foreach key [dict keys $spans] {set group($key) $key}
    foreach met $links {
        set root [find_group [lindex $met 0]]
        foreach key [lrange $met 1 end] {set group([find_group $key]) $root}
    }
    set roots [dict create]
    foreach key [dict keys $spans] {
        dict set roots [lindex $key 2] [find_group $key] 1
    }
    dict for {net found} $roots {
        if {[dict size $found] > 1} {fail "$net is drawn in [dict size $found] unconnected pieces"}
    }
    dict for {net entries} $line_y {
        foreach entry $entries {
            if {![dict exists $spans "[lindex $entry 0] [lindex $entry 1] $net [lindex $entry 2]"]} {
                fail "$net has an unused track in channel [lindex $entry 0]"
            }
        }
    }

    # tracks, with nets that share a line kept apart
    set extents [dict create]
    dict for {key xs} $spans {
        lassign $key index y net
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.21}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.21}]
        if {$x2 - $x1 < 0.75} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.375}]
            set x2 [expr {$middle + 0.375}]
        }
        if {[dict exists $extents "$index $y"]} {
            foreach other [dict get $extents "$index $y"] {
                lassign $other other_net other_x1 other_x2
                if {$x1 < $other_x2 + 0.35 && $other_x1 < $x2 + 0.35} {
                    fail [format "channel %d: %s (%.2f to %.2f) and %s (%.2f to %.2f) overlap on one line" $index $net $x1 $x2 $other_net $other_x1 $other_x2]
                }
            }
        }
        dict lappend extents "$index $y" [list $net $x1 $x2]
        paint_box m3 $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    }

    # port labels, on the trunk where there is one
    set number 0
    foreach port $ports {
        incr number
        set done 0
        foreach trunk $trunk_list {
            lassign $trunk net x y1 y2
            if {$net eq $port && !$done} {
                set y [expr {$net in $::top_pins ? $y2 : ($y1 + $y2) / 2.0}]
                box values [units $x] [units $y] [units $x] [units $y]
                label $port center metal4
                set done 1
            }
        }
        if {!$done} {
            dict for {key xs} $spans {
                lassign $key index y net
                if {$net eq $port && !$done} {
                    set x [tcl::mathfunc::min {*}$xs]
                    box values [units $x] [units $y] [units $x] [units $y]
                    label $port center metal3
                    set done 1
                }
            }
        }
        if {!$done} {fail "port $port is not drawn"}
        port make $number
    }

    select top cell
    set bbox [box values]
    set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) * $::grid}]
    set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * $::grid}]
    puts [format "slice: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    file mkdir [file dirname $::gds_path]
    gds write $::gds_path
}

if {[catch draw message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
