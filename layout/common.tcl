# Drawing and writing procs shared by the tiling scripts

# Tracks of the comparator leaves, in um from the leaf's bottom edge
set tracks {bias {0.15 0.45} step {0.75 1.05} code {1.80 2.10} supply {2.85 3.35}}

# Bottom and top of a track in the row at y
proc span {name y {tracks tracks}} {
    lassign [dict get [set ::$tracks] $name] bottom top
    list [expr {$y + $bottom}] [expr {$y + $top}]
}

# Metal1 track up to a 1 um Metal3 bus at x
proc bus_tap {x y0 y1} {
    rect metal2 [expr {$x + 0.05}] $y0 [expr {$x + 0.95}] $y1
    rect via1 [expr {$x + 0.10}] [expr {$y0 + 0.05}] [expr {$x + 0.40}] [expr {$y1 - 0.05}]
    rect via2 [expr {$x + 0.60}] [expr {$y0 + 0.05}] [expr {$x + 0.90}] [expr {$y1 - 0.05}]
}

# Metal2 track onto a 1 um Metal3 bus at x
proc bus_via {x y0 y1} {
    rect metal2 [expr {$x + 0.05}] $y0 [expr {$x + 0.95}] $y1
    rect via2 [expr {$x + 0.60}] [expr {$y0 + 0.05}] [expr {$x + 0.90}] [expr {$y1 - 0.05}]
}

# One comparator's leaves in the row at y, named after tag: its sense
# leaves from p_start, its pull-downs and step legs from n_start, and the
# straps from the row's supply and VTB tracks to the buses at the left
# edge. widths gives the leaf widths, because leaf_size loads the leaf and
# would leave the block being drawn. Returns the ends of both groups.
proc comparator_row {tag y counts widths p_start n_start} {
    lassign $counts sense pulldowns legs
    set x $p_start
    for {set j 0} {$j < $sense} {incr j} {
        place cmp_p xp${tag}_$j $x $y
        set x [expr {$x + [dict get $widths cmp_p]}]
    }
    set p_end $x
    set x $n_start
    for {set j 0} {$j < $pulldowns} {incr j} {
        place cmp_n xn${tag}_$j $x $y
        set x [expr {$x + [dict get $widths cmp_n]}]
    }
    for {set j 0} {$j < $legs} {incr j} {
        place cmp_x xx${tag}_$j $x $y
        set x [expr {$x + [dict get $widths cmp_x]}]
    }

    # supply strap
    lassign [span supply $y] y0 y1
    rect metal1 0 $y0 $p_start $y1
    bus_tap 0 $y0 $y1

    # VTB
    lassign [span bias $y] y0 y1
    rect metal1 1.6 $y0 $p_start $y1
    bus_tap 1.6 [expr {$y0 - 0.03}] [expr {$y1 + 0.03}]
    list $p_end $x
}

# Counts of sizes.tcl, checked before anything is drawn
proc count {sizes key length minimum} {
    if {![dict exists $sizes $key]} {
        error "sizes.tcl has no $key"
    }
    set value [dict get $sizes $key]
    if {[llength $value] != $length} {
        error "sizes.tcl: $key needs $length counts, not '$value'"
    }
    foreach number $value {
        if {![string is integer -strict $number] || $number < $minimum} {
            error "sizes.tcl: $key holds '$number', not an integer of at least $minimum"
        }
    }
    return $value
}

proc um {value} {
    format %.3fum $value
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# One 0.2 um cut centred on x, y
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name index layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Leaf size from its FIXED_BBOX, which Magic reads back in the current units (um)
proc leaf_size {cell} {
    load $cell
    if {[catch {property FIXED_BBOX} box] || [llength $box] != 4} {
        error "cell $cell was not found in cells/ or has no FIXED_BBOX"
    }
    lassign $box x0 y0 x1 y1
    list [expr {$x1 - $x0}] [expr {$y1 - $y0}]
}

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Magic reports a failed write without raising an error, so check the files
proc write_cell {cell build} {
    set gds [file join $build gds $cell.gds]
    set mag [file join $build mag $cell]
    file delete -force $gds $mag.mag
    gds write $gds
    save $mag
    foreach path [list $gds $mag.mag] {
        if {![file exists $path]} {
            error "Magic did not write $path"
        }
    }

    # Magic records cells/ on the first use of each leaf, relative to the
    # block's own folder, where it does not exist. Readers find the leaves on
    # their search path instead, so drop it.
    set channel [open $mag.mag]
    set text [read $channel]
    close $channel
    regsub -all -line {^(use \S+ +\S+) +\S+$} $text {\1} text
    set channel [open $mag.mag w]
    puts -nonewline $channel $text
    close $channel
}

# Labels and own paint of a .mag file, in um; subcells are not read
proc mag_read {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set paint {}
    set labels {}
    set layer {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            << {
                set layer [lindex $words 1]
            }
            use {
                set layer {}
            }
            rect {
                if {$layer ne {}} {
                    dict lappend paint $layer [lmap value [lrange $words 1 4] {expr {$value * $unit}}]
                }
            }
            rlabel {
                set box [lmap value [lrange $words 2 5] {expr {$value * $unit}}]
                dict set labels [lindex $words end] [list [lindex $words 1] {*}$box]
            }
        }
    }
    dict create paint $paint labels $labels
}

