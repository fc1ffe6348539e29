# ngspice runner, one folder per run and a fixed number of workers

namespace eval ::capstan::ngspice {
    variable kit ihp-sg13g2

    # Runs are bounded by ngspice's own iteration and time-point counts, not
    # by a timer. A bench that reaches its "stop after" count is interrupted
    # and goes on with a partial plot, so that has to fail the run too.
    variable error_patterns {
        {^\s*(Error|ERROR|Fatal)}
        {(?i)error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {condition met: stop}
        {simulation interrupted}
        {no such command}
        {Undefined parameter}
        {Unable to open}
        {Cannot compute substitute}
        {\mmeas\M.*\mfailed!}
    }

    variable pools 0
}

proc ::capstan::ngspice::fail {message} {
    return -code error -errorcode CAPSTAN "ngspice: $message"
}

proc ::capstan::ngspice::is_number {text} {
    regexp {^[+-]?((0|[1-9]\d*)(\.\d*)?|\.\d+)([eE][+-]?\d+)?$} $text
}

proc ::capstan::ngspice::one_line {text} {
    string trim [regsub -all {\s+} $text " "]
}

proc ::capstan::ngspice::run {folder deck expect {seed 1}} {
    set job [dict create folder $folder deck $deck expect $expect seed $seed]
    lindex [run_all [list $job] 1] 0
}

proc ::capstan::ngspice::run_all {jobs workers} {
    variable pools

    if {![regexp {^[1-9]\d*$} $workers]} {
        fail "workers must be a count of at least 1, not \"$workers\""
    }
    set spiceinit [kit_spiceinit]

    # folders and decks
    set folders {}
    foreach job $jobs {
        foreach key {folder deck} {
            if {![dict exists $job $key]} {
                fail "a job has no $key"
            }
        }
        set folder [dict get $job folder]
        set normal [file normalize $folder]
        if {$normal in $folders} {
            fail "$folder: two jobs share this folder"
        }
        lappend folders $normal
    }
    foreach job $jobs {
        prepare $job $spiceinit
    }

    # run, at most $workers at a time
    set pool [namespace current]::pool[incr pools]
    upvar #0 $pool state
    array set state {running 0 finished 0 wake 0}
    set count [llength $jobs]
    set next 0
    try {
        while {$state(finished) < $count} {
            while {$state(running) < $workers && $next < $count} {
                launch $pool $next [dict get [lindex $jobs $next] folder]
                incr next
            }
            if {$state(running) > 0} {
                vwait ${pool}(wake)
            }
        }
    } finally {
        set reasons {}
        set exits {}
        for {set index 0} {$index < $count} {incr index} {
            foreach field {reason exit} {
                set value ""
                if {[info exists state($index,$field)]} {
                    set value $state($index,$field)
                }
                lappend ${field}s $value
            }
        }
        unset state
    }

    # results in job order
    set results {}
    foreach job $jobs reason $reasons exit $exits {
        set folder [dict get $job folder]
        set deck [file join $folder deck.sp]
        if {$reason ne ""} {
            fail "$deck: $reason"
        }
        set expect {}
        if {[dict exists $job expect]} {
            set expect [dict get $job expect]
        }
        set values [read_log [file join $folder ngspice.log] $expect $exit]
        if {[dict exists $values reason]} {
            fail "$deck: [dict get $values reason]"
        }
        lappend results [dict get $values values]
    }
    return $results
}

proc ::capstan::ngspice::kit_spiceinit {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file isfile $path]} {
        fail "$kit has no libs.tech/ngspice/.spiceinit under PDK_ROOT"
    }
    return $path
}

