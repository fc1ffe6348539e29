# Double-bound controller: the step schedule of Q from the Q range table

namespace eval ::capstan::db_controller {
    variable design {
        target 50
        replica_delay 12e-9
        near_cycles 2
        blank 20
        reset_cycles 2
        limit 400
        top_code 4095
        largest_exponent 11
    }
    variable needed {lsb_max_mV lsb_min_mV Q0 Q1 Q2 Q3}
}

proc ::capstan::db_controller::fail {message} {
    return -code error -errorcode CAPSTAN "db_controller: $message"
}

proc ::capstan::db_controller::is_number {text} {
    regexp {^[+-]?((0|[1-9]\d*)(\.\d*)?|\.\d+)([eE][+-]?\d+)?$} $text
}

# Rows of the Q range table by corner: lsb_max and lsb_min in mV and the
# codes of code states 0 to 3. The lines after the table that sum it up
# start with "largest" or "smallest".
proc ::capstan::db_controller::read_table {path} {
    variable design
    variable needed
    if {[catch {::capstan::ngspice::read_text $path} text]} {
        fail "no Q range table $path"
    }

    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[lindex $words 0] in {largest smallest}} {
            continue
        }
        if {[llength $header] == 0} {
            if {[lindex $words 0] ne "corner"} {
                fail "$path:$number: expected the header line that starts with corner"
            }
            foreach column $needed {
                if {$column ni $words} {
                    fail "$path:$number: the header has no column $column"
                }
            }
            set header $words
            continue
        }
        if {[llength $words] != [llength $header]} {
            fail "$path:$number: [llength $words] columns, the header has [llength $header]"
        }
        set corner [lindex $words 0]
        if {[dict exists $rows $corner]} {
            fail "$path:$number: a second row for $corner"
        }
        set row {}
        foreach column $needed {
            set value [lindex $words [lsearch -exact $header $column]]
            if {[string match Q* $column]} {
                if {![string is integer -strict $value] || $value < 0 || $value > [dict get $design top_code]} {
                    fail "$path:$number: $column \"$value\" is not a code from 0 to [dict get $design top_code]"
                }
            } elseif {![is_number $value] || $value <= 0} {
                fail "$path:$number: $column \"$value\" is not a number above 0"
            }
            dict set row $column $value
        }
        if {[dict get $row lsb_max_mV] <= [dict get $row lsb_min_mV]} {
            fail "$path:$number: lsb_max_mV [dict get $row lsb_max_mV] must be above lsb_min_mV [dict get $row lsb_min_mV]"
        }
        dict set row line $number
        dict set rows $corner $row
    }
    if {[llength $header] == 0} {
        fail "$path: no header line"
    }
    if {[dict size $rows] == 0} {
        fail "$path: no corner rows"
    }
    return $rows
}

# f(Q) = A ln(1 + Q/B) in volts, with f'(0) = lsb_max and f'(top) = lsb_min
proc ::capstan::db_controller::fit {lsb_max lsb_min} {
    variable design
    set b [expr {[dict get $design top_code] * double($lsb_min) / ($lsb_max - $lsb_min)}]
    set a [expr {$lsb_max * 1e-3 * $b}]
    list $a $b
}