# Paint types that carry a metal, contacts included
proc carriers {metal} {
    if {![regexp {^metal(\d)$} $metal -> level]} {
        error "no metal layer $metal"
    }
    set types [list $metal via$level via[expr {$level - 1}]]
    if {$level == 1} {
        lappend types pdiffc ndiffc polycont psubdiffcont nsubdiffcont
    }
    return $types
}

# Merged span of intervals that holds value
proc span_at {intervals value} {
    set low $value
    set high $value
    set grown 1
    while {$grown} {
        set grown 0
        foreach interval $intervals {
            lassign $interval a b
            if {$a <= $high + 1e-6 && $b >= $low - 1e-6 && ($a < $low - 1e-6 || $b > $high + 1e-6)} {
                set low [expr {min($low, $a)}]
                set high [expr {max($high, $b)}]
                set grown 1
            }
        }
    }
    list $low $high
}

# Layer and rectangle of the metal under a port label: its extent along x
# through the label's middle, and along y likewise. Buses and tracks are
# plain rectangles, so that is their outline.
proc pin_shape {mag name} {
    if {![dict exists $mag labels $name]} {
        error "no label $name"
    }
    lassign [dict get $mag labels $name] layer x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    set y [expr {($y0 + $y1) / 2}]
    set across {}
    set along {}
    foreach type [carriers $layer] {
        if {![dict exists $mag paint $type]} {
            continue
        }
        foreach box [dict get $mag paint $type] {
            lassign $box a0 b0 a1 b1
            if {$b0 <= $y + 1e-6 && $b1 >= $y - 1e-6} {
                lappend across [list $a0 $a1]
            }
            if {$a0 <= $x + 1e-6 && $a1 >= $x - 1e-6} {
                lappend along [list $b0 $b1]
            }
        }
    }
    if {$across eq {}} {
        error "label $name sits on no $layer"
    }
    lassign [span_at $across $x] left right
    lassign [span_at $along $y] bottom top
    list $layer $left $bottom $right $top
}

# Rectangles of one metal in a cell's own paint, contacts included
proc metal_boxes {mag metal} {
    set boxes {}
    foreach type [carriers $metal] {
        if {[dict exists $mag paint $type]} {
            lappend boxes {*}[dict get $mag paint $type]
        }
    }
    return $boxes
}

# Bounding box of a cell as Magic reads it, in um
proc cell_box {cell} {
    load $cell -silent
    select top cell
    set box [box values]
    select clear
    return $box
}

# Bottom and top of a pin of a leaf
proc band {mag name} {
    lassign [pin_shape $mag $name] layer x0 y0 x1 y1
    list $y0 $y1
}

# Tracks of a drv_p leaf stacked on a drv_n leaf of height edge, in um from
# the bottom of the drv_n: IN and OUT across the shared edge, the VSS and VIN
# rails, and the IN and OUT pins of the drv_n alone
proc driver_tracks {p n edge} {
    lassign [band $p IN] p_in0 p_in1
    lassign [band $p OUT] p_out0 p_out1
    lassign [band $n IN] n_in0 n_in1
    lassign [band $n OUT] n_out0 n_out1
    if {abs($p_in0) > 0.001 || abs($p_out0) > 0.001
            || abs($n_in1 - $edge) > 0.001 || abs($n_out1 - $edge) > 0.001} {
        error "drv_p must keep IN and OUT on its bottom edge and drv_n on its top edge"
    }
    lassign [band $p VIN] v0 v1
    dict create \
        in [list $n_in0 [expr {$edge + $p_in1}]] \
        out [list $n_out0 [expr {$edge + $p_out1}]] \
        vss [band $n VSS] \
        vin [list [expr {$edge + $v0}] [expr {$edge + $v1}]] \
        n_in [list $n_in0 $n_in1] n_out [list $n_out0 $n_out1]
}

# Entry of every tiling script: the body runs with build set to $BUILD
# after Magic is set up, and any failure ends Magic with one line and exit 1
proc tile_main {body} {
    if {[catch {
        if {![info exists ::env(BUILD)]} {
            error "BUILD is not set"
        }
        set build $::env(BUILD)
        file mkdir [file join $build mag] [file join $build gds]

        drc off
        snap internal
        units microns
        addpath cells
        apply [list build $body] $build
    } message]} {
        puts stderr "tile: $message"
        exit 1
    }
    quit -noprompt
}
