# Droop estimate against the simulated droop

namespace eval ::capstan::droop {
    # The simulated droop must lie between these fractions of dI x T_R / C_O
    variable bounds {0.4 1.0}

    variable figures {droop_mv response_ns step_ma}
    variable typical_section cap_typ
}

proc ::capstan::droop::fail {message} {
    return -code error -errorcode CAPSTAN "droop: $message"
}

proc ::capstan::droop::is_number {text} {
    regexp {^[+-]?((0|[1-9]\d*)(\.\d*)?|\.\d+)([eE][+-]?\d+)?$} $text
}

# Volts from amperes, seconds and farads
proc ::capstan::droop::estimate {di tr co} {
    foreach {name value} [list dI $di T_R $tr C_O $co] {
        if {![is_number $value]} {
            fail "$name \"$value\" is not a number"
        }
        if {$value <= 0} {
            fail "$name $value must be above 0"
        }
    }
    expr {double($di) * $tr / $co}
}

# Ratio of simulated droop to estimate, its verdict, and the distance to
# the nearer bound (negative outside)
proc ::capstan::droop::judge {simulated estimate} {
    variable bounds
    lassign $bounds low high
    foreach {name value} [list simulated $simulated estimate $estimate] {
        if {![is_number $value]} {
            fail "$name droop \"$value\" is not a number"
        }
    }
    if {$estimate <= 0} {
        fail "estimate $estimate must be above 0"
    }
    set ratio [expr {double($simulated) / $estimate}]
    set margin [expr {min($ratio - $low, $high - $ratio)}]
    set verdict [expr {$margin >= -1e-12 ? "pass" : "fail"}]
    dict create ratio $ratio verdict $verdict margin $margin
}

# Corner with the least margin, the first one on a tie
proc ::capstan::droop::worst {margins} {
    ::capstan::corners::worst $margins min
}

# droop_mv, response_ns and step_ma from one run log of the droop bench
proc ::capstan::droop::read_run {path} {
    variable figures
    if {[catch {::capstan::ngspice::read_text $path} text]} {
        fail "no run log $path"
    }

    set values {}
    foreach {number name value numeric} [::capstan::ngspice::assignments $text] {
        if {$name ni $figures} {
            continue
        }
        if {!$numeric} {
            fail "$path:$number: $name \"[string trim $value]\" is not a number"
        }
        if {[dict exists $values $name]} {
            fail "$path:$number: $name printed twice"
        }
        dict set values $name $value
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            fail "$path: no $name"
        }
    }
    foreach name {response_ns step_ma} {
        if {[dict get $values $name] <= 0} {
            fail "$path: $name [dict get $values $name] must be above 0"
        }
    }
    return $values
}

# C_O of a corner over its nominal value. The kit scales only the area
# term of cap_cmim (cap_carea) with the cap section, so the factor is that
# section's cap_carea over the one of cap_typ.
proc ::capstan::droop::cap_factor {spec corner} {
    variable typical_section
    if {![dict exists $spec corners $corner cap]} {
        fail "$corner is not a corner of the spec"
    }
    set device [dict get $spec c_device]
    if {$device ne "cap_cmim"} {
        fail "C_O is $device, the kit factor is read for cap_cmim only"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the cap corners cannot be read"
    }
    set path [file join $::env(PDK_ROOT) [dict get $spec kit] libs.tech ngspice models cornerCAP.lib]
    set areas [cap_areas $path]
    set section [string tolower [dict get $spec corners $corner cap]]
    foreach name [list $section $typical_section] {
        if {![dict exists $areas $name]} {
            fail "[file tail $path] has no cap_carea in section $name"
        }
    }
    expr {[dict get $areas $section] / [dict get $areas $typical_section]}
}

