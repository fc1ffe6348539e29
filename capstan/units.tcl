# Read-back check that the tiled power units are alike

namespace eval ::capstan::units {
    # Size of the base unit in um, and the metal pair each via stands for
    variable techs {
        ihp-sg13g2 {
            micron 0.01
            vias {
                via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
                via4 {metal4 metal5} via5 {metal5 metal6} via6 {metal6 metal7}
            }
        }
    }
    variable label_lines {rlabel flabel label port}
}

proc ::capstan::units::fail {message} {
    return -code error -errorcode CAPSTAN "units: $message"
}

# Decimal integers only, so that a leading zero is never read as octal
proc ::capstan::units::integers {words where} {
    set values {}
    foreach word $words {
        if {![regexp {^-?[0-9]+$} $word]} {
            fail "$where: \"$word\" is not an integer"
        }
        scan $word %d value
        lappend values $value
    }
    return $values
}

# Magic layout text: header, paint, uses and properties
proc ::capstan::units::read_mag {path} {
    variable label_lines
    if {[catch {::capstan::ngspice::read_text $path} text]} {
        fail "cannot read $path ([lindex [split $text \n] 0])"
    }

    set layout [dict create tech "" scale {1 1} uses {} properties {}]
    set layers {}
    set paint {}
    set section header
    set use {}
    set number 0
    set ended 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        if {$number == 1} {
            if {[string trim $line] ne "magic"} {
                fail "$path is not a Magic layout, its first line is \"$line\""
            }
            continue
        }
        if {[llength $words] == 0} {
            continue
        }
        set keyword [lindex $words 0]
        set count [llength $words]

        # use block
        if {$section eq "use"} {
            set step [dict get $use step]
            if {$keyword eq "array" && $step eq "use" && $count == 7} {
                dict set use array [integers [lrange $words 1 end] $where]
                dict set use step array
                continue
            }
            if {$keyword eq "timestamp" && $step in {use array} && $count == 2} {
                integers [lrange $words 1 end] $where
                dict set use step timestamp
                continue
            }
            if {$keyword eq "transform" && $step in {use array timestamp} && $count == 7} {
                set transform [integers [lrange $words 1 end] $where]
                lassign $transform a b c d e f
                if {!(($a == 0 && $e == 0 && abs($b) == 1 && abs($d) == 1)
                        || ($b == 0 && $d == 0 && abs($a) == 1 && abs($e) == 1))} {
                    fail "$where: transform \"[join $transform]\" is not a Manhattan orientation"
                }
                dict set use transform $transform
                dict set use step transform
                continue
            }
            if {$keyword eq "box" && $step eq "transform" && $count == 5} {
                integers [lrange $words 1 end] $where
                dict lappend layout uses [dict remove $use step]
                set section uses
                continue
            }
            fail "$where: cannot parse \"$line\" in the use of [dict get $use name]"
        }

        # section headers
        if {[regexp {^<<\s*(\S+)\s*>>$} [string trim $line] -> name]} {
            if {$name eq "end"} {
                set ended 1
                break
            }
            if {$name in {labels properties checkpaint elements}} {
                set section $name
            } else {
                set section paint
                set layer $name
                if {$layer ni $layers} {
                    lappend layers $layer
                    dict set paint $layer {}
                }
            }
            continue
        }

        if {$keyword eq "use" && $section in {header paint checkpaint uses} && $count in {3 4}} {
            set name [lindex $words 2]

            # Magic marks a locked instance with a star before its name
            if {[string index $name 0] eq "*"} {
                set name [string range $name 1 end]
            }
            set use [dict create cell [lindex $words 1] name $name line $number step use]
            set section use
            continue
        }

        switch -- $section {
            header {
                if {$keyword eq "tech" && $count == 2} {
                    dict set layout tech [lindex $words 1]
                    continue
                }
                if {$keyword eq "magscale" && $count == 3} {
                    set scale [integers [lrange $words 1 end] $where]
                    if {[lindex $scale 0] <= 0 || [lindex $scale 1] <= 0} {
                        fail "$where: magscale \"[join $scale]\" is not positive"
                    }
                    dict set layout scale $scale
                    continue
                }
                if {$keyword eq "timestamp" && $count == 2} {
                    integers [lrange $words 1 end] $where
                    continue
                }
            }
            paint - checkpaint {
                if {$keyword eq "rect" && $count == 5} {
                    lassign [integers [lrange $words 1 end] $where] x0 y0 x1 y1
                    if {$x1 < $x0 || $y1 < $y0} {
                        fail "$where: rect \"$x0 $y0 $x1 $y1\" is inside out"
                    }
                    if {$section eq "paint"} {
                        dict lappend paint $layer [list $x0 $y0 $x1 $y1]
                    }
                    continue
                }
            }
            labels {
                if {$keyword in $label_lines} {
                    continue
                }
            }
            properties {
                if {$keyword eq "string" && $count >= 2} {
                    dict set layout properties [lindex $words 1] [lrange $words 2 end]
                    continue
                }
            }
            elements {
                continue
            }
        }
        fail "$where: cannot parse \"$line\""
    }

    if {$section eq "use"} {
        fail "$path: the use of [dict get $use name] stops before its box line"
    }
    if {!$ended} {
        fail "$path has no << end >> line"
    }
    if {[dict get $layout tech] eq ""} {
        fail "$path has no tech line"
    }
    dict set layout layers $layers
    dict set layout paint $paint
    return $layout
}

