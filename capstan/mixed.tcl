# Mixed-signal run of the DB loop: TPM and replicas in ngspice, db_td.v in Icarus

namespace eval ::capstan::mixed {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The warm start sits start_offset codes above the state-0 centring
    # code, so the trip point starts well above the window and every early
    # read says lower, which is also what the replicas give while they
    # come up with T. The run ends spare_cycles after the controller's
    # target. The mixed count may differ from the model's by the fraction
    # tolerance of the model's.
    variable design {
        corner tt
        start_offset 300
        spare_cycles 20
        tolerance 0.3
    }
    variable figures {cycles q_start q_held rh0 rl0}
    variable window_figures {q_low q_high}
    variable report_keys {
        corner q_start q_held cycles rh0 rl0 q_low q_high in_window
        model_cycles difference s_start s_max cpu_s
    }
}

proc ::capstan::mixed::fail {message} {
    return -code error -errorcode CAPSTAN "mixed: $message"
}

proc ::capstan::mixed::is_code {text} {
    expr {[regexp {^(0|[1-9]\d*)$} $text] && $text <= 4095}
}

# The bench with its .param line filled in
proc ::capstan::mixed::bench_lines {values} {
    variable root
    set path [file join $root benches db_mixed.sp]
    if {[catch {::capstan::ngspice::read_text $path} text]} {
        fail "no bench $path"
    }
    set line [join [lmap {name value} $values {string cat $name = $value}]]
    set found 0
    set lines [lmap entry [lrange [split $text \n] 1 end] {
        if {[string match ".param varef=*" $entry]} {
            incr found
            string cat ".param " $line
        } else {
            set entry
        }
    }]
    if {$found != 1} {
        fail "benches/db_mixed.sp needs one .param varef= line, it has $found"
    }
    return $lines
}

# Both cells carry the comparator leaves from the same writer, and ngspice
# keeps the first copy with a warning.
proc ::capstan::mixed::includes {folder} {
    set text ""
    foreach cell {quantizer db_replicas} {
        set path [file normalize [file join $folder $cell.spice]]
        if {![file isfile $path]} {
            fail "no netlist $path"
        }
        append text ".include $path\n"
    }
    return $text
}

proc ::capstan::mixed::deck {spec corner folder values} {
    ::capstan::decks::deck "DB loop, mixed signal" $spec $corner \
        "[includes $folder][join [bench_lines $values] \n]"
}

# The analog part of the bench, up to its controller section, with Q and
# EN from sources. From the MSB down, a bit stays while the replica of
# CMP0 on VDREF_H (or VDREF_L) still reads high, which gives the highest
# code with RH0 high and one below the lowest code with RL0 low. A replica
# that is low even at Q = 0 counts as high from code -1.
proc ::capstan::mixed::window_deck {spec corner folder values} {
    set lines {}
    set found 0
    foreach line [bench_lines $values] {
        if {[string match "\* controller*" $line]} {
            set found 1
            break
        }
        lappend lines $line
    }
    if {!$found} {
        fail "benches/db_mixed.sp has no \"* controller\" section"
    }
    foreach bit [::capstan::netlist::bits] {
        lappend lines "vq$bit q$bit 0 0"
    }
    lappend lines "ven en 0 {vdd}" "" ".control" "set num_threads=1"
    lappend lines "* vectors made before the first analysis live in the const plot, which every later plot sees"
    foreach name {half_vdd read high low found_high found_low q_high q_low} {
        lappend lines "let $name = 0"
    }
    lappend lines "let half_vdd = vdd/2"
    foreach {name replica} {high rh0 low rl0} {
        lappend lines "" "* highest code with [string toupper $replica] high" \
            "op" "let read = v($replica) - half_vdd" "let found_$name = read gt 0"
        lappend lines "foreach bit 11 10 9 8 7 6 5 4 3 2 1 0" "  alter vq\$bit dc=\$&vdd" "  op" \
            "  let read = v($replica) - half_vdd" "  if read > 0" "    let $name = $name + 2^\$bit" \
            "  else" "    alter vq\$bit dc=0" "  end" "end"
        lappend lines "foreach bit 11 10 9 8 7 6 5 4 3 2 1 0" "  alter vq\$bit dc=0" "end"
    }
    lappend lines "" "let q_high = high + found_high - 1" "let q_low = low + found_low" \
        "echo q_high = \$&q_high" "echo q_low = \$&q_low" ".endc"
    ::capstan::decks::deck "DB loop, window of CMP0's replicas" $spec $corner "[includes $folder][join $lines \n]"
}

