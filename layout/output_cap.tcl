# Tiles output_cap from cmim_unit and the count in $BUILD/sizes.tcl

source layout/common.tcl

# edge straps, um
set strap 4.0

# Units abut, so their TopMetal1 plates join into one VOUT plane and their
# Metal5 plates into one VSS plane. The straps on the left and bottom edges
# carry the pins; the left column and the bottom row are always full.
proc output_cap {sizes build} {
    global strap
    set count [::capstan::output_cap::units $sizes]
    lassign [::capstan::output_cap::shape $count] columns rows
    lassign [leaf_size cmim_unit] width height

    load output_cap -silent
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {($index % $columns) * $width}]
        set y [expr {($index / $columns) * $height}]
        place cmim_unit xc$index $x $y
    }
    set right [expr {$columns * $width}]
    set top [expr {$rows * $height}]

    # VOUT is the TopMetal1 top plate and VSS the Metal5 bottom plate, so the bottom plate's coupling to circuits below goes to ground
    rect metal5 -$strap 0 0 $top
    rect metal6 0 -$strap $right 0

    # pins
    set middle [expr {$top / 2}]
    pin VOUT 1 metal6 [expr {$right / 2 - 1.0}] [expr {-$strap + 1.0}] [expr {$right / 2 + 1.0}] -1.0
    pin VSS 2 metal5 [expr {-$strap + 1.0}] [expr {$middle - 1.0}] -1.0 [expr {$middle + 1.0}]

    puts [format "tile: output_cap is %.2f um by %.2f um, %d units in %d columns and %d rows" \
        [expr {$right + $strap}] [expr {$top + $strap}] $count $columns $rows]
    write_cell output_cap $build
}

set root [file dirname [file dirname [file normalize [info script]]]]
tile_main {
    source [file join $::root capstan output_cap.tcl]
    output_cap [source [file join $build sizes.tcl]] $build
}