# Interval sets are flat sorted lists {x0 x1 x0 x1 ...}, abutting pieces merged
proc ::capstan::units::union {intervals} {
    set pairs {}
    foreach {x0 x1} $intervals {
        if {$x1 > $x0} {
            lappend pairs [list $x0 $x1]
        }
    }
    set merged {}
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair x0 x1
        if {[llength $merged] > 0 && $x0 <= [lindex $merged end]} {
            if {$x1 > [lindex $merged end]} {
                lset merged end $x1
            }
        } else {
            lappend merged $x0 $x1
        }
    }
    return $merged
}

proc ::capstan::units::intersect {first second} {
    set result {}
    foreach {a0 a1} $first {
        foreach {b0 b1} $second {
            set x0 [expr {max($a0, $b0)}]
            set x1 [expr {min($a1, $b1)}]
            if {$x1 > $x0} {
                lappend result $x0 $x1
            }
        }
    }
    union $result
}

proc ::capstan::units::subtract {first second} {
    set result {}
    foreach {a0 a1} $first {
        set pieces [list $a0 $a1]
        foreach {b0 b1} $second {
            set next {}
            foreach {x0 x1} $pieces {
                if {$b1 <= $x0 || $b0 >= $x1} {
                    lappend next $x0 $x1
                    continue
                }
                if {$b0 > $x0} {
                    lappend next $x0 $b0
                }
                if {$b1 < $x1} {
                    lappend next $b1 $x1
                }
            }
            set pieces $next
        }
        lappend result {*}$pieces
    }
    union $result
}

# Slabs of rects between bottom and top: {y0 y1 intervals} for each pair of edges
proc ::capstan::units::slabs {rects bottom top} {
    set edges [list $bottom $top]
    set kept {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set y0 [expr {max($y0, $bottom)}]
        set y1 [expr {min($y1, $top)}]
        if {$y1 > $y0 && $x1 > $x0} {
            lappend kept [list $x0 $y0 $x1 $y1]
            lappend edges $y0 $y1
        }
    }
    set edges [lsort -real -unique $edges]
    set result {}
    foreach y0 [lrange $edges 0 end-1] y1 [lrange $edges 1 end] {
        set intervals {}
        foreach rect $kept {
            lassign $rect x0 low x1 high
            if {$low <= $y0 && $high >= $y1} {
                lappend intervals $x0 $x1
            }
        }
        lappend result [list $y0 $y1 [union $intervals]]
    }
    return $result
}

# x intervals covered at every y from bottom to top
proc ::capstan::units::bus {rects bottom top} {
    set covered {}
    set first 1
    foreach slab [slabs $rects $bottom $top] {
        set intervals [lindex $slab 2]
        if {$first} {
            set covered $intervals
            set first 0
        } else {
            set covered [intersect $covered $intervals]
        }
    }
    return $covered
}

# Paint of one row without the buses, y from the row bottom. Magic stores
# merged paint as maximal horizontal strips, which split differently near
# the ends of a bus, so rows are compared as these profiles, never as rects.
proc ::capstan::units::profile {rects bottom top buses} {
    set result {}
    foreach slab [slabs $rects $bottom $top] {
        lassign $slab y0 y1 intervals
        set intervals [subtract $intervals $buses]
        if {[llength $intervals] == 0} {
            continue
        }
        set y0 [expr {$y0 - $bottom}]
        set y1 [expr {$y1 - $bottom}]
        set last [lindex $result end]
        if {[llength $last] > 0 && [lindex $last 1] == $y0 && [lindex $last 2] eq $intervals} {
            lset result end 1 $y1
        } else {
            lappend result [list $y0 $y1 $intervals]
        }
    }
    return $result
}

proc ::capstan::units::intervals_at {profile y0 y1} {
    foreach slab $profile {
        if {[lindex $slab 0] <= $y0 && [lindex $slab 1] >= $y1} {
            return [lindex $slab 2]
        }
    }
    return {}
}