# Icarus compiles db_td.v as the top module, whose ports d_cosim takes
# in their order, MSB first
proc ::capstan::mixed::compile {folder sized} {
    variable root
    file mkdir $folder
    set parameters {}
    foreach {name key} {S_START s_start S_MAX s_max BLANK blank} {
        lappend parameters -Pdb_td.$name=[dict get $sized $key]
    }
    if {[catch {
        exec iverilog -g2005 -s db_td {*}$parameters -o [file join $folder db_td.vvp] \
            [file join $root rtl db_td.v] 2>@1
    } message]} {
        fail "iverilog could not compile rtl/db_td.v: [::capstan::ngspice::one_line $message]"
    }
}

# Whole numbers of a log under names
proc ::capstan::mixed::whole {values names} {
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "no $name in the log"
        }
        set value [dict get $values $name]
        if {![::capstan::ngspice::is_number $value] || $value != round($value)} {
            fail "$name \"$value\" is not a whole number"
        }
        dict set result $name [expr {int(round($value))}]
    }
    return $result
}

# Figures of the mixed run, checked
proc ::capstan::mixed::figures {values} {
    variable figures
    set result [whole $values $figures]
    foreach name {q_start q_held} {
        if {![is_code [dict get $result $name]]} {
            fail "$name [dict get $result $name] is not a code"
        }
    }
    foreach name {rh0 rl0} {
        if {[dict get $result $name] ni {0 1}} {
            fail "$name [dict get $result $name] is not a logic level"
        }
    }
    if {[dict get $result cycles] < 3} {
        fail "cycles [dict get $result cycles] is below the three edges of a decision"
    }
    return $result
}

# Codes where CMP0's replicas read in-window, checked
proc ::capstan::mixed::window_codes {values} {
    variable window_figures
    set result [whole $values $window_figures]
    lassign [dict values $result] low high
    if {$high < 0 || $low > 4095 || $low > $high} {
        fail "CMP0's replicas read in-window at no code (q_low $low, q_high $high)"
    }
    return $result
}

# Figures of a run log, of the loop or of the window search
proc ::capstan::mixed::read_log {path kind} {
    variable figures
    variable window_figures
    set names [expr {$kind eq "loop" ? $figures : $window_figures}]
    set result [::capstan::ngspice::read_log $path $names]
    if {[dict exists $result reason]} {
        fail "$path: [dict get $result reason]"
    }
    if {$kind eq "loop"} {
        return [figures [dict get $result values]]
    }
    window_codes [dict get $result values]
}

# Analysis CPU time from ngspice's rusage line, in seconds
proc ::capstan::mixed::cpu_time {path} {
    if {[catch {::capstan::ngspice::read_text $path} text]} {
        fail "no log $path"
    }
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $text -> seconds] ||
            ![::capstan::ngspice::is_number $seconds]} {
        fail "$path has no analysis time"
    }
    return $seconds
}

# The tool's cycle model from the same start code. The window is put at
# the code boundaries half an LSB outside q_low and q_high, so the model
# reads in-window at exactly the codes the replicas did.
proc ::capstan::mixed::model_cycles {row sized q_start q_low q_high} {
    lassign [::capstan::db_controller::fit [dict get $row lsb_max_mV] [dict get $row lsb_min_mV]] a b
    set base [expr {log(1.0 + $q_low / $b)}]
    set low [expr {$a * (log(1.0 + ($q_low - 0.5) / $b) - $base)}]
    set high [expr {$a * (log(1.0 + ($q_high + 0.5) / $b) - $base)}]
    ::capstan::db_controller::cycles [dict create a $a b $b centre 0.0 low $low high $high \
        target $q_low start $q_start s_start [dict get $sized s_start] s_max [dict get $sized s_max] \
        period [expr {1.0 / [dict get $sized clock]}] delay [dict get $sized replica_delay]]
}

# Verdict of a report dict: a list of what is wrong, empty when it holds
proc ::capstan::mixed::judge {report} {
    variable design
    set problems {}
    foreach key {q_held q_low q_high rh0 rl0 cycles model_cycles} {
        if {![dict exists $report $key] || ![string is integer -strict [dict get $report $key]]} {
            return [list "no whole number for $key"]
        }
    }
    dict with report {
        if {!($rh0 == 1 && $rl0 == 0)} {
            lappend problems "the replicas read RH0 $rh0 and RL0 $rl0 at the hold, not in-window"
        }
        if {$q_held < $q_low || $q_held > $q_high} {
            lappend problems "Q held at $q_held, outside the window codes $q_low to $q_high"
        }
        if {$model_cycles <= 0} {
            lappend problems "the cycle model does not hold"
        } elseif {abs($cycles - $model_cycles) > [dict get $design tolerance] * $model_cycles} {
            lappend problems [format "%d cycles against %d from the cycle model, more than %.0f %% apart" \
                $cycles $model_cycles [expr {[dict get $design tolerance] * 100}]]
        }
    }
    return $problems
}

