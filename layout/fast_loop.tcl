# Tiles fast_loop from the quantizer, drivers, power_stage and output_cap blocks in $BUILD/mag

source layout/common.tcl

# um: wire width, channel pitch, width of the Metal4 lane, pitch of the lanes to the left edge
set line 0.3
set pitch 1.0
set lane 2.0
set escape 0.8

proc shift_box {box dx dy} {
    lassign $box x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

proc middle {box} {
    lassign $box x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]
}

# Label box of a placed block's pin, or the metal under it, as {layer x0 y0 x1 y1} in fast_loop
proc label_at {mag name dx dy} {
    if {![dict exists $mag labels $name]} {
        error "no label $name"
    }
    lassign [dict get $mag labels $name] layer x0 y0 x1 y1
    list $layer {*}[shift_box [list $x0 $y0 $x1 $y1] $dx $dy]
}

proc shape_at {mag name dx dy} {
    lassign [pin_shape $mag $name] layer x0 y0 x1 y1
    list $layer {*}[shift_box [list $x0 $y0 $x1 $y1] $dx $dy]
}

proc level {layer} {
    if {![regexp {^metal(\d)$} $layer -> number]} {
        error "pin on $layer, not on a metal"
    }
    return $number
}

# Square via stack between two metal levels, centred on x y
proc stack {x y from to} {
    for {set metal $from} {$metal <= $to} {incr metal} {
        rect metal$metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        if {$metal < $to} {
            rect via$metal [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

proc horizontal {layer x0 x1 y} {
    set half [expr {$::line / 2}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vertical {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# Dogleg from a pin on the left to a pin on the right: Metal2 or Metal4 on
# each side and Metal3 up or down the channel at x, so that the doglegs of
# a channel cross each other only on different metals. The Metal3 leg is as
# wide as the via pads, which leaves no notch on a short jog.
proc dogleg {from to x left right} {
    lassign $from layer_from x0 y0
    lassign $to layer_to x1 y1
    foreach {end metal} [list $x0 $layer_from $x1 $layer_to] side [list $left $right] y [list $y0 $y1] {
        if {$metal ne $side} {
            set a [level $metal]
            set b [level $side]
            stack $end $y [expr {min($a, $b)}] [expr {max($a, $b)}]
        }
    }
    horizontal $left $x0 $x $y0
    stack $x $y0 [expr {min([level $left], 3)}] [expr {max([level $left], 3)}]
    vertical metal3 $x $y0 $y1 0.4
    stack $x $y1 [expr {min([level $right], 3)}] [expr {max([level $right], 3)}]
    horizontal $right $x $x1 $y1
}

# A block's bus carried down to y
proc bus_down {shape y} {
    lassign $shape layer x0 y0 x1 y1
    rect $layer $x0 $y $x1 $y0
}

# Cut array of one via layer over a rectangle
proc cuts {layer x0 y0 x1 y1 {inset 0.1}} {
    rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

# x of a Q tap: inside the bit's own strap, clear of the quantizer's Metal3
# and of the taps already taken
proc tap_place {span blocked taken} {
    lassign $span a b
    for {set x [expr {$a + 0.3}]} {$x <= $b - 0.3 + 1e-6} {set x [expr {$x + 0.05}]} {
        set free 1
        foreach box $blocked {
            lassign $box x0 x1
            if {$x + 0.2 > $x0 - 0.3 && $x - 0.2 < $x1 + 0.3} {
                set free 0
                break
            }
        }
        foreach other $taken {
            if {abs($x - $other) < $::escape} {
                set free 0
                break
            }
        }
        if {$free} {
            return [expr {round($x * 200) / 200.0}]
        }
    }
    return {}
}

# The blocks sit under the capacitor array, bottom-aligned above two lanes:
# one on Metal4 for VSS and VIN between blocks, and one on Metal2 for the
# comparators' sense line, which runs under the VOUT strap. The power stage
# feeds the VOUT strap through its own bus, and the sense line lands on the
# strap beside it, where the VOUT pin is, so the comparators see VOUT past
# the drop in the bus and its cuts.
proc fast_loop {build} {
    global line pitch lane escape
    foreach block {quantizer drivers power_stage output_cap} {
        set mag($block) [mag_read [file join $build mag $block.mag]]
        set bounds($block) [cell_box $block]
    }

    # capacitor straps
    lassign [shape_at $mag(output_cap) VOUT 0 0] layer vx0 vy0 vx1 vy1
    if {$layer ne "metal6"} {
        error "output_cap has VOUT on $layer, not on its TopMetal1 strap"
    }
    lassign [shape_at $mag(output_cap) VSS 0 0] layer sx0 sy0 sx1 sy1
    if {$layer ne "metal5"} {
        error "output_cap has VSS on $layer, not on its Metal5 strap"
    }
    lassign $bounds(output_cap) cx0 cy0 cx1 cy1
    if {$vy0 > $cy0 + 0.001 || $sx0 > $cx0 + 0.001} {
        error "output_cap must have its VOUT strap along the bottom and its VSS strap along the left"
    }
    set sense [list [expr {$vy0 + 0.5}] [expr {$vy1 - 0.5}]]
    set rail [list [expr {$vy1 + 0.6}] [expr {$vy1 + 0.6 + $lane}]]
    if {[lindex $rail 0] < $sy0 || [lindex $rail 1] > $sy1} {
        error "the VSS lane misses the VSS strap of output_cap"
    }
    set base [expr {[lindex $rail 1] + 1.0}]

    # places, left to right
    set qx [expr {$sx1 + 2.0 - [lindex $bounds(quantizer) 0]}]
    set qy [expr {$base - [lindex $bounds(quantizer) 1]}]
    set q_right [expr {$qx + [lindex $bounds(quantizer) 2]}]
    set q_top [expr {$qy + [lindex $bounds(quantizer) 3]}]
    set code_channel [expr {$q_right + 1.0}]
    set dx [expr {$code_channel + 8 * $pitch + 0.5 - [lindex $bounds(drivers) 0]}]
    set dy [expr {$base - [lindex $bounds(drivers) 1]}]
    set gate_channel [expr {$dx + [lindex $bounds(drivers) 2] + 1.0}]
    set px [expr {$gate_channel + 4 * $pitch + 0.5 - [lindex $bounds(power_stage) 0]}]
    set py [expr {$base - [lindex $bounds(power_stage) 1]}]
    if {$px + [lindex $bounds(power_stage) 2] + 10.0 > $vx1} {
        error "the blocks are wider than the VOUT strap of output_cap"
    }

    # a fast_loop left by an earlier run is on the search path
    file delete -force [file join $build mag fast_loop.mag]
    load fast_loop -silent
    place output_cap xc 0 0
    place quantizer xq $qx $qy
    place drivers xd $dx $dy
    place power_stage xp $px $py

    # codes to the drivers, steps back, on one channel
    set x $code_channel
    foreach index {0 1 2 3} {
        foreach {net left} {C metal4 S metal4} {
            lassign [label_at $mag(quantizer) $net$index $qx $qy] layer_from x0 y0 x1 y1
            lassign [label_at $mag(drivers) $net$index $dx $dy] layer_to u0 v0 u1 v1
            set from [list $layer_from {*}[middle [list $x0 $y0 $x1 $y1]]]
            set to [list $layer_to $u0 [lindex [middle [list $u0 $v0 $u1 $v1]] 1]]
            dogleg $from $to $x $left metal2
            set x [expr {$x + $pitch}]
        }
    }

    # gates to the power units
    set x $gate_channel
    foreach index {0 1 2 3} {
        lassign [label_at $mag(drivers) VG$index $dx $dy] layer_from x0 y0 x1 y1
        lassign [label_at $mag(power_stage) VG$index $px $py] layer_to u0 v0 u1 v1
        set from [list $layer_from $x1 [lindex [middle [list $x0 $y0 $x1 $y1]] 1]]
        set to [list $layer_to {*}[middle [list $u0 $v0 $u1 $v1]]]
        dogleg $from $to $x metal2 metal4
        set x [expr {$x + $pitch}]
    }

    # VSS lane from the drivers past the quantizer to the capacitor strap
    lassign $rail r0 r1
    set quantizer_vss [shape_at $mag(quantizer) VSS $qx $qy]
    set drivers_vss [shape_at $mag(drivers) VSS $dx $dy]
    foreach shape [list $quantizer_vss $drivers_vss] {
        bus_down $shape $r0
        cuts via3 [lindex $shape 1] $r0 [lindex $shape 3] $r1
    }
    rect metal4 $sx0 $r0 [lindex $drivers_vss 3] $r1
    cuts via4 $sx0 $r0 $sx1 $r1 0.3
    pin VSS 3 metal4 $sx0 [expr {$r0 + 0.5}] [expr {$sx0 + 0.5}] [expr {$r1 - 0.5}]

    # VIN strap, the power stage bus carried down to the bottom edge, which
    # the drivers reach on the Metal4 lane
    set vin_bus [shape_at $mag(power_stage) VIN $px $py]
    lassign $vin_bus layer bx0 by0 bx1 by1
    foreach metal {metal3 metal4} {
        rect $metal $bx0 $vy0 $bx1 $by0
    }
    cuts via3 $bx0 $vy0 $bx1 $by0 0.2
    set drivers_vin [shape_at $mag(drivers) VIN $dx $dy]
    bus_down $drivers_vin $r0
    cuts via3 [lindex $drivers_vin 1] $r0 [lindex $drivers_vin 3] $r1
    rect metal4 [lindex $drivers_vin 1] $r0 $bx1 $r1
    pin VIN 1 metal4 [expr {$bx0 + 0.5}] $vy0 [expr {$bx1 - 0.5}] [expr {$vy0 + 0.5}]

    # VOUT strap, the power stage bus carried down onto the TopMetal1 strap.
    # The landing reaches 4 um past the bus on each side, because the Via4
    # and TopVia1 arrays under the strap would otherwise hold most of the
    # drop between the bus and the pin.
    lassign [shape_at $mag(power_stage) VOUT $px $py] layer bx0 by0 bx1 by1
    set low [expr {$vy0 + 0.3}]
    set high [expr {$vy1 - 0.6}]
    foreach metal {metal3 metal4} {
        rect $metal $bx0 $low $bx1 $by0
    }
    cuts via3 $bx0 $low $bx1 $by0 0.2
    set wide0 [expr {$bx0 - 4.0}]
    set wide1 [expr {$bx1 + 4.0}]
    foreach metal {metal4 metal5} {
        rect $metal $wide0 $low $wide1 $high
    }
    cuts via4 $wide0 $low $wide1 $high
    cuts via5 $wide0 $low $wide1 $high 0.35
    rect metal6 $wide0 $vy0 $wide1 $vy1

    # sense line from the quantizer's VOUT bus to the pin
    lassign $sense s0 s1
    set quantizer_vout [shape_at $mag(quantizer) VOUT $qx $qy]
    lassign $quantizer_vout layer ux0 uy0 ux1 uy1
    bus_down $quantizer_vout $s0
    cuts via2 $ux0 $s0 $ux1 $s1
    set tap0 [expr {$wide1 + 1.5}]
    set tap1 [expr {$tap0 + 2.5}]
    rect metal2 $ux0 $s0 $tap1 $s1
    foreach metal {metal3 metal4 metal5} {
        rect $metal $tap0 $low $tap1 $high
    }
    cuts via2 $tap0 $s0 $tap1 $s1
    foreach via {via3 via4} {
        cuts $via $tap0 $low $tap1 $high
    }
    cuts via5 $tap0 $low $tap1 $high 0.35
    rect metal6 $tap0 $vy0 $tap1 $vy1
    pin VOUT 2 metal6 $tap0 [expr {$vy0 + 0.5}] $tap1 [expr {$vy1 - 0.5}]

    # bias lanes to the left edge, between the comparator rows and the TPM legs
    set highest 0.0
    foreach index {0 1 2 3} {
        foreach net {C S} {
            set highest [expr {max($highest, [lindex [middle [lrange [label_at $mag(quantizer) $net$index $qx $qy] 1 4]] 1])}]
        }
    }
    set lowest $q_top
    foreach bit {0 1 2 3 4 5 6 7 8 9 10 11} {
        set lowest [expr {min($lowest, [lindex [middle [lrange [label_at $mag(quantizer) Q$bit $qx $qy] 1 4]] 1])}]
    }
    set next [expr {$highest + $escape}]
    foreach {net index} {VTB 4 VTBN 5 VAREF 6} {
        lassign [shape_at $mag(quantizer) $net $qx $qy] layer x0 y0 x1 y1
        set y [expr {max($next, $y0 + 0.3)}]
        if {$y > $y1 - 0.3 || $y > $lowest - $escape} {
            error "no room for the $net lane between the comparator rows and the TPM legs"
        }
        stack [expr {($x0 + $x1) / 2}] $y 3 4
        horizontal metal4 [expr {$sx0 + $line / 2}] [expr {($x0 + $x1) / 2}] $y
        pin $net $index metal4 $sx0 [expr {$y - 0.1}] [expr {$sx0 + 0.5}] [expr {$y + 0.1}]
        set next [expr {$y + $escape}]
    }

    # Q taps on their straps, up past the quantizer and out to the left edge
    set blocked {}
    foreach box [metal_boxes $mag(quantizer) metal3] {
        lassign $box x0 y0 x1 y1
        lappend blocked [list [expr {$x0 + $qx}] [expr {$y0 + $qy}] [expr {$x1 + $qx}] [expr {$y1 + $qy}]]
    }
    set spans {}
    foreach bit {0 1 2 3 4 5 6 7 8 9 10 11} {
        lassign [shape_at $mag(quantizer) Q$bit $qx $qy] layer x0 y0 x1 y1
        if {$layer ne "metal2"} {
            error "quantizer has Q$bit on $layer, not on a Metal2 strap"
        }
        dict set spans $bit [list $x0 $x1 [lindex [middle [lrange [label_at $mag(quantizer) Q$bit $qx $qy] 1 4]] 1]]
    }
    # shortest straps choose first
    set lengths {}
    dict for {bit span} $spans {
        lappend lengths [list $bit [expr {[lindex $span 1] - [lindex $span 0]}]]
    }
    set taps {}
    foreach pair [lsort -real -index 1 $lengths] {
        set bit [lindex $pair 0]
        lassign [dict get $spans $bit] x0 x1 y
        set near {}
        foreach box $blocked {
            lassign $box b0 c0 b1 c1
            if {$c0 < $y + 0.5 && $c1 > $y - 0.5} {
                lappend near [list $b0 $b1]
            }
        }
        set x [tap_place [list $x0 $x1] $near [dict values $taps]]
        if {$x eq {}} {
            error "no place for a tap on the Q$bit strap"
        }
        dict set taps $bit $x
    }
    set rank 0
    foreach {bit x} [lsort -real -stride 2 -index 1 $taps] {
        set y [lindex [dict get $spans $bit] 2]
        set lane_y [expr {$q_top + 1.0 + $rank * $escape}]
        stack $x $y 2 4
        vertical metal4 $x $y $lane_y $line
        horizontal metal4 [expr {$sx0 + $line / 2}] $x $lane_y
        pin Q$bit [expr {$bit + 7}] metal4 $sx0 [expr {$lane_y - 0.1}] [expr {$sx0 + 0.5}] [expr {$lane_y + 0.1}]
        incr rank
    }

    lassign [cell_box fast_loop] fx0 fy0 fx1 fy1
    puts [format "tile: fast_loop is %.2f um by %.2f um" [expr {$fx1 - $fx0}] [expr {$fy1 - $fy0}]]
    write_cell fast_loop $build
}

tile_main {
    addpath [file join $build mag]
    fast_loop $build
}
