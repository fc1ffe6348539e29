# Drawing and writing procs shared by the tiling scripts

proc um {value} {
    format %.3fum $value
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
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