proc ::capstan::ngspice::prepare {job spiceinit} {
    set folder [dict get $job folder]
    set deck [dict get $job deck]
    set seed 1
    if {[dict exists $job seed]} {
        set seed [dict get $job seed]
    }
    set where [file join $folder deck.sp]
    if {![regexp {^[1-9]\d*$} $seed]} {
        fail "$where: seed must be a positive integer, not \"$seed\""
    }
    if {[string trim $deck] eq ""} {
        fail "$where: empty deck"
    }
    if {[regexp -nocase -line {^\s*\.options?\M.*\mseed\s*=} $deck]} {
        fail "$where: the deck sets its own seed, give it as the job's seed"
    }
    if {[regexp -nocase {num_threads\s*=\s*(\S+)} $deck -> threads] && $threads ne "1"} {
        fail "$where: the deck asks for $threads threads, runs get one"
    }

    # The seed goes right after the title line, which ngspice never parses.
    set lines [split $deck \n]
    set lines [linsert $lines 1 ".option seed=$seed"]

    file mkdir $folder
    set channel [open $where w]
    puts -nonewline $channel [join $lines \n]
    if {[string index $deck end] ne "\n"} {
        puts $channel ""
    }
    close $channel

    # One thread is set in the copied .spiceinit rather than in the deck,
    # so decks with and without a .control block are treated alike. The
    # copy is written, not file-copied, because the kit may be read-only.
    set channel [open $spiceinit r]
    set text [::read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $text
    puts $channel "\nset num_threads=1"
    close $channel
}

proc ::capstan::ngspice::launch {pool index folder} {
    upvar #0 $pool state
    variable kit

    set log [open [file join $folder ngspice.log] w]
    fconfigure $log -translation binary

    # ngspice reads .spiceinit from its working folder, so we change
    # folder just around the fork and put it back at once.
    set here [pwd]
    set hadPdk [info exists ::env(PDK)]
    if {$hadPdk} {
        set savedPdk $::env(PDK)
    }
    try {
        cd $folder
        set ::env(PDK) $kit
        set channel [open |[list ngspice -b deck.sp 2>@1] r]
    } on error message {
        close $log
        set state($index,reason) "cannot start ngspice ([one_line $message])"
        incr state(finished)
        return
    } finally {
        cd $here
        if {$hadPdk} {
            set ::env(PDK) $savedPdk
        } else {
            unset -nocomplain ::env(PDK)
        }
    }

    fconfigure $channel -blocking 0 -translation binary
    set state($index,channel) $channel
    set state($index,log) $log
    fileevent $channel readable [list [namespace current]::collect $pool $index]
    incr state(running)
}

proc ::capstan::ngspice::collect {pool index} {
    upvar #0 $pool state
    set channel $state($index,channel)
    puts -nonewline $state($index,log) [::read $channel]
    if {![eof $channel]} {
        return
    }

    fileevent $channel readable {}
    close $state($index,log)
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set exit "exit code [lindex $code 2]"}
            CHILDKILLED {set exit "killed by [lindex $code 2]"}
            default {set exit [one_line $message]}
        }
        set state($index,exit) $exit
    }
    incr state(running) -1
    incr state(finished)
    set state(wake) 1
}

# Whole text of a file. A file that cannot be read raises open's error.
proc ::capstan::ngspice::read_text {path} {
    set channel [open $path r]
    try {
        ::read $channel
    } finally {
        close $channel
    }
}

# "name = value" lines of a log or report as line number, name in lower
# case, value and whether the value is a number. A .meas result may be
# followed by "at=" or "targ= trig=" fields, which are dropped. Any other
# text after the value is kept with it, so such a value is not a number.
proc ::capstan::ngspice::assignments {text} {
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            continue
        }
        set name [string tolower $name]
        if {[is_number $value] && [regexp {^(\s+\w+=\s*\S+)*\s*$} $rest]} {
            lappend found $number $name $value 1
        } else {
            lappend found $number $name $value$rest 0
        }
    }
    return $found
}

# Values of an ngspice log. The first error line in the log wins over the
# exit code, because it says more.
proc ::capstan::ngspice::read_log {path expect {exit ""}} {
    variable error_patterns

    if {[catch {read_text $path} text]} {
        return [dict create reason "no log [file tail $path]"]
    }
    foreach line [split $text \n] {
        foreach pattern $error_patterns {
            if {[regexp -- $pattern $line]} {
                return [dict create reason [one_line $line]]
            }
        }
    }

    set expect [lmap name $expect {string tolower $name}]
    set values {}
    set garbled {}
    foreach {number name value numeric} [assignments $text] {
        if {$numeric} {
            dict set values $name $value
        } elseif {$name in $expect && $garbled eq ""} {
            set garbled "$name = [one_line $value] is not a number"
        }
    }
    if {$exit ne ""} {
        return [dict create reason "ngspice ended with $exit"]
    }
    if {$garbled ne ""} {
        return [dict create reason $garbled]
    }
    foreach name $expect {
        if {![dict exists $values $name]} {
            return [dict create reason "no value for $name in the log"]
        }
    }
    return [dict create values $values]
}
