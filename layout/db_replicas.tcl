# Tiles db_replicas from the comparator, switch and buffer leaves and the counts in $BUILD/sizes.tcl

source layout/common.tcl

# um: first sense leaf past the left-hand buses, gaps either side of the
# enable switches, gap between buffer columns
set p_start 3.4
set switch_gap {0.8 1.0}
set column_gap 1.2

proc same {a b} {
    expr {abs([lindex $a 0] - [lindex $b 0]) < 0.001 && abs([lindex $a 1] - [lindex $b 1]) < 0.001}
}

# Eight replica rows, H0 to H3 on VDREF_H and L0 to L3 on VDREF_L above them.
# A row holds its comparator's cmp_p leaves, the enable switches side by
# side, the cmp_n and cmp_x leaves, and past the right-hand buses the NAND
# and inverter that buffer O to VIN levels. The buffer is a drv_p row on a
# drv_n row as in the drivers, in four columns: drv_p (EN) on the first of
# the dbr_buffer dbr_sw (EN), the dbr_buffer drv_n (O) alone, the
# dbr_buffer drv_p (O) alone, and the inverter. The two lone rows sit apart
# because a drv_p on a drv_n would join X and M at their shared edge, so X
# crosses the lone drv_n row on Metal3.
proc db_replicas {sizes build} {
    global p_start switch_gap column_gap
    set p_counts [count $sizes cmp_p 4 1]
    set n_count [count $sizes cmp_n 1 1]
    set x_counts [count $sizes cmp_x 4 0]
    set switches [count $sizes dbr_switch 1 1]
    set copies [count $sizes dbr_buffer 1 1]

    lassign [leaf_size cmp_p] p_width cmp_height
    set n_width [lindex [leaf_size cmp_n] 0]
    set x_width [lindex [leaf_size cmp_x] 0]
    lassign [leaf_size dbr_sw] switch_width switch_height
    lassign [leaf_size drv_p] dp_width dp_height
    lassign [leaf_size drv_n] dn_width dn_height
    set p [mag_read cells/drv_p.mag]
    set n [mag_read cells/drv_n.mag]
    set switch [mag_read cells/dbr_sw.mag]

    # the buffer leaves must stack as in the drivers, with dbr_sw in place of a drv_n
    set edge $dn_height
    set stack [expr {$dn_height + $dp_height}]
    set tracks [driver_tracks $p $n $edge]
    foreach name {in out vss vin} {
        set $name [dict get $tracks $name]
    }
    set n_out1 [lindex [dict get $tracks n_out] 1]
    if {abs($switch_height - $dn_height) > 0.001 || ![same [band $switch G] [dict get $tracks n_in]]
            || ![same [band $switch D] [dict get $tracks n_out]] || ![same [band $switch VSS] $vss]} {
        error "dbr_sw must be as high as drv_n and keep G, D and VSS on the tracks of IN, OUT and VSS"
    }
    set source [band $switch S]

    # lines over the comparator leaves, the EN line on Metal1 and O on Metal2
    set en_line [list [expr {$cmp_height + 0.15}] [expr {$cmp_height + 0.45}]]
    set o_line [list [expr {$cmp_height + 0.70}] [expr {$cmp_height + 1.00}]]
    set pitch [expr {max($stack, $cmp_height + 1.2)}]

    # columns
    lassign $switch_gap left_gap right_gap
    set switch_x [expr {$p_start + [tcl::mathfunc::max {*}$p_counts] * $p_width + $left_gap}]
    set switch_end [expr {$switch_x + $switches * $switch_width}]
    set n_start [expr {$switch_end + $right_gap}]
    set cmp_end [expr {$n_start + $n_count * $n_width + [tcl::mathfunc::max {*}$x_counts] * $x_width}]
    set east [expr {$cmp_end + 1.0}]
    set vtbn_bus $east
    set vss_bus [expr {$east + 1.6}]
    set en_bus [expr {$east + 3.2}]
    set a_left [expr {$en_bus + 2.0}]
    set a_end [expr {$a_left + $copies * $switch_width}]
    set a_right [expr {max($a_left + $dp_width, $a_end)}]
    set d_left [expr {$a_right + $column_gap}]
    set d_right [expr {$d_left + $copies * $dn_width}]
    set b_left [expr {$d_right + $column_gap}]
    set b_right [expr {$b_left + $copies * $dp_width}]
    set c_left [expr {$b_right + $column_gap}]
    set c_right [expr {$c_left + max($dp_width, $dn_width)}]
    set vin_bus [expr {$c_right + 1.0}]
    set right [expr {$vin_bus + 1.0}]
    set top [expr {8 * $pitch}]

    set leaf_widths [dict create cmp_p $p_width cmp_n $n_width cmp_x $x_width]
    load db_replicas -silent
    set row 0
    foreach side {H L} {
        foreach index {0 1 2 3} {
            set name $side$index
            set y [expr {$row * $pitch}]
            lassign [list [expr {$y + [lindex $in 0]}] [expr {$y + [lindex $in 1]}]] i0 i1
            lassign [list [expr {$y + [lindex $out 0]}] [expr {$y + [lindex $out 1]}]] o0 o1
            lassign [list [expr {$y + [lindex $en_line 0]}] [expr {$y + [lindex $en_line 1]}]] e0 e1
            lassign [list [expr {$y + [lindex $o_line 0]}] [expr {$y + [lindex $o_line 1]}]] l0 l1
            lassign [list [expr {$y + [lindex $source 0]}] [expr {$y + [lindex $source 1]}]] s0 s1
            lassign [list [expr {$y + [lindex $vss 0]}] [expr {$y + [lindex $vss 1]}]] r0 r1

            # comparator leaves
            set counts [list [lindex $p_counts $index] $n_count [lindex $x_counts $index]]
            lassign [comparator_row $name $y $counts $leaf_widths $p_start $n_start] p_end n_end
            for {set j 0} {$j < $switches} {incr j} {
                place dbr_sw xe${name}_$j [expr {$switch_x + $j * $switch_width}] $y
            }

            # O from the sense drains to the switch and up to the O line
            lassign [span code $y] c0 c1
            rect metal2 $p_end $c0 $switch_x $c1
            rect metal2 [expr {$switch_x - 0.55}] $c0 $switch_x [expr {$y + $n_out1}]
            rect metal2 [expr {$switch_x - 0.55}] $c0 [expr {$switch_x - 0.25}] $l1
            rect metal2 [expr {$switch_x - 0.55}] $l0 [expr {$d_right + 0.55}] $l1

            # EN up from the switch gates to the EN line
            set middle [expr {($switch_x + $switch_end) / 2}]
            rect metal1 [expr {$middle - 0.15}] $i0 [expr {$middle + 0.15}] $e1
            rect metal1 [expr {$middle - 0.15}] $e0 [expr {$en_bus + 1.0}] $e1
            bus_tap $en_bus $e0 $e1

            # switch bodies over to the VSS strap of the pull-downs
            set strap [expr {$switch_end + 0.25}]
            lassign [span supply $y] y0 y1
            rect metal1 $switch_end $r0 [expr {$strap + 0.3}] $r1
            rect metal1 $strap $r0 [expr {$strap + 0.3}] $y1
            rect metal1 $strap $y0 $n_start $y1

            # switch sources onto the pull-down drains
            rect metal2 $switch_end $s0 $n_start $s1
            rect metal2 [expr {$n_start - 0.3}] $s0 $n_start $c1

            # VTBN
            lassign [span bias $y] y0 y1
            rect metal1 $n_end $y0 [expr {$vtbn_bus + 1.0}] $y1
            bus_tap $vtbn_bus [expr {$y0 - 0.03}] [expr {$y1 + 0.03}]

            # VSS, with the step legs held off
            lassign [span supply $y] y0 y1
            rect metal1 $n_end $y0 [expr {$vss_bus + 1.0}] $y1
            bus_tap $vss_bus $y0 $y1
            lassign [span step $y] y0 y1
            if {[lindex $x_counts $index] > 0} {
                rect metal2 $n_end $y0 [expr {$vss_bus + 0.95}] $y1
            }
            rect metal2 [expr {$vss_bus + 0.05}] $r0 [expr {$vss_bus + 0.95}] $y1
            rect metal1 $vss_bus $r0 $c_right $r1
            bus_tap $vss_bus $r0 $r1

            # buffer leaves
            place drv_p xbb$name $a_left [expr {$y + $edge}]
            for {set j 0} {$j < $copies} {incr j} {
                place dbr_sw xbc${name}_$j [expr {$a_left + $j * $switch_width}] $y
                place drv_n xbd${name}_$j [expr {$d_left + $j * $dn_width}] $y
                place drv_p xba${name}_$j [expr {$b_left + $j * $dp_width}] [expr {$y + $edge}]
            }
            place drv_p xbe$name $c_left [expr {$y + $edge}]
            place drv_n xbf$name $c_left $y

            # EN into the NAND
            set middle [expr {($i0 + $i1) / 2}]
            rect metal2 [expr {$en_bus + 0.05}] [expr {$middle - 0.15}] [expr {$a_left - 0.3}] [expr {$middle + 0.15}]
            rect via2 [expr {$en_bus + 0.60}] [expr {$middle - 0.1}] [expr {$en_bus + 0.90}] [expr {$middle + 0.1}]
            cut via1 [expr {$a_left - 0.45}] $middle
            rect metal1 [expr {$a_left - 0.6}] $i0 $a_left $i1

            # O down from its line onto both lone rows
            rect metal2 [expr {$d_right + 0.25}] [expr {$middle - 0.15}] [expr {$d_right + 0.55}] $l1
            cut via1 [expr {$d_right + 0.4}] $middle
            rect metal1 $d_right $i0 $b_left $i1

            # X from both pull-up columns over the lone drv_n row, then into
            # the inverter. Past the drv_p (EN) only the switch drains reach
            # the right edge of the first column, so its riser starts at theirs.
            set x1 [expr {$o1 + 0.3}]
            foreach {x x0} [list $a_right $o0 [expr {$b_left - 0.3}] [expr {$y + $edge}]] {
                rect metal2 $x $x0 [expr {$x + 0.3}] $x1
                rect via2 [expr {$x + 0.05}] [expr {$x1 - 0.25}] [expr {$x + 0.25}] [expr {$x1 - 0.05}]
            }
            rect metal3 $a_right [expr {$x1 - 0.3}] $b_left $x1
            rect metal2 $b_right $o0 [expr {$b_right + 0.55}] $o1
            cut via1 [expr {$b_right + 0.4}] [expr {($o0 + $o1) / 2}]
            rect metal1 [expr {$b_right + 0.25}] $i0 $c_left $i1

            # M from the switch sources to the drains of the O pull-downs
            rect metal2 $a_end $s0 $d_left $s1
            rect metal2 [expr {$d_left - 0.3}] $s0 $d_left [expr {$y + $n_out1}]

            # output
            rect metal2 $c_right $o0 $right $o1
            pin R$name [expr {$row + 8}] metal2 [expr {$right - 0.4}] [expr {$o0 + 0.05}] $right [expr {$o1 - 0.05}]

            # VIN rail
            lassign $vin v0 v1
            rect metal1 $a_left [expr {$y + $v0}] $right [expr {$y + $v1}]
            bus_tap $vin_bus [expr {$y + $v0}] [expr {$y + $v1}]

            incr row
        }
    }

    # buses; VDREF_H and VDREF_L share the left-hand column
    set half [expr {4 * $pitch}]
    rect metal3 0 0 1.0 [expr {$half - 0.2}]
    rect metal3 0 [expr {$half + 0.2}] 1.0 $top
    foreach {name index bottom} [list VDREF_H 5 0 VDREF_L 6 $half] {
        set middle [expr {$bottom + $half / 2}]
        pin $name $index metal3 0.3 [expr {$middle - 0.2}] 0.7 [expr {$middle + 0.2}]
    }
    set middle [expr {$top / 2}]
    foreach {name index x} [list VIN 1 $vin_bus VSS 2 $vss_bus VTB 3 1.6 VTBN 4 $vtbn_bus EN 7 $en_bus] {
        rect metal3 $x 0 [expr {$x + 1.0}] $top
        pin $name $index metal3 [expr {$x + 0.3}] [expr {$middle - 0.2}] [expr {$x + 0.7}] [expr {$middle + 0.2}]
    }

    puts [format "tile: db_replicas is %.2f um by %.2f um, cmp_p %s, buffer %d" $right $top $p_counts $copies]
    write_cell db_replicas $build
}

tile_main {
    db_replicas [source [file join $build sizes.tcl]] $build
}
