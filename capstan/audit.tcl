# Audit of the capstan rows of signoff/pending

namespace eval ::capstan::audit {
    # ITEM in a met text stands for the item
    variable catalogue {
        sizing {
            items {power comparators tpm db_controller transient_detector drivers output_cap assist bias}
            met "capstan/ITEM.tcl defines its size proc"
        }
        invariants {
            items {monotonic_trips assist_peak identical_units dref_below_varef db_window}
            met "the invariant passes"
        }
        faults {
            items {swap_cmp12_invariant swap_cmp12_ripple halve_co open_vo_strap cut_punit_spacing corner_search_best}
            met "it has a \[\[fault\]\] entry"
        }
        droop_estimate {
            items {ldo}
            met "build/ITEM/droop.txt shows every sign-off corner within its bounds"
        }
        views {
            items {verilog_a symbol datasheet}
            met "a file of it is written"
        }
        crossings {
            items {ldo bias}
            met "doc/crossings.md has its section"
        }
        review {
            items {design_review_table}
            met "doc/design_review.rst holds DR-1 to DR-11"
        }
        study {
            items {droop_vs_co}
            met "doc/studies/ITEM.md exists"
        }
        variant {
            items {vin_0v9 six_units}
            met "tests/cases/ldo_ITEM.tcl exists"
        }
    }