# Gated clock edges from the first edge after T rises to the edge of the
# hold, both counted, or 0 when the search does not hold within the limit.
# A search is a dict of a and b (the fit), centre, low and high (the
# window, V), target (the code that puts the trip point at the centre),
# start, s_start, s_max, period and delay (s), and optionally extra, the
# edges of a reset release. The replica read at edge m was sampled at edge
# m - 2 and shows Q as it was the replica delay before that edge.
proc ::capstan::db_controller::cycles {search} {
    variable design
    set near_cycles [dict get $design near_cycles]
    set extra [expr {[dict exists $search extra] ? [dict get $search extra] : 0}]
    foreach key {a b centre low high target start s_start s_max period delay} {
        set $key [dict get $search $key]
    }
    set top [dict get $design top_code]
    set base [expr {log(1.0 + $target / $b)}]
    set lag [expr {double($delay) / $period}]

    set history [list $start]
    set q $start
    set s $s_start
    set up 0
    set known 0
    set near 0
    set pause 0
    set seen 0
    for {set edge 1} {$edge <= [dict get $design limit]} {incr edge} {
        if {$edge >= 3 && $pause == 0} {
            set index [expr {max(0, int(ceil($edge - 2 - $lag - 1e-9)) - 1)}]
            set trip [expr {$centre + $a * (log(1.0 + [lindex $history $index] / $b) - $base)}]
            set read_high [expr {$high > $trip}]
            set read_low [expr {$low > $trip}]
            if {$read_high && !$read_low} {
                if {$seen} {
                    return [expr {$edge + $extra}]
                }
                set seen 1
                set near 1
                set pause [expr {$near_cycles - 1}]
            } else {
                set raise [expr {$read_high && $read_low}]
                set reverse [expr {$known && $raise != $up}]
                if {$reverse && $s > 0} {
                    incr s -1
                }
                set stride [expr {1 << $s}]
                set q [expr {$raise ? min($top, $q + $stride) : max(0, $q - $stride)}]
                if {!$reverse} {
                    set s [expr {min($s + 1, $s_max)}]
                }
                set up $raise
                set known 1
                set near [expr {$near || $reverse}]
                set pause [expr {$near ? $near_cycles - 1 : 0}]
                set seen 0
            }
        } elseif {$pause > 0} {
            incr pause -1
        }
        lappend history $q
    }
    return 0
}

# Worst count of one corner over every move between two code states, and
# from Q0 after a reset, with the move that gives it
proc ::capstan::db_controller::corner_worst {spec row s_start s_max {cutoff 0}} {
    variable design
    lassign [fit [dict get $row lsb_max_mV] [dict get $row lsb_min_mV]] a b
    set low [dict get $spec vdref_l]
    set high [dict get $spec vdref_h]
    set search [dict create a $a b $b centre [expr {($low + $high) / 2.0}] low $low high $high \
        s_start $s_start s_max $s_max period [expr {1.0 / [dict get $spec clock]}] \
        delay [dict get $design replica_delay]]
    set moves {}
    foreach from {0 1 2 3} {
        foreach to {0 1 2 3} {
            if {$from != $to} {
                lappend moves [list $from $to [dict get $row Q$from] 0]
            }
        }
    }
    foreach to {0 1 2 3} {
        lappend moves [list reset $to [dict get $row Q0] [dict get $design reset_cycles]]
    }

    set worst 0
    set where {}
    foreach move $moves {
        lassign $move from to start extra
        dict set search start $start
        dict set search target [dict get $row Q$to]
        dict set search extra $extra
        set count [cycles $search]
        if {$count == 0} {
            return [list 0 [list $from $to]]
        }
        if {$count > $worst} {
            set worst $count
            set where [list $from $to]
        }
        if {$cutoff > 0 && $worst > $cutoff} {
            break
        }
    }
    list $worst $where
}

# Schedule with the least worst count over corners; ties go to the least
# sum over corners, then to the smaller exponents
proc ::capstan::db_controller::schedule {spec rows} {
    variable design
    set best {}
    for {set s_max 0} {$s_max <= [dict get $design largest_exponent]} {incr s_max} {
        for {set s_start 0} {$s_start <= $s_max} {incr s_start} {
            set cutoff [expr {[llength $best] ? [dict get $best worst] : 0}]
            set corners {}
            set moves {}
            set worst 0
            set sum 0
            set dropped 0
            dict for {corner row} $rows {
                lassign [corner_worst $spec $row $s_start $s_max $cutoff] count move
                if {$count == 0 || ($cutoff > 0 && $count > $cutoff)} {
                    set dropped 1
                    break
                }
                dict set corners $corner $count
                dict set moves $corner $move
                set worst [expr {max($worst, $count)}]
                incr sum $count
            }
            if {$dropped} {
                continue
            }
            if {[llength $best] == 0 || $worst < [dict get $best worst] ||
                    ($worst == [dict get $best worst] && $sum < [dict get $best sum])} {
                set best [dict create s_start $s_start s_max $s_max worst $worst sum $sum corners $corners moves $moves]
            }
        }
    }
    return $best
}

