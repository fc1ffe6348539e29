# Tiles the bias generator from the leaf cells in cells/ and the counts in $BUILD/sizes.tcl

source layout/common.tcl

# Leaf families: height, span of the Metal2 pin strips and the number of
# Metal3 tracks over them, in um from the leaf's bottom edge
set families {
    mos {height 10.2 strips {0.85 9.85} tracks 15}
    res {height 4.7 strips {0.85 4.45} tracks 6}
}
set leaves {
    bias_n {family mos well n ports {D G S}}
    bias_sn {family mos well n ports {D G S}}
    bias_p {family mos well p ports {D G S}}
    bias_sp {family mos well p ports {D G S}}
    bias_pu {family mos well p ports {D G S}}
    bias_r {family res well n ports {A B}}
}
# rail at the bottom of every leaf
set rail {0.14 0.70}

# tracks and spines
set track_start 1.0
set track_pitch 0.6
set track_width 0.3
set spine_pitch 1.0

# supply spines in the channel left of the rows
set supplies {VSS 0.5 VIN 1.9}
set supply_width 1.0
set rows_left 3.4

# between the resistor rows and the first n-well
set well_gap 1.2

# Middle of the Metal2 strip label of every port. Magic's findlabel needs
# a window, so the labels are read from the file.
proc pin_places {cell ports root} {
    set path [file join $root cells $cell.mag]
    set labels [dict get [mag_read $path] labels]
    set places {}
    foreach port $ports {
        if {![dict exists $labels $port] || [lindex [dict get $labels $port] 0] ne "metal2"} {
            error "$path has no Metal2 label $port"
        }
        lassign [dict get $labels $port] layer x0 y0 x1 y1
        dict set places $port [expr {($x0 + $x1) / 2}]
    }
    return $places
}

# Instances of the block netlist as {name leaf nets}, grouped by the name
# without its index (xm2_5 is in group m2)
proc instances {text} {
    if {![regexp {\.subckt bias [^\n]*\n(.*)\n\.ends bias} $text -> body]} {
        error "the bias netlist has no .subckt bias"
    }
    set groups {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [string range [lindex $words 0] 1 end]
        set group $name
        regexp {^(.*)_\d+$} $name -> group
        dict lappend groups $group [list $name [lindex $words end] [lrange $words 1 end-1]]
    }
    return $groups
}

proc take {groups group} {
    if {![dict exists $groups $group]} {
        error "the bias netlist has no group $group"
    }
    dict get $groups $group
}

proc interleave {first second} {
    set list {}
    foreach a $first b $second {
        foreach one [list $a $b] {
            if {$one ne ""} {
                lappend list $one
            }
        }
    }
    return $list
}

proc row_width {items widths} {
    set total 0.0
    foreach item $items {
        set total [expr {$total + [dict get $widths [lindex $item 1]]}]
    }
    return $total
}

# Rows filled left to right up to the width
proc fill {items width widths} {
    set rows {}
    set row {}
    set used 0.0
    foreach item $items {
        set size [dict get $widths [lindex $item 1]]
        if {$row ne {} && $used + $size > $width + 0.001} {
            lappend rows $row
            set row {}
            set used 0.0
        }
        lappend row $item
        set used [expr {$used + $size}]
    }
    if {$row ne {}} {
        lappend rows $row
    }
    return $rows
}

