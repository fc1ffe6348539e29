# Invariants of the sized and tiled LDO

namespace eval ::capstan::check {
    variable invariants {monotonic_trips assist_peak identical_units dref_below_varef db_window}

    # The assist peak must lie within this fraction of I_D
    variable peak_tolerance 0.10
}

proc ::capstan::check::fail {message} {
    return -code error -errorcode CAPSTAN "check: $message"
}

# Trip-point table as written by the comparators step: place -> state -> {CMP0 .. CMP3} in mV
proc ::capstan::check::read_trips {path} {
    if {[catch {::capstan::ngspice::read_text $path} text]} {
        fail "no trip-point table $path"
    }
    set table {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {corner state CMP0 CMP1 CMP2 CMP3 supply_uA VG0 VG1 VG2 VG3}} {
            if {$inside || [dict size $table] > 0} {
                fail "$path:$number: a second trip-point header"
            }
            set inside 1
            continue
        }
        if {!$inside} {
            fail "$path:$number: a line before the trip-point header"
        }
        if {[lindex $words 0] eq "corner"} {
            break
        }
        if {[llength $words] != 11} {
            fail "$path:$number: not a row of place, state, four trip points, a current and four effective trip points"
        }
        lassign $words place state
        if {$state ni {0 1 2 3 4}} {
            fail "$path:$number: code state \"$state\" is not 0 to 4"
        }
        foreach value [lrange $words 2 end] {
            if {![::capstan::corners::is_number $value]} {
                fail "$path:$number: \"$value\" is not a number"
            }
        }
        if {[dict exists $table $place $state]} {
            fail "$path:$number: $place state $state given twice"
        }
        dict set table $place $state [lrange $words 2 5]
    }
    if {!$inside} {
        fail "$path: no trip-point header"
    }
    if {[dict size $table] == 0} {
        fail "$path: no trip-point rows"
    }
    dict for {place states} $table {
        if {[lsort [dict keys $states]] ne {0 1 2 3 4}} {
            fail "$path: $place does not give all five code states"
        }
    }
    return $table
}

# Smallest step between adjacent trip points; every step must be above zero
proc ::capstan::check::monotonic {table} {
    set steps {}
    dict for {place states} $table {
        dict for {state trips} $states {
            for {set index 0} {$index < 3} {incr index} {
                set upper [lindex $trips $index]
                set lower [lindex $trips $index+1]
                dict set steps "$place, code state $state, CMP$index to CMP[expr {$index + 1}]" \
                    [expr {$upper - $lower}]
            }
        }
    }
    lassign [::capstan::corners::worst $steps min] least where
    dict create status [expr {$least > 0 ? "pass" : "fail"}] \
        worst [format "%.2f mV" $least] where $where
}

# Peak assist current over I_D per corner; the one farthest from 1 is the worst
proc ::capstan::check::assist_peak {ratios} {
    variable peak_tolerance
    if {[dict size $ratios] == 0} {
        return [dict create status not_built worst - \
            where "the assist amplifier and its device are not sized yet, so no peak is known"]
    }
    set distances {}
    dict for {corner ratio} $ratios {
        if {![::capstan::corners::is_number $ratio]} {
            fail "assist peak at $corner: \"$ratio\" is not a number"
        }
        dict set distances $corner [expr {abs($ratio - 1.0)}]
    }
    lassign [::capstan::corners::worst $distances max] distance corner
    set ratio [dict get $ratios $corner]
    dict create status [expr {$distance <= $peak_tolerance + 1e-12 ? "pass" : "fail"}] \
        worst [format "%.3f I_D" $ratio] where $corner
}

# Both DB thresholds below VAREF; the smaller margin is the worst
proc ::capstan::check::dref {varef low high} {
    foreach value [list $varef $low $high] {
        if {![::capstan::corners::is_number $value]} {
            fail "reference \"$value\" is not a number"
        }
    }
    set margins [dict create VDREF_L [expr {$varef - $low}] VDREF_H [expr {$varef - $high}]]
    lassign [::capstan::corners::worst $margins min] margin which
    dict create status [expr {$margin > 0 ? "pass" : "fail"}] \
        worst [format "%.2f mV" [expr {$margin * 1e3}]] where "$which below VAREF"
}

proc ::capstan::check::units {stage leaf} {
    set result [::capstan::units::compare $stage $leaf punit_slice]
    dict create status [expr {[dict get $result ok] ? "pass" : "fail"}] \
        worst "[dict get $result units] units" where [dict get $result detail]
}

# Least margin of the effective DB window. Until the assist amplifier
# exists the regulated VOUT is VAREF, so a window that holds is only partial.
proc ::capstan::check::db_window {spec table regulated} {
    set least [::capstan::window::judge $spec $table $regulated]
    set value [dict get $least value]
    dict create status [expr {$value >= 0 ? "partial" : "fail"}] \
        worst [format "%.2f mV" [expr {$value * 1e3}]] \
        where "[dict get $least where], regulated VOUT taken as VAREF, the assist amplifier's offset is not in"
}

# Items of signoff/pending under capstan:invariants:, as patterns
proc ::capstan::check::listed {pending} {
    set items {}
    foreach row [::capstan::audit::read_pending $pending] {
        if {[regexp {^capstan:invariants:(\S+)$} [lindex $row 0] -> item]} {
            lappend items $item
        }
    }
    return $items
}

proc ::capstan::check::is_listed {name items} {
    foreach item $items {
        if {[string match $item $name]} {
            return 1
        }
    }
    return 0
}

proc ::capstan::check::report {source results counts} {
    set text "# Written by capstan check from $source\n"
    append text [format "# %-17s %-10s %-8s %-8s %-12s %s\n" invariant status corners samples worst where]
    dict for {name result} $results {
        lassign [dict get $counts $name] corners samples
        if {[dict get $result status] eq "not_built"} {
            lassign {- -} corners samples
        }
        append text [format "%-19s %-10s %-8s %-8s %-12s %s\n" $name [dict get $result status] \
            $corners $samples [dict get $result worst] [dict get $result where]]
    }
    return $text
}