proc ::capstan::db_controller::size {spec tpm_path} {
    variable design
    set rows [read_table $tpm_path]
    foreach corner [::capstan::spec::corners $spec] {
        if {![dict exists $rows $corner]} {
            fail "$tpm_path: no row for corner $corner"
        }
    }
    dict for {corner row} $rows {
        if {![dict exists $spec corners $corner]} {
            fail "$tpm_path:[dict get $row line]: a row for $corner, which is not a corner of the spec"
        }
    }

    set best [schedule $spec $rows]
    set target [dict get $design target]
    if {[llength $best] == 0} {
        fail "no step schedule holds within [dict get $design limit] cycles at spec key clock [dict get $spec clock]"
    }
    if {[dict get $best worst] > $target} {
        lassign [::capstan::corners::worst [dict get $best corners] max] count corner
        fail "the best step schedule (S_START [dict get $best s_start], S_MAX [dict get $best s_max]) takes $count cycles at $corner, above the $target allowed at spec key clock [dict get $spec clock]"
    }

    # window in codes at the code of each state
    set windows {}
    set width [expr {[dict get $spec vdref_h] - [dict get $spec vdref_l]}]
    dict for {corner row} $rows {
        lassign [fit [dict get $row lsb_max_mV] [dict get $row lsb_min_mV]] a b
        set codes {}
        foreach state {0 1 2 3} {
            lappend codes [expr {$width * ($b + [dict get $row Q$state]) / $a}]
        }
        dict set windows $corner $codes
    }

    dict create s_start [dict get $best s_start] s_max [dict get $best s_max] blank [dict get $design blank] \
        target $target clock [dict get $spec clock] replica_delay [dict get $design replica_delay] \
        near_cycles [dict get $design near_cycles] worst [dict get $best corners] \
        moves [dict get $best moves] windows $windows source $tpm_path
}

proc ::capstan::db_controller::report {sized} {
    set text "# DB controller: step schedule of Q from [dict get $sized source]\n"
    append text [format "# Cycles are gated clock edges from T to READY, at %.0f MHz, with replicas that settle %.0f ns after Q moves.\n" \
        [expr {[dict get $sized clock] / 1e6}] [expr {[dict get $sized replica_delay] * 1e9}]]
    append text "# Near the window the controller decides every [dict get $sized near_cycles] cycles. Each read there still shows Q from before the last move,\n"
    append text "# so steps must stay well below the window (window_codes, the narrowest at the four state codes) or the search never holds.\n"
    append text "# A move a-b runs from the code of state a to the code of state b, and reset-b from Q0 after a reset.\n"
    append text "# BLANK keeps its default of [dict get $sized blank] cycles until the assist's take-over time is known.\n"
    append text [format "S_START %d S_MAX %d BLANK %d target %d cycles\n" \
        [dict get $sized s_start] [dict get $sized s_max] [dict get $sized blank] [dict get $sized target]]
    append text [format "%-12s %7s %10s %14s\n" corner cycles worst_move window_codes]
    dict for {corner count} [dict get $sized worst] {
        lassign [dict get $sized moves $corner] from to
        set least [tcl::mathfunc::min {*}[dict get $sized windows $corner]]
        append text [format "%-12s %7d %10s %14.1f\n" $corner $count "$from-$to" $least]
    }
    lassign [::capstan::corners::worst [dict get $sized worst] max] count corner
    append text "worst cycles $count at $corner\n"
}