# cap_carea of every .LIB section of a cap corner library. The kit writes
# the corner values as products (0.9*1.5E-15), so a product of plain
# numbers is accepted and anything else fails.
proc ::capstan::droop::cap_areas {path} {
    if {[catch {::capstan::ngspice::read_text $path} text]} {
        fail "no cap corner library $path"
    }

    set areas {}
    set section ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name]} {
            set section [string tolower $name]
            continue
        }
        if {[regexp -nocase {^\s*\.endl\M} $line]} {
            set section ""
            continue
        }
        if {![regexp -nocase {^\s*\.param\s+cap_carea\s*=\s*(.*?)\s*$} $line -> expression]} {
            continue
        }
        set where "[file tail $path]:$number"
        if {$section eq ""} {
            fail "$where: cap_carea outside a .LIB section"
        }
        if {[dict exists $areas $section]} {
            fail "$where: cap_carea given twice in section $section"
        }
        set value 1.0
        foreach term [split $expression *] {
            set term [string trim $term]
            if {![is_number $term]} {
                fail "$where: cap_carea \"$expression\" is not a product of numbers"
            }
            set value [expr {$value * $term}]
        }
        if {$value <= 0} {
            fail "$where: cap_carea $expression must be above 0"
        }
        dict set areas $section $value
    }
    if {[dict size $areas] == 0} {
        fail "[file tail $path] gives no cap_carea"
    }
    return $areas
}

# Table over the corners whose run log is in FOLDER/CORNER/run.log. Every
# sign-off corner must have one. Returns the text, the failed corners and
# the worst corner.
proc ::capstan::droop::report {spec source folder} {
    variable bounds
    lassign $bounds low high

    set rows {}
    set signoff [::capstan::spec::signoff_corners $spec]
    if {[llength $signoff] == 0} {
        fail "the spec names no sign-off corner"
    }
    foreach corner [::capstan::spec::corners $spec] {
        set log [file join $folder $corner run.log]
        if {![file exists $log]} {
            if {$corner in $signoff} {
                fail "no run log for sign-off corner $corner ($log)"
            }
            continue
        }
        set run [read_run $log]
        set co [expr {[dict get $spec c_out] * [cap_factor $spec $corner]}]
        set di [expr {[dict get $run step_ma] * 1e-3}]
        set tr [expr {[dict get $run response_ns] * 1e-9}]
        set volts [estimate $di $tr $co]
        set result [judge [expr {[dict get $run droop_mv] * 1e-3}] $volts]
        dict set rows $corner [dict merge $run $result [dict create co $co estimate $volts]]
    }

    # table
    set text "# Written by capstan droop from $source and $folder\n"
    append text "# The simulated droop must lie between $low and $high times dI x T_R / C_O\n"
    append text [format "%-12s %7s %7s %7s %12s %13s %6s  %s\n" \
        corner dI_mA T_R_ns C_O_pF estimate_mV simulated_mV ratio verdict]
    set margins {}
    set failed {}
    dict for {corner row} $rows {
        append text [format "%-12s %7.2f %7.3f %7.1f %12.2f %13.2f %6.3f  %s\n" $corner \
            [dict get $row step_ma] [dict get $row response_ns] [expr {[dict get $row co] * 1e12}] \
            [expr {[dict get $row estimate] * 1e3}] [dict get $row droop_mv] \
            [dict get $row ratio] [dict get $row verdict]]
        dict set margins $corner [dict get $row margin]
        if {[dict get $row verdict] ne "pass"} {
            lappend failed $corner
        }
    }

    # worst corner
    lassign [worst $margins] margin corner
    set ratio [dict get $rows $corner ratio]
    set bound [expr {$ratio - $low < $high - $ratio ? "lower" : "upper"}]
    set side [expr {$margin < 0 ? "past" : "inside"}]
    append text [format "worst %s: ratio %.3f, %.3f %s the %s bound\n" \
        $corner $ratio [expr {abs($margin)}] $side $bound]

    dict create text $text failed $failed worst $corner rows $rows
}
