# Tiles power_stage and quantizer from the leaf cells in cells/ and the counts in $BUILD/sizes.tcl

source layout/common.tcl

# Rails of punit_slice and tracks of the TPM legs, in um from the leaf's bottom edge
set slice_rails {VIN {2.55 4.65} VOUT {0.15 2.25} gate {3.54 3.76}}
set leg_tracks {VSS {0.18 0.48} Q {0.63 0.93} VTB {1.45 1.75} VAREF {2.85 3.35}}

# Four units, one row each, stacked in the same orientation. VIN comes in
# from a bus on the left and VOUT leaves through a bus on the right, so every
# slice sees about the same rail length in total. The buses are the pins.
proc power_stage {sizes straps build} {
    lassign [leaf_size punit_slice] width height
    set slices [count $sizes power_slices 1 1]

    foreach side {VIN VOUT} {
        set strap [dict get $straps $side]
        lassign [dict get $::slice_rails $side] bottom top
        if {[dict get $strap layer] ne "Metal3"} {
            error "straps.tcl: the $side strap must be on Metal3, the rail's top layer"
        }
        if {[dict get $strap width_um] > $top - $bottom} {
            error "straps.tcl: the $side strap is wider than its rail"
        }
        set centre($side) [expr {($bottom + $top) / 2}]
        set half($side) [expr {[dict get $strap width_um] / 2}]
        set length($side) [dict get $strap length_um]
    }
    lassign [dict get $::slice_rails gate] gate_bottom gate_top

    # the sizing tool's rail model must describe this leaf
    set rail [dict get $straps rail]
    foreach side {VIN VOUT} {
        lassign [dict get $::slice_rails $side] bottom top
        if {abs([dict get $rail width_um] - ($top - $bottom)) > 0.001} {
            error "straps.tcl: rail width_um [dict get $rail width_um] differs from the $side rail of punit_slice"
        }
    }
    if {abs([dict get $rail pitch_um] - $width) > 0.001} {
        error "straps.tcl: rail pitch_um [dict get $rail pitch_um] differs from the punit_slice width $width"
    }

    set bus [dict get $straps bus width_um]
    set left [expr {$bus + $length(VIN)}]
    set right [expr {$left + $slices * $width}]
    set east [expr {$right + $length(VOUT)}]
    set top [expr {4 * $height}]

    load power_stage -silent
    for {set unit 0} {$unit < 4} {incr unit} {
        set y [expr {$unit * $height}]
        for {set slice 0} {$slice < $slices} {incr slice} {
            place punit_slice xu${unit}_$slice [expr {$left + $slice * $width}] $y
        }

        # straps
        set middle [expr {$y + $centre(VIN)}]
        rect metal3 $bus [expr {$middle - $half(VIN)}] $left [expr {$middle + $half(VIN)}]
        set middle [expr {$y + $centre(VOUT)}]
        rect metal3 $right [expr {$middle - $half(VOUT)}] $east [expr {$middle + $half(VOUT)}]

        # gate line, out under the VIN bus
        rect metal1 -1.0 [expr {$y + $gate_bottom}] $left [expr {$y + $gate_top}]
        pin VG$unit [expr {$unit + 3}] metal1 -1.0 [expr {$y + $gate_bottom}] -0.6 [expr {$y + $gate_top}]
    }

    # buses
    foreach x0 [list 0 $east] {
        set x1 [expr {$x0 + $bus}]
        rect metal3 $x0 0 $x1 $top
        rect metal4 $x0 0 $x1 $top
        rect via3 [expr {$x0 + 0.2}] 0.2 [expr {$x1 - 0.2}] [expr {$top - 0.2}]
    }
    set middle [expr {$top / 2}]
    pin VIN 1 metal4 2.5 [expr {$middle - 0.5}] 3.5 [expr {$middle + 0.5}]
    pin VOUT 2 metal4 [expr {$east + 2.5}] [expr {$middle - 0.5}] [expr {$east + 3.5}] [expr {$middle + 0.5}]

    write_cell power_stage $build
}