proc ::capstan::mixed::report {spec report} {
    variable design
    variable report_keys
    set text "# DB loop at [dict get $report corner]: TPM and DB replicas at transistor level, db_td.v through d_cosim\n"
    append text [format "# window %.4f to %.4f V, clock %.0f MHz, S_START %d S_MAX %d, warm start %d codes above the state-0 code\n" \
        [dict get $spec vdref_l] [dict get $spec vdref_h] [expr {[dict get $spec clock] / 1e6}] \
        [dict get $report s_start] [dict get $report s_max] [dict get $design start_offset]]
    append text "# cycles are gated clock edges from T to READY, rh0 and rl0 the replicas at the hold edge,\n"
    append text "# q_low and q_high the codes where CMP0's replicas read in-window at DC, model_cycles the cycle model's count\n"
    append text "# from q_start into that window, difference the relative difference, cpu_s ngspice's analysis CPU time\n"
    foreach key $report_keys {
        append text "$key = [dict get $report $key]\n"
    }
    set problems [judge $report]
    if {[llength $problems] == 0} {
        append text "verdict = pass\n"
    } else {
        append text "verdict = fail\n"
        foreach problem $problems {
            append text "# $problem\n"
        }
    }
    return $text
}

# name = value lines of a report
proc ::capstan::mixed::read_report {path} {
    variable report_keys
    if {[catch {::capstan::ngspice::read_text $path} text]} {
        fail "no report $path"
    }
    set values {}
    foreach {number name value numeric} [::capstan::ngspice::assignments $text] {
        if {[regexp {^\S+$} $value]} {
            dict set values $name $value
        }
    }
    foreach key $report_keys {
        if {![dict exists $values $key]} {
            fail "$path has no $key"
        }
    }
    return $values
}

proc ::capstan::mixed::run {spec workers} {
    variable design
    variable figures
    variable window_figures
    set corner [dict get $design corner]
    if {$corner ni [::capstan::spec::corners $spec]} {
        fail "the run is at $corner, which is not a corner of the spec"
    }
    set build [file join build [dict get $spec name]]
    set sized [::capstan::db_controller::size $spec [file join $build tpm.txt]]
    set row [dict get [::capstan::db_controller::read_table [file join $build tpm.txt]] $corner]
    set currents [::capstan::window::read_currents [file join $build bias.txt]]
    if {![dict exists $currents $corner]} {
        fail "[file join $build bias.txt] has no IB_TPM for $corner"
    }
    set q_start [expr {[dict get $row Q0] + [dict get $design start_offset]}]
    if {![is_code $q_start]} {
        fail "the start code $q_start is not a code"
    }

    set values [dict create varef [dict get $spec varef] vdref_l [dict get $spec vdref_l] \
        vdref_h [dict get $spec vdref_h] ib_tpm [dict get $currents $corner] q_start $q_start \
        blank [dict get $sized blank] \
        period [expr {1.0 / [dict get $spec clock]}] \
        horizon [expr {[dict get $sized target] + [dict get $design spare_cycles]}]]
    set spice [file join $build spice]
    set mixed_folder [::capstan::decks::folder $spec mixed loop]
    set window_folder [::capstan::decks::folder $spec mixed window]
    file delete -force $mixed_folder $window_folder
    compile $mixed_folder $sized
    set jobs [list \
        [dict create folder $mixed_folder deck [deck $spec $corner $spice $values] \
            expect $figures seed [dict get $spec mc_seed]] \
        [dict create folder $window_folder deck [window_deck $spec $corner $spice $values] \
            expect $window_figures seed [dict get $spec mc_seed]]]
    lassign [::capstan::ngspice::run_all $jobs $workers] loop window

    set report [dict merge [dict create corner $corner] [figures $loop] [window_codes $window]]
    if {[dict get $report q_start] != $q_start} {
        fail "the controller started from [dict get $report q_start], not from the loaded $q_start"
    }
    set model [model_cycles $row $sized $q_start [dict get $report q_low] [dict get $report q_high]]
    set in_window [expr {[dict get $report rh0] == 1 && [dict get $report rl0] == 0 &&
        [dict get $report q_held] >= [dict get $report q_low] && [dict get $report q_held] <= [dict get $report q_high]}]
    dict set report in_window $in_window
    dict set report model_cycles $model
    dict set report difference [expr {$model > 0 ? [format %.3f [expr {double([dict get $report cycles] - $model) / $model}]] : "-"}]
    dict set report s_start [dict get $sized s_start]
    dict set report s_max [dict get $sized s_max]
    dict set report cpu_s [format %.1f [cpu_time [file join $mixed_folder ngspice.log]]]
    return $report
}

# The report goes to build/NAME/mixed.txt before a failure is raised, and
# a stale one is removed first
proc ::capstan::mixed::check {spec workers} {
    set path [file join build [dict get $spec name] mixed.txt]
    file delete -force $path
    set report [run $spec $workers]
    set text [report $spec $report]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts -nonewline $text
    set problems [judge $report]
    if {[llength $problems] > 0} {
        fail [join $problems "; "]
    }
}
