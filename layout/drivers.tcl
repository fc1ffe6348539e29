# Tiles drivers from the drv_p and drv_n leaves and the stage counts in $BUILD/sizes.tcl

source layout/common.tcl

# um: space between stages, from the cell edges to the stages, supply buses
set gap 1.2
set margin 2.0
set bus 1.0

proc drive_stages {sizes} {
    if {![dict exists $sizes drv_stages]} {
        error "sizes.tcl has no drv_stages"
    }
    set stages [dict get $sizes drv_stages]
    if {[llength $stages] != 4} {
        error "sizes.tcl: drv_stages needs 4 {pull_up pull_down} pairs, not '$stages'"
    }
    foreach pair $stages {
        if {[llength $pair] != 2} {
            error "sizes.tcl: drv_stages holds '$pair', not a {pull_up pull_down} pair"
        }
        foreach number $pair {
            if {![string is integer -strict $number] || $number < 1} {
                error "sizes.tcl: drv_stages holds '$pair', not two integers of at least 1"
            }
        }
    }
    return $stages
}

# Metal2 of an output down onto the Metal1 input of the next stage. The via
# sits in a gap, where neither stage has tracks of its own.
proc hand_over {x y0 y1} {
    set middle [expr {($y0 + $y1) / 2}]
    rect via1 [expr {$x + 0.05}] [expr {$middle - 0.1}] [expr {$x + 0.25}] [expr {$middle + 0.1}]
}

# A driver is one row of four inverter stages, each a row of drv_p leaves on
# a row of drv_n leaves. The leaves keep IN and OUT on tracks at their shared
# edge, so the two rows of a stage join without wiring. The four drivers are
# stacked in the same orientation, VSS bus on the left, VIN bus on the right.
proc drivers {sizes build} {
    global gap margin bus
    set stages [drive_stages $sizes]
    lassign [leaf_size drv_p] p_width p_height
    lassign [leaf_size drv_n] n_width n_height
    set p [mag_read cells/drv_p.mag]
    set n [mag_read cells/drv_n.mag]

    # tracks, in um from the bottom of a driver
    set edge $n_height
    set height [expr {$n_height + $p_height}]
    set tracks [driver_tracks $p $n $edge]
    foreach name {in out vss vin} {
        set $name [dict get $tracks $name]
    }

    # S runs back to the left edge on Metal2 in the drv_n row, between the
    # VSS rail taps and the drain stubs of the leaves
    set lowest [tcl::mathfunc::min {*}[lmap box [metal_boxes $n metal2] {lindex $box 1}]]
    set s0 [expr {[lindex $vss 1] + 0.25}]
    set s1 [expr {$s0 + 0.3}]
    if {$s1 > $lowest - 0.25} {
        error "drv_n leaves no room for the S track below its Metal2 at $lowest um"
    }

    # stage places
    set x $margin
    set starts {}
    set ends {}
    foreach pair $stages {
        lassign $pair pull_up pull_down
        lappend starts $x
        set x [expr {$x + max($pull_up * $p_width, $pull_down * $n_width)}]
        lappend ends $x
        set x [expr {$x + $gap}]
    }
    set right [expr {[lindex $ends end] + $margin}]
    set top [expr {4 * $height}]

    load drivers -silent
    foreach index {0 1 2 3} {
        set y [expr {$index * $height}]
        lassign [list [expr {$y + [lindex $in 0]}] [expr {$y + [lindex $in 1]}]] i0 i1
        lassign [list [expr {$y + [lindex $out 0]}] [expr {$y + [lindex $out 1]}]] o0 o1

        # leaves
        set stage 0
        foreach pair $stages start $starts {
            incr stage
            lassign $pair pull_up pull_down
            for {set j 0} {$j < $pull_up} {incr j} {
                place drv_p xp${index}_${stage}_$j [expr {$start + $j * $p_width}] [expr {$y + $edge}]
            }
            for {set j 0} {$j < $pull_down} {incr j} {
                place drv_n xn${index}_${stage}_$j [expr {$start + $j * $n_width}] $y
            }
        }

        # rails
        foreach rail [list $vss $vin] {
            lassign $rail r0 r1
            rect metal1 0 [expr {$y + $r0}] $right [expr {$y + $r1}]
        }
        bus_tap 0 [expr {$y + [lindex $vss 0]}] [expr {$y + [lindex $vss 1]}]
        bus_tap [expr {$right - $bus}] [expr {$y + [lindex $vin 0]}] [expr {$y + [lindex $vin 1]}]

        # code input
        set first [lindex $starts 0]
        rect metal2 0 $o0 [expr {$first - 0.3}] $o1
        hand_over [expr {$first - 0.6}] $o0 $o1
        rect metal1 [expr {$first - 0.6}] $i0 $first $i1
        pin C$index [expr {$index + 3}] metal2 0 [expr {$o0 + 0.05}] 0.4 [expr {$o1 - 0.05}]

        # stage to stage
        foreach end [lrange $ends 0 end-1] next [lrange $starts 1 end] {
            rect metal2 $end $o0 [expr {$end + 0.55}] $o1
            hand_over [expr {$end + 0.25}] $o0 $o1
            rect metal1 [expr {$end + 0.25}] $i0 $next $i1
        }

        # step output, back from the input of the last stage
        set end [lindex $ends 2]
        rect metal2 $end [expr {$y + $s0}] [expr {$end + 0.3}] $o1
        rect metal2 0 [expr {$y + $s0}] [expr {$end + 0.3}] [expr {$y + $s1}]
        pin S$index [expr {$index + 7}] metal2 0 [expr {$y + $s0 + 0.05}] 0.4 [expr {$y + $s1 - 0.05}]

        # gate output
        rect metal2 [lindex $ends end] $o0 $right $o1
        pin VG$index [expr {$index + 11}] metal2 [expr {$right - 0.4}] [expr {$o0 + 0.05}] $right [expr {$o1 - 0.05}]
    }

    # buses
    set middle [expr {$top / 2}]
    rect metal3 0 0 $bus $top
    rect metal3 [expr {$right - $bus}] 0 $right $top
    pin VSS 2 metal3 0.3 [expr {$middle - 0.2}] 0.7 [expr {$middle + 0.2}]
    pin VIN 1 metal3 [expr {$right - 0.7}] [expr {$middle - 0.2}] [expr {$right - 0.3}] [expr {$middle + 0.2}]

    puts [format "tile: drivers is %.2f um by %.2f um, stages %s" $right $top $stages]
    write_cell drivers $build
}

tile_main {
    drivers [source [file join $build sizes.tcl]] $build
}