# Leaf order of each side of the block
proc order {groups sizes} {
    # Each core row holds one M1 unit between two halves of its M2 units,
    # so M1 and M2 share a centroid
    set ratio [dict get $sizes bias_ratio]
    set half [expr {$ratio / 2}]
    set m1 [take $groups m1]
    set m2 [take $groups m2]
    set core {}
    for {set row 0} {$row < [dict get $sizes bias_pair]} {incr row} {
        set units [lrange $m2 [expr {$row * $ratio}] [expr {($row + 1) * $ratio - 1}]]
        lappend core [concat [lrange $units 0 $half-1] [list [lindex $m1 $row]] [lrange $units $half end]]
    }

    # amplifier mirror in the middle, above M1
    set mac [take $groups mac]
    set m1c [take $groups m1c]
    set outer [expr {[llength $mac] / 2}]
    set inner [expr {[llength $m1c] / 2}]
    set nmos [concat [take $groups offm] [lrange $mac 0 $outer-1] [lrange $m1c 0 $inner-1] \
        [take $groups ma] [lrange $m1c $inner end] [lrange $mac $outer end] \
        [take $groups su_sense] [take $groups enj] [take $groups offn] \
        [take $groups su_off] [take $groups su_kick]]

    set pmos [concat [interleave [take $groups m3] [take $groups m4]] \
        [interleave [take $groups mt] [take $groups md]] \
        [interleave [take $groups mtc] [take $groups mdc]] \
        [take $groups su_pull] [take $groups eni] [take $groups offp]]

    # one empty slot keeps the two chains apart
    set slots [concat [take $groups rs] [list {}] [take $groups rc]]

    dict create core $core nmos $nmos pmos $pmos slots $slots
}

# Rows bottom to top for one width, each {family items}; a resistor row
# holds a slot for every segment, empty slots as {}
proc arrange {order width widths} {
    set rows {}
    foreach items [concat [dict get $order core] [fill [dict get $order nmos] $width $widths]] {
        lappend rows [list mos $items]
    }
    set slots [dict get $order slots]
    set per_row [expr {int(($width + 0.001) / [dict get $widths bias_r])}]
    for {set start 0} {$start < [llength $slots]} {incr start $per_row} {
        lappend rows [list res [lrange $slots $start [expr {$start + $per_row - 1}]]]
    }
    foreach items [fill [dict get $order pmos] $width $widths] {
        lappend rows [list mos $items]
    }
    return $rows
}

proc height {rows} {
    set total $::well_gap
    foreach row $rows {
        set total [expr {$total + [dict get $::families [lindex $row 0] height]}]
    }
    return $total
}

# Narrowest width, in steps of a PMOS unit, that gives the smallest area
proc choose {order widths} {
    set least [row_width [lindex [dict get $order core] 0] $widths]
    set step [dict get $widths bias_p]
    set best {}
    for {set units 1} {$units * $step < 4 * $least} {incr units} {
        set width [expr {max($least, $units * $step)}]
        set area [expr {($::rows_left + $width) * [height [arrange $order $width $widths]]}]
        if {$best eq {} || $area < [lindex $best 1] - 0.001} {
            set best [list $width $area]
        }
    }
    lindex $best 0
}

proc check_placed {groups rows} {
    set listed {}
    foreach row $rows {
        foreach item [lindex $row 1] {
            if {$item ne {}} {
                dict incr listed [lindex $item 0]
            }
        }
    }
    dict for {group members} $groups {
        foreach member $members {
            set name [lindex $member 0]
            if {![dict exists $listed $name]} {
                error "x$name of the bias netlist has no place in the layout"
            }
            if {[dict get $listed $name] != 1} {
                error "x$name is placed [dict get $listed $name] times"
            }
        }
    }
}