    variable view_files {
        verilog_a views/*/*.va
        symbol views/*/*.sym
        datasheet doc/datasheets/*.md
    }

    variable statuses {pass fail not_built partial}
    variable review_rows 11
}

proc ::capstan::audit::fail {message} {
    return -code error -errorcode CAPSTAN "audit: $message"
}

proc ::capstan::audit::read_text {path {shown ""}} {
    if {$shown eq ""} {
        set shown $path
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        fail "$shown cannot be read ([lindex [split $message \n] 0])"
    }
    return $text
}

proc ::capstan::audit::run {root pending_path invariants_path} {
    variable catalogue
    set inputs [dict create \
        root $root \
        invariants [read_invariants $invariants_path] \
        faults [read_faults $root]]
    set rows [read_pending $pending_path]

    # open items
    set open {}
    dict for {category entry} $catalogue {
        foreach item [dict get $entry items] {
            set reason [open_$category $inputs $item]
            if {$reason ne ""} {
                dict set open $category $item $reason
            }
        }
    }

    # rows against the catalogue
    set problems {}
    set seen {}
    set patterns {}
    foreach row $rows {
        lassign $row key reason
        if {$key in $seen} {
            lappend problems "the row $key is given twice"
            continue
        }
        lappend seen $key
        if {![regexp {^capstan:([a-z0-9_]+):([a-z0-9_*]+)$} $key -> category pattern]} {
            lappend problems "the row $key is malformed, a key reads capstan:CATEGORY:ITEM"
            continue
        }
        if {![dict exists $catalogue $category]} {
            lappend problems "the row $key names an unknown category $category"
            continue
        }
        set items [lsearch -all -inline -glob [dict get $catalogue $category items] $pattern]
        if {[llength $items] == 0} {
            lappend problems "the row $key names no item of $category"
            continue
        }
        dict lappend patterns $category $pattern
        if {$reason eq ""} {
            lappend problems "the row $key gives no reason"
            continue
        }
        set anyOpen 0
        foreach item $items {
            if {[dict exists $open $category $item]} {
                set anyOpen 1
            }
        }
        if {$anyOpen} {
            continue
        }
        if {[string first * $pattern] >= 0} {
            lappend problems "remove the row $key, nothing under it is open"
        } else {
            set met [string map [list ITEM $pattern] [dict get $catalogue $category met]]
            lappend problems "remove the row $key, $met"
        }
    }

    # open items against the rows
    dict for {category items} $open {
        set rowPatterns {}
        if {[dict exists $patterns $category]} {
            set rowPatterns [dict get $patterns $category]
        }
        dict for {item reason} $items {
            set covered 0
            foreach pattern $rowPatterns {
                if {[string match $pattern $item]} {
                    set covered 1
                }
            }
            if {!$covered} {
                lappend problems "capstan:$category:$item is open ($reason) and has no row in signoff/pending"
            }
        }
    }
    return $problems
}

# Rows under ldo: and bias: are judged by signoff, and capstan:tests rows
# by tests/all.tcl, so only the other capstan rows come back.
proc ::capstan::audit::read_pending {path} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex [regexp -inline {^\S+} $line] 0]
        if {[lindex [split $key :] 0] ne "capstan" || [string match capstan:tests:* $key]} {
            continue
        }
        set reason [string trim [string range $line [string length $key] end]]
        lappend rows [list $key $reason]
    }
    return $rows
}

proc ::capstan::audit::read_invariants {path} {
    variable catalogue
    variable statuses
    if {![file readable $path]} {
        fail "$path cannot be read, run make first to write the invariants report"
    }
    set names [dict get $catalogue invariants items]
    set report {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)(?:\s+(\S+)\s*(.*))?$} $line -> name status text]} {
            fail "$path line $number is garbled"
        }
        if {$status eq ""} {
            fail "$path line $number: $name has no status"
        }
        if {$status ni $statuses} {
            fail "$path line $number: status \"$status\" of $name is not pass, fail, not_built or partial"
        }
        if {$name ni $names} {
            fail "$path line $number: $name is not an invariant of the catalogue"
        }
        if {[dict exists $report $name]} {
            fail "$path line $number: $name is given twice"
        }
        dict set report $name [list $status [regsub -all {\s+} $text " "]]
    }
    foreach name $names {
        if {![dict exists $report $name]} {
            fail "$path has no line for $name"
        }
    }
    return $report
}

# Names of the [[fault]] tables in signoff/*.toml. A table without a name
# is known by its patch. Only those tables are read, so the rest of a file
# may use any TOML, but a fault table must hold plain string keys.
proc ::capstan::audit::read_faults {root} {
    set names {}
    foreach file [lsort [glob -nocomplain -types f -tails -directory $root signoff/*.toml]] {
        set inside 0
        set number 0
        set tables {}
        foreach line [split [read_text [file join $root $file] $file] \n] {
            incr number
            set line [string trim $line]
            if {[regexp {^\[\[\s*fault\s*\]\]\s*(#.*)?$} $line]} {
                set inside 1
                lappend tables {}
                continue
            }
            if {[string index $line 0] eq "\["} {
                set inside 0
                continue
            }
            if {!$inside || $line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $line -> key value]} {
                fail "$file line $number: a \[\[fault\]\] line must read key = \"string\""
            }
            set table [lindex $tables end]
            if {[dict exists $table $key]} {
                fail "$file line $number: $key is given twice in one \[\[fault\]\] table"
            }
            dict set table $key $value
            lset tables end $table
        }
        foreach table $tables {
            if {[dict exists $table name]} {
                lappend names [dict get $table name]
            } elseif {[dict exists $table patch]
                    && [regexp {^tests/faults/([^/]+)\.patch$} [dict get $table patch] -> name]} {
                lappend names $name
            }
        }
    }
    return $names
}

# Decisions, each giving the reason an item is open or nothing when it is met
proc ::capstan::audit::open_sizing {inputs item} {
    set path [file join [dict get $inputs root] capstan $item.tcl]
    if {![file exists $path]} {
        return "the sizing step is not built"
    }
    foreach line [split [read_text $path capstan/$item.tcl] \n] {
        if {[regexp "^\\s*proc\\s+::capstan::${item}::size\\s" $line]} {
            return ""
        }
    }
    return "the sizing step is not built"
}

proc ::capstan::audit::open_invariants {inputs item} {
    lassign [dict get $inputs invariants $item] status text
    switch -- $status {
        pass {return ""}
        not_built {return "the invariant check is not built"}
        partial {return "the invariant holds only with a stand-in for a block that is not built"}
    }
    if {$text eq ""} {
        return "the invariant fails"
    }
    return "the invariant fails, $text"
}

proc ::capstan::audit::open_faults {inputs item} {
    if {$item in [dict get $inputs faults]} {
        return ""
    }
    return "no \[\[fault\]\] entry in signoff/*.toml"
}

# Open until the report of make droop shows a verdict for every corner and
# no corner outside the bounds
proc ::capstan::audit::open_droop_estimate {inputs item} {
    set root [dict get $inputs root]
    if {![file exists [file join $root capstan droop.tcl]]} {
        return "capstan/droop.tcl does not exist"
    }
    set shown [file join build $item droop.txt]
    set path [file join $root $shown]
    if {![file exists $path]} {
        return "$shown does not exist, make signoff and make droop have not run"
    }
    set verdicts 0
    foreach line [split [read_text $path $shown] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 8 || [lindex $words 0] eq "corner" || [string index $line 0] eq "#"} {
            continue
        }
        lassign $words corner
        switch -- [lindex $words end] {
            pass {incr verdicts}
            fail {return "the simulated droop lies outside the bounds of the estimate at $corner"}
            default {return "$shown has no verdict for $corner"}
        }
    }
    if {$verdicts == 0} {
        return "$shown holds no corner"
    }
    return ""
}

proc ::capstan::audit::open_views {inputs item} {
    variable view_files
    set pattern [dict get $view_files $item]
    if {[llength [glob -nocomplain -types f -directory [dict get $inputs root] $pattern]] > 0} {
        return ""
    }
    return "no file matches $pattern"
}

proc ::capstan::audit::open_crossings {inputs item} {
    set path [file join [dict get $inputs root] doc crossings.md]
    if {![file exists $path]} {
        return "doc/crossings.md does not exist"
    }
    foreach line [split [read_text $path doc/crossings.md] \n] {
        if {[string trimright $line " \t\r"] eq "## $item"} {
            return ""
        }
    }
    return "doc/crossings.md has no section ## $item"
}

proc ::capstan::audit::open_review {inputs item} {
    variable review_rows
    set path [file join [dict get $inputs root] doc design_review.rst]
    if {![file exists $path]} {
        return "doc/design_review.rst does not exist"
    }
    set found {}
    foreach line [split [read_text $path doc/design_review.rst] \n] {
        if {[regexp {^\s*\*\s+-\s+DR-(\d+)\s*$} $line -> number]} {
            lappend found [scan $number %d]
        }
    }
    set missing {}
    for {set number 1} {$number <= $review_rows} {incr number} {
        if {$number ni $found} {
            lappend missing DR-$number
        }
    }
    if {[llength $missing] == 0} {
        return ""
    }
    return "doc/design_review.rst has no row for [join $missing {, }]"
}

proc ::capstan::audit::open_study {inputs item} {
    if {[file exists [file join [dict get $inputs root] doc studies $item.md]]} {
        return ""
    }
    return "doc/studies/$item.md does not exist"
}

proc ::capstan::audit::open_variant {inputs item} {
    if {[file exists [file join [dict get $inputs root] tests cases ldo_$item.tcl]]} {
        return ""
    }
    return "tests/cases/ldo_$item.tcl does not exist"
}