# Lowest y range where two row profiles disagree, or an empty list
proc ::capstan::units::first_difference {first second} {
    set edges {}
    foreach slab [concat $first $second] {
        lappend edges [lindex $slab 0] [lindex $slab 1]
    }
    set edges [lsort -real -unique $edges]
    set range {}
    foreach y0 [lrange $edges 0 end-1] y1 [lrange $edges 1 end] {
        set differs [expr {[intervals_at $first $y0 $y1] ne [intervals_at $second $y0 $y1]}]
        if {$differs && [llength $range] == 0} {
            set range [list $y0 $y1]
        } elseif {$differs && [lindex $range 1] == $y0} {
            lset range 1 $y1
        } elseif {[llength $range] > 0} {
            break
        }
    }
    return $range
}

proc ::capstan::units::microns {value scale micron} {
    lassign $scale numerator denominator
    set text [format %.3f [expr {$value * $numerator * $micron / $denominator}]]
    if {[string index $text end] eq "0"} {
        set text [string range $text 0 end-1]
    }
    return $text
}

# How unit differs from reference, in words, or an empty string
proc ::capstan::units::difference {context unit reference} {
    dict with context {}
    for {set slice 0} {$slice < $slices} {incr slice} {
        lassign [dict get $placement $unit $slice] mine
        lassign [dict get $placement $reference $slice] theirs
        lassign $mine a b c d e f
        set own [list $a $b $d $e]
        lassign $theirs a b c d e f
        set other [list $a $b $d $e]
        if {$own ne $other} {
            return "in the orientation of slice $slice ([join $own] against [join $other])"
        }
    }
    for {set slice 1} {$slice < $slices} {incr slice} {
        set offsets {}
        foreach which [list $unit $reference] {
            set origin [lindex [dict get $placement $which 0] 0]
            set transform [lindex [dict get $placement $which $slice] 0]
            lappend offsets [list [expr {[lindex $transform 2] - [lindex $origin 2]}] \
                [expr {[lindex $transform 5] - [lindex $origin 5]}]]
        }
        lassign $offsets own other
        if {$own ne $other} {
            set words {}
            foreach offset [list $own $other] {
                lappend words "[microns [lindex $offset 0] $scale $micron] [microns [lindex $offset 1] $scale $micron] um"
            }
            return "in the place of slice $slice ([lindex $words 0] from its slice 0 against [lindex $words 1])"
        }
    }
    foreach layer $layers {
        set range [first_difference [dict get $profiles $unit $layer] [dict get $profiles $reference $layer]]
        if {[llength $range] > 0} {
            lassign $range y0 y1
            return "in $layer at y [microns $y0 $scale $micron] to [microns $y1 $scale $micron] um of its row"
        }
    }
    return ""
}