proc bias {sizes build root} {
    global families leaves rail
    set groups [instances [::capstan::bias::block $sizes]]
    set ports [::capstan::bias::ports]

    # leaves
    foreach {leaf info} $leaves {
        lassign [leaf_size $leaf] width height
        set family [dict get $families [dict get $info family]]
        if {abs($height - [dict get $family height]) > 0.001} {
            error "$leaf is $height um high, not [dict get $family height]"
        }
        dict set widths $leaf $width
        dict set pins $leaf [pin_places $leaf [dict get $info ports] $root]
    }

    # Magic writes rppd without EXTBlock (111/0), so bias_r carries it as a
    # mask hint. Magic 8.3 warns on every read that the hint's values are not
    # divisible by four, and writes the rectangle all the same.
    load bias_r
    if {[catch {property MASKHINTS_EXTBLOCK} hint] || [llength $hint] < 4} {
        error "bias_r has no MASKHINTS_EXTBLOCK, so its GDS would lack EXTBlock"
    }

    # Bulks, which every leaf ties to its rail. Uses count 1 for a resistor
    # end and 10 for a transistor pin, so 2 marks a node inside a chain.
    set uses {}
    dict for {group members} $groups {
        foreach member $members {
            lassign $member name leaf nets
            if {![dict exists $leaves $leaf]} {
                error "x$name uses $leaf, which has no layout"
            }
            set bulk [expr {[dict get $leaves $leaf well] eq "p" ? "VIN" : "VSS"}]
            if {[lindex $nets end] ne $bulk} {
                error "x$name has its bulk on [lindex $nets end], but $leaf ties it to $bulk"
            }
            set weight [expr {$leaf eq "bias_r" ? 1 : 10}]
            foreach net [lrange $nets 0 end-1] {
                dict incr uses $net $weight
            }
        }
    }

    set order [order $groups $sizes]
    set width [choose $order $widths]
    set rows [arrange $order $width $widths]
    check_placed $groups $rows

    # Leaves in rows, bottom to top. A resistor row runs right to left after
    # one that ran left to right; neighbours in a chain share the strip on
    # their common edge, and a bridge joins the strips where a chain turns.
    load bias -silent
    set placed {}
    set bridges {}
    set per_row [expr {int(($width + 0.001) / [dict get $widths bias_r])}]
    set turn 0
    set y 0.0
    set previous mos
    foreach row $rows {
        lassign $row family items
        set well [dict get $leaves [lindex [lsearch -inline -not -exact $items {}] 1] well]
        if {$previous eq "res" && $well eq "p"} {
            set y [expr {$y + $::well_gap}]
        }
        set previous $family
        set pinned {}
        if {$family eq "mos"} {
            set x $::rows_left
            foreach item $items {
                lassign $item name leaf nets
                place $leaf x$name $x $y
                foreach port {D G S} net [lrange $nets 0 2] {
                    lappend pinned [list $net [expr {$x + [dict get $pins $leaf $port]}]]
                }
                set x [expr {$x + [dict get $widths $leaf]}]
            }
        } else {
            set forward [expr {$turn % 2 == 0}]
            set slot [dict get $widths bias_r]
            set j 0
            foreach item $items {
                set x [expr {$::rows_left + ($forward ? $j : $per_row - 1 - $j) * $slot}]
                incr j
                if {$item eq {}} {
                    continue
                }
                lassign $item name leaf nets
                place $leaf x$name $x $y
                set ends [list $x [expr {$x + $slot}]]
                if {!$forward} {
                    set ends [lreverse $ends]
                }

                # a net of two segments and nothing else joins by abutment
                foreach net [lrange $nets 0 1] end $ends {
                    if {[dict get $uses $net] != 2} {
                        lappend pinned [list $net $end]
                    }
                }
            }
            set next [lindex $rows [llength $placed]+1]
            if {[lindex $next 0] eq "res" && [llength $items] == $per_row
                    && [lindex $items end] ne {} && [lindex $next 1 0] ne {}} {
                lassign [dict get $families res strips] bottom top
                set x [expr {$::rows_left + ($forward ? $per_row * $slot : 0.0)}]
                lappend bridges [list $x [expr {$y + $top}] [expr {$y + [dict get $families res height] + $bottom}]]
            }
            incr turn
        }
        lappend placed [dict create family $family y $y supply [expr {$well eq "p" ? "VIN" : "VSS"}] pins $pinned]
        set y [expr {$y + [dict get $families $family height]}]
    }
    set top $y
    set right [expr {$::rows_left + $width}]

    foreach bridge $bridges {
        lassign $bridge x y0 y1
        rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    }

    # Metal4 spines over the rows for every port and every net that
    # more than one row uses
    set rows_of {}
    foreach row $placed {
        foreach pin [dict get $row pins] {
            dict set rows_of [lindex $pin 0] [dict get $row y] 1
        }
    }
    set spines $::supplies
    set x [expr {$::rows_left + 0.6}]
    foreach net [lsort [dict keys $rows_of]] {
        if {![dict exists $spines $net] && ($net in $ports || [dict size [dict get $rows_of $net]] > 1)} {
            dict set spines $net $x
            set x [expr {$x + $::spine_pitch}]
        }
    }
    if {$x > $right} {
        error "[dict size $spines] spines do not fit over rows $width um wide"
    }

    # Metal3 tracks, one for each net of a row
    set reach {}
    foreach row $placed {
        set y [dict get $row y]
        set family [dict get $families [dict get $row family]]
        set nets {}
        foreach pin [dict get $row pins] {
            dict lappend nets {*}$pin
        }
        if {[dict size $nets] > [dict get $family tracks]} {
            error "the row at $y um needs [dict size $nets] tracks, but its leaves have [dict get $family tracks]"
        }
        set track 0
        foreach net [lsort [dict keys $nets]] {
            set places [dict get $nets $net]
            if {[dict exists $spines $net]} {
                lappend places [dict get $spines $net]
            }
            set y0 [expr {$y + $::track_start + $track * $::track_pitch}]
            set y1 [expr {$y0 + $::track_width}]
            set middle [expr {($y0 + $y1) / 2}]
            rect metal3 [expr {[tcl::mathfunc::min {*}$places] - 0.15}] $y0 [expr {[tcl::mathfunc::max {*}$places] + 0.15}] $y1
            foreach x [dict get $nets $net] {
                cut via2 $x $middle
            }
            if {[dict exists $spines $net]} {
                cut via3 [dict get $spines $net] $middle
                dict lappend reach $net $y0 $y1
            }
            incr track
        }

        # rail to its supply spine
        lassign $rail r0 r1
        set supply [dict get $row supply]
        set x [dict get $spines $supply]
        set middle [expr {$y + ($r0 + $r1) / 2}]
        rect metal1 [expr {$x - 0.4}] [expr {$y + $r0}] $::rows_left [expr {$y + $r1}]
        foreach layer {metal2 metal3} {
            rect $layer [expr {$x - 0.4}] [expr {$y + $r0}] [expr {$x + 0.4}] [expr {$y + $r1}]
        }
        foreach layer {via1 via2 via3} {
            cut $layer $x $middle
        }
    }

    # spines, the whole height for ports
    dict for {net x} $spines {
        set half [expr {[dict exists $::supplies $net] ? $::supply_width / 2 : 0.15}]
        if {$net in $ports} {
            set y0 0.0
            set y1 $top
        } else {
            set y0 [tcl::mathfunc::min {*}[dict get $reach $net]]
            set y1 [tcl::mathfunc::max {*}[dict get $reach $net]]
        }
        rect metal4 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    }
    set middle [expr {$top / 2}]
    foreach net $ports {
        if {![dict exists $spines $net]} {
            error "port $net reaches no leaf"
        }
        set x [dict get $spines $net]
        pin $net [expr {[lsearch $ports $net] + 1}] metal4 [expr {$x - 0.1}] [expr {$middle - 0.2}] [expr {$x + 0.1}] [expr {$middle + 0.2}]
    }

    puts [format "tile: bias is %.2f um by %.2f um in %d rows" $right $top [llength $placed]]
    write_cell bias $build
}

set root [file dirname [file dirname [file normalize [info script]]]]
tile_main {
    source [file join $::root capstan bias.tcl]
    set sizes [source [file join $build sizes.tcl]]
    ::capstan::bias::check_sizes $sizes
    bias $sizes $build $::root
}