# TPM legs in bit order as {bit leaf} pairs, one pair for each leaf
proc tpm_legs {sizes} {
    set bits [dict get $sizes tpm_bits]
    if {[llength $bits] != 12} {
        error "sizes.tcl: tpm_bits needs 12 {leaf count} pairs, not [llength $bits]"
    }
    set legs {}
    set bit 0
    foreach pair $bits {
        lassign $pair leaf number
        if {[llength $pair] != 2 || $leaf ni {tpm_leg tpm_fine}
                || ![string is integer -strict $number] || $number < 1} {
            error "sizes.tcl: tpm_bits holds '$pair' for Q$bit, not tpm_leg or tpm_fine with a count of at least 1"
        }
        lappend legs {*}[lrepeat $number [list $bit $leaf]]
        incr bit
    }
    return $legs
}

# Rows of legs, each as long as fits in width, as lists of {bit leaf x} in the
# order placed. Odd rows are filled from the right, so a bit that wraps goes
# on at the same end of the next row.
proc fill_rows {legs widths left width} {
    set rows {}
    set row {}
    set used 0.0
    foreach leg $legs {
        set size [dict get $widths [lindex $leg 1]]
        if {$used + $size > $width + 0.001 && [llength $row] > 0} {
            lappend rows $row
            set row {}
            set used 0.0
        }
        lappend row [list {*}$leg $used]
        set used [expr {$used + $size}]
    }
    lappend rows $row

    set placed {}
    set index 0
    foreach row $rows {
        set items {}
        foreach item $row {
            lassign $item bit leaf offset
            if {$index % 2 == 0} {
                set x [expr {$left + $offset}]
            } else {
                set x [expr {$left + $width - $offset - [dict get $widths $leaf]}]
            }
            lappend items [list $bit $leaf $x]
        }
        lappend placed $items
        incr index
    }
    return $placed
}

# Runs of one bit in a row of legs, as {bit x0 x1} in the order placed
proc bit_runs {row widths} {
    set runs {}
    foreach item $row {
        lassign $item bit leaf x
        set right [expr {$x + [dict get $widths $leaf]}]
        if {[llength $runs] > 0 && [lindex $runs end 0] == $bit} {
            lassign [lrange [lindex $runs end] 1 2] x0 x1
            lset runs end [list $bit [expr {min($x0, $x)}] [expr {max($x1, $right)}]]
        } else {
            lappend runs [list $bit $x $right]
        }
    }
    return $runs
}