proc ::capstan::units::compare {stage_path leaf_path {leaf_name punit_slice}} {
    variable techs
    set stage [read_mag $stage_path]
    set leaf [read_mag $leaf_path]

    # tech and scale
    set tech [dict get $stage tech]
    if {![dict exists $techs $tech]} {
        fail "$stage_path: tech $tech is not known"
    }
    if {[dict get $leaf tech] ne $tech} {
        fail "$leaf_path: tech [dict get $leaf tech] differs from $tech of $stage_path"
    }
    set micron [dict get $techs $tech micron]
    set vias [dict get $techs $tech vias]
    set scale [dict get $stage scale]

    # leaf outline in the stage's own units
    if {![dict exists $leaf properties FIXED_BBOX]} {
        fail "$leaf_path has no FIXED_BBOX property"
    }
    set box [dict get $leaf properties FIXED_BBOX]
    if {[llength $box] != 4} {
        fail "$leaf_path: FIXED_BBOX \"[join $box]\" does not hold four numbers"
    }
    lassign [dict get $leaf scale] leaf_numerator leaf_denominator
    lassign $scale stage_numerator stage_denominator
    set numerator [expr {$leaf_numerator * $stage_denominator}]
    set denominator [expr {$leaf_denominator * $stage_numerator}]
    set outline {}
    foreach value [integers $box "$leaf_path: FIXED_BBOX"] {
        if {($value * $numerator) % $denominator != 0} {
            fail "$leaf_path: FIXED_BBOX \"[join $box]\" is off the grid of $stage_path"
        }
        lappend outline [expr {$value * $numerator / $denominator}]
    }

    # instances
    set placement {}
    foreach use [dict get $stage uses] {
        set name [dict get $use name]
        if {![regexp {^xu(0|[1-9][0-9]*)_(0|[1-9][0-9]*)$} $name -> unit slice]} {
            fail "$stage_path line [dict get $use line]: instance \"$name\" is not named xu<unit>_<slice>"
        }
        if {[dict exists $use array]} {
            fail "$stage_path line [dict get $use line]: instance $name is an array"
        }
        if {[dict exists $placement $unit $slice]} {
            fail "$stage_path line [dict get $use line]: instance $name is placed twice"
        }
        dict set placement $unit $slice [list [dict get $use transform] [dict get $use cell]]
    }
    if {[dict size $placement] == 0} {
        fail "$stage_path has no unit instances"
    }
    set units [dict size $placement]
    for {set unit 0} {$unit < $units} {incr unit} {
        if {![dict exists $placement $unit]} {
            fail "$stage_path has no unit $unit, but [lindex [lsort -integer [dict keys $placement]] end] is the highest"
        }
        set count [dict size [dict get $placement $unit]]
        for {set slice 0} {$slice < $count} {incr slice} {
            if {![dict exists $placement $unit $slice]} {
                fail "$stage_path: unit $unit has no slice $slice"
            }
        }
        if {$count != [dict size [dict get $placement 0]]} {
            fail "$stage_path: unit $unit holds $count of the [dict size [dict get $placement 0]] slices of unit 0"
        }
    }
    set slices [dict size [dict get $placement 0]]

    # row bands from each unit's slice 0
    lassign $outline left bottom right top
    set bands {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lassign [lindex [dict get $placement $unit 0] 0] a b c d e f
        set y0 [expr {$d * $left + $e * $bottom + $f}]
        set y1 [expr {$d * $right + $e * $top + $f}]
        lappend bands [list [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
    }
    set order [lsort -real -index 0 -indices $bands]
    foreach lower [lrange $order 0 end-1] upper [lrange $order 1 end] {
        if {[lindex $bands $upper 0] < [lindex $bands $lower 1]} {
            fail "$stage_path: the rows of unit $lower and unit $upper overlap"
        }
    }

    # Magic writes a via as its own type, which holds both of its metals.
    # Add the via back to both, or the metal of a bus comes back as a frame
    # around its via array and the frame's ends land in the outer rows only.
    set paint [dict get $stage paint]
    set layers [dict get $stage layers]
    foreach layer [dict get $stage layers] {
        if {![dict exists $vias $layer]} {
            continue
        }
        foreach metal [dict get $vias $layer] {
            if {$metal ni $layers} {
                lappend layers $metal
                dict set paint $metal {}
            }
            dict lappend paint $metal {*}[dict get $paint $layer]
        }
    }

    # A bus covers every y from the middle of the lowest row to the middle
    # of the highest. Every unit shares it, so it is taken out of every row.
    set middles {}
    foreach band $bands {
        lappend middles [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
    }
    set low [tcl::mathfunc::min {*}$middles]
    set high [tcl::mathfunc::max {*}$middles]
    set profiles {}
    foreach layer $layers {
        set rects [dict get $paint $layer]
        set buses {}
        if {$high > $low} {
            set buses [bus $rects $low $high]
        }
        for {set unit 0} {$unit < $units} {incr unit} {
            lassign [lindex $bands $unit] y0 y1
            dict set profiles $unit $layer [profile $rects $y0 $y1 $buses]
        }
    }

    # verdict
    set result [dict create ok 0 units $units slices $slices]
    for {set unit 0} {$unit < $units} {incr unit} {
        for {set slice 0} {$slice < $slices} {incr slice} {
            set cell [lindex [dict get $placement $unit $slice] 1]
            if {$cell ne $leaf_name} {
                dict set result detail "unit $unit slice $slice uses cell $cell, not $leaf_name"
                return $result
            }
        }
    }
    set context [dict create placement $placement slices $slices layers $layers \
        profiles $profiles scale $scale micron $micron]
    set differences {}
    for {set unit 1} {$unit < $units} {incr unit} {
        lappend differences [difference $context $unit 0]
    }
    set first [lsearch -not -exact $differences ""]
    if {$first < 0} {
        set noun [expr {$units == 1 ? "unit" : "units"}]
        dict set result ok 1
        dict set result detail "$units $noun of $slices $leaf_name slices alike"
        return $result
    }

    # When unit 0 is the odd one, name it rather than every other unit
    set odd 0
    if {$units > 2 && "" ni $differences} {
        set odd 1
        for {set unit 2} {$unit < $units} {incr unit} {
            if {[difference $context $unit 1] ne ""} {
                set odd 0
                break
            }
        }
    }
    if {$odd} {
        dict set result detail "unit 0 differs from unit 1 [difference $context 0 1]"
    } else {
        dict set result detail "unit [expr {$first + 1}] differs from unit 0 [lindex $differences $first]"
    }
    return $result
}