# One row per comparator: its cmp_p group on the left, then cmp_n and cmp_x.
# The TPM replica row comes next and the rows of TPM legs above it. The VOUT,
# VAREF and VTB buses run on the left, VTBN and VSS on the right, all on
# Metal3. Each comparator row reaches the VOUT bus through its own supply strap.
proc quantizer {sizes build} {
    lassign [leaf_size cmp_p] p_width height
    set n_width [lindex [leaf_size cmp_n] 0]
    set x_width [lindex [leaf_size cmp_x] 0]
    lassign [leaf_size tpm_leg] leg_width leg_height
    lassign [leaf_size tpm_fine] fine_width fine_height
    if {$fine_height != $leg_height} {
        error "tpm_fine is $fine_height um high and tpm_leg $leg_height um, but they share rows"
    }
    set widths [dict create tpm_leg $leg_width tpm_fine $fine_width]
    set p_counts [count $sizes cmp_p 4 1]
    set n_count [count $sizes cmp_n 1 1]
    set x_counts [count $sizes cmp_x 4 0]
    set base [count $sizes tpm_base 1 1]
    set pulldown [count $sizes tpm_pulldown 1 1]
    set diodes [count $sizes tpm_diode 1 1]
    set legs [tpm_legs $sizes]

    # the gap keeps the NMOS actives clear of the cmp_p n-wells, the split
    # keeps the VTB and VTBN drains of the replica row apart
    set p_start 3.4
    set gap 1.2
    set split 0.4
    set n_start [expr {$p_start + max([tcl::mathfunc::max {*}$p_counts], $base) * $p_width + $gap}]
    set cmp_end [expr {$n_start + $n_count * $n_width + [tcl::mathfunc::max {*}$x_counts] * $x_width}]
    set replica_end [expr {$n_start + ($pulldown + $diodes) * $n_width + $split}]

    # leg rows as wide as the comparator rows, or as the widest leg
    set row_width [expr {max($cmp_end, $replica_end) - $p_start}]
    foreach leg $legs {
        set row_width [expr {max($row_width, [dict get $widths [lindex $leg 1]])}]
    }
    set rows [fill_rows $legs $widths $p_start $row_width]
    set leg_bottom [expr {5 * $height}]
    set east [expr {max($cmp_end, $replica_end, $p_start + $row_width) + 1.0}]
    set top [expr {$leg_bottom + [llength $rows] * $leg_height}]

    set leaf_widths [dict create cmp_p $p_width cmp_n $n_width cmp_x $x_width]
    load quantizer -silent
    foreach index {0 1 2 3} {
        set y [expr {$index * $height}]

        # leaves, VOUT supply strap and VTB
        set counts [list [lindex $p_counts $index] $n_count [lindex $x_counts $index]]
        lassign [comparator_row $index $y $counts $leaf_widths $p_start $n_start] p_end n_end

        # code output across the gap
        lassign [span code $y] y0 y1
        rect metal2 $p_end $y0 $n_start $y1
        pin C$index [expr {$index + 22}] metal2 [expr {$n_start - 0.8}] $y0 [expr {$n_start - 0.4}] $y1

        # VTBN
        lassign [span bias $y] y0 y1
        rect metal1 $n_end $y0 [expr {$east + 1.0}] $y1
        bus_tap $east [expr {$y0 - 0.03}] [expr {$y1 + 0.03}]

        # VSS
        lassign [span supply $y] y0 y1
        rect metal1 $n_end $y0 [expr {$east + 2.6}] $y1
        bus_tap [expr {$east + 1.6}] $y0 $y1

        # step input, out under the right-hand buses
        lassign [span step $y] y0 y1
        rect metal2 $n_end $y0 [expr {$east + 3.4}] $y1
        pin S$index [expr {$index + 18}] metal2 [expr {$east + 3.0}] $y0 [expr {$east + 3.4}] $y1
    }

    # TPM replica: cmp_p on VAREF with gate and drain on VTB, then the VTB
    # pull-down and, past the split, the diode on VTBN
    set y [expr {4 * $height}]
    set x $p_start
    for {set j 0} {$j < $base} {incr j} {
        place cmp_p xr_$j $x $y
        set x [expr {$x + $p_width}]
    }
    set p_end $x
    set x $n_start
    for {set j 0} {$j < $pulldown} {incr j} {
        place cmp_n xrn_$j $x $y
        set x [expr {$x + $n_width}]
    }
    set split_start $x
    set x [expr {$x + $split}]
    for {set j 0} {$j < $diodes} {incr j} {
        place cmp_n xd_$j $x $y
        set x [expr {$x + $n_width}]
    }
    set n_end $x

    # VAREF supply strap
    lassign [span supply $y] y0 y1
    rect metal1 0 $y0 $p_start $y1
    bus_tap 0 $y0 $y1

    # VTB on gates and drains
    lassign [span bias $y] y0 y1
    rect metal1 1.6 $y0 $p_start $y1
    bus_tap 1.6 [expr {$y0 - 0.03}] [expr {$y1 + 0.03}]
    lassign [span code $y] y0 y1
    rect metal2 1.65 $y0 $p_start $y1
    rect metal2 $p_end $y0 $n_start $y1
    bus_via 1.6 $y0 $y1

    # VTBN on gates and diode drains
    lassign [span bias $y] y0 y1
    rect metal1 $split_start $y0 [expr {$east + 1.0}] $y1
    bus_tap $east [expr {$y0 - 0.03}] [expr {$y1 + 0.03}]
    lassign [span code $y] y0 y1
    rect metal2 $n_end $y0 [expr {$east + 0.95}] $y1
    bus_via $east $y0 $y1

    # VSS
    lassign [span supply $y] y0 y1
    rect metal1 $split_start $y0 [expr {$east + 2.6}] $y1
    bus_tap [expr {$east + 1.6}] $y0 $y1

    # TPM legs
    set runs {}
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set y [expr {$leg_bottom + $row * $leg_height}]
        set items [lindex $rows $row]
        foreach item $items {
            lassign $item bit leaf x
            place $leaf xq${bit}_[expr {[incr placed($bit)] - 1}] $x $y
        }
        lappend runs [bit_runs $items $widths]
        set row_left [tcl::mathfunc::min {*}[lmap run [lindex $runs end] {lindex $run 1}]]
        set row_right [tcl::mathfunc::max {*}[lmap run [lindex $runs end] {lindex $run 2}]]

        # VAREF
        lassign [span VAREF $y leg_tracks] y0 y1
        rect metal1 0 $y0 $row_left $y1
        bus_tap 0 $y0 $y1

        # VTB
        lassign [span VTB $y leg_tracks] y0 y1
        rect metal2 1.65 $y0 $row_left $y1
        bus_via 1.6 $y0 $y1

        # VSS
        lassign [span VSS $y leg_tracks] y0 y1
        rect metal1 $row_right $y0 [expr {$east + 2.6}] $y1
        bus_tap [expr {$east + 1.6}] $y0 $y1
    }

    # Q straps, one for each run of a bit. The leaves keep their Q pads 0.11 um
    # from their edges, so the straps of neighbouring bits stay apart. A run
    # that wraps reaches a Metal3 jumper beyond the row end, which the run of
    # the same bit in the next row also reaches.
    set ends [list [expr {$p_start + $row_width + 0.3}] [expr {$p_start - 0.5}]]
    set labelled {}
    for {set row 0} {$row < [llength $runs]} {incr row} {
        lassign [span Q [expr {$leg_bottom + $row * $leg_height}] leg_tracks] y0 y1
        set last [expr {[llength [lindex $runs $row]] - 1}]
        for {set index 0} {$index <= $last} {incr index} {
            lassign [lindex $runs $row $index] bit x0 x1
            set label [expr {$x0 + 0.3}]
            set x0 [expr {$x0 + 0.11}]
            set x1 [expr {$x1 - 0.11}]
            if {$index == 0 && $row > 0 && [lindex $runs $row-1 end 0] == $bit} {
                set jumper [lindex $ends [expr {($row - 1) % 2}]]
                set x0 [expr {min($x0, $jumper)}]
                set x1 [expr {max($x1, $jumper + 0.3)}]
            }
            if {$index == $last && $row + 1 < [llength $runs] && [lindex $runs $row+1 0 0] == $bit} {
                set jumper [lindex $ends [expr {$row % 2}]]
                set x0 [expr {min($x0, $jumper)}]
                set x1 [expr {max($x1, $jumper + 0.3)}]
                set next [expr {$y0 + $leg_height}]
                rect metal3 $jumper $y0 [expr {$jumper + 0.3}] [expr {$next + $y1 - $y0}]
                foreach bottom [list $y0 $next] {
                    rect via2 [expr {$jumper + 0.05}] [expr {$bottom + 0.05}] [expr {$jumper + 0.25}] [expr {$bottom + $y1 - $y0 - 0.05}]
                }
            }
            rect metal2 $x0 $y0 $x1 $y1
            if {$bit ni $labelled} {
                pin Q$bit [expr {$bit + 6}] metal2 $label [expr {$y0 + 0.05}] [expr {$label + 0.4}] [expr {$y1 - 0.05}]
                lappend labelled $bit
            }
        }
    }

    # buses; VOUT and VAREF share the left-hand column
    rect metal3 0 0 1.0 [expr {4 * $height}]
    pin VOUT 1 metal3 0.3 [expr {2 * $height - 0.2}] 0.7 [expr {2 * $height + 0.2}]
    rect metal3 0 [expr {4 * $height + 0.5}] 1.0 $top
    set middle [expr {(4 * $height + 0.5 + $top) / 2}]
    pin VAREF 2 metal3 0.3 [expr {$middle - 0.2}] 0.7 [expr {$middle + 0.2}]
    set middle [expr {$top / 2}]
    foreach {name index x} [list VTB 3 1.6 VTBN 4 $east VSS 5 [expr {$east + 1.6}]] {
        rect metal3 $x 0 [expr {$x + 1.0}] $top
        pin $name $index metal3 [expr {$x + 0.3}] [expr {$middle - 0.2}] [expr {$x + 0.7}] [expr {$middle + 0.2}]
    }

    write_cell quantizer $build
}

set straps_path [file join [file dirname [info script]] straps.tcl]
tile_main {
    set sizes [source [file join $build sizes.tcl]]
    set straps [source $::straps_path]
    power_stage $sizes $straps $build
    quantizer $sizes $build
}
