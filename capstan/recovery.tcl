#!/usr/bin/env tclsh
# Recovery time after a load edge, from a wrdata table of the recovery bench

namespace eval ::capstan::recovery {
    variable signals {time ready vg0 vg1 vg2 vg3 vout}
    variable units {vg0 vg1 vg2 vg3}
    variable options {-edge -blanking -varef -vdd -tolerance -quiet}
    variable defaults {-tolerance 16e-3 -quiet 200e-9}
}

proc ::capstan::recovery::fail {message} {
    return -code error -errorcode CAPSTAN "recovery: $message"
}

proc ::capstan::recovery::is_number {text} {
    regexp {^[+-]?((0|[1-9]\d*)(\.\d*)?|\.\d+)([eE][+-]?\d+)?$} $text
}

proc ::capstan::recovery::ns {seconds} {
    format %.2f [expr {$seconds * 1e9}]
}

# Parameters from options, in seconds and volts
proc ::capstan::recovery::parameters {args} {
    variable options
    variable defaults
    if {[llength $args] % 2 != 0} {
        fail "[lindex $args end] has no value"
    }
    set given {}
    foreach {option value} $args {
        if {$option ni $options} {
            fail "unknown option \"$option\", expected one of [join $options {, }]"
        }
        if {[dict exists $given $option]} {
            fail "$option given twice"
        }
        if {![is_number $value]} {
            fail "$option \"$value\" is not a number"
        }
        dict set given $option $value
    }
    set values [dict merge $defaults $given]
    foreach option $options {
        if {![dict exists $values $option]} {
            fail "$option is not given"
        }
    }
    foreach option {-vdd -varef -tolerance -quiet} {
        if {[dict get $values $option] <= 0} {
            fail "$option [dict get $values $option] must be above 0"
        }
    }
    if {[dict get $values -blanking] < 0} {
        fail "-blanking [dict get $values -blanking] must not be negative"
    }
    return $values
}

# Columns of a table written by wrdata with wr_singlescale and wr_vecnames.
# Names are taken with or without v(...) and in any case. Columns other
# than the signals of the measure are read and checked, then left alone.
proc ::capstan::recovery::read_table {path} {
    variable signals
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    }]} {
        fail "no waveform table $path"
    }

    # header
    set lines [split $text \n]
    set number 0
    set names {}
    foreach line $lines {
        incr number
        if {[string trim $line] ne ""} {
            set names [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {[llength $names] == 0} {
        fail "$path is empty"
    }
    set header $number
    set keys {}
    foreach name $names {
        set key [string tolower $name]
        regexp {^v\((.+)\)$} $key -> key
        if {$key in $keys} {
            fail "$path:$header: $key named twice"
        }
        lappend keys $key
    }
    if {[lindex $keys 0] ne "time"} {
        fail "$path:$header: the first column is [lindex $names 0], not time"
    }
    foreach signal $signals {
        if {$signal ni $keys} {
            fail "$path:$header: no signal $signal in the header"
        }
    }

    # rows
    set columns [lrepeat [llength $keys] {}]
    set rows 0
    set previous ""
    foreach line [lrange $lines $header end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $keys]} {
            fail "$path:$number: [llength $fields] numbers, the header names [llength $keys]"
        }
        foreach field $fields name $names {
            if {![is_number $field]} {
                fail "$path:$number: $name \"$field\" is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time <= $previous} {
            fail "$path:$number: time $time does not follow $previous"
        }
        set previous $time
        set index 0
        foreach field $fields {
            lset columns $index end+1 $field
            incr index
        }
        incr rows
    }
    if {$rows == 0} {
        fail "$path:$header: no rows after the header"
    }

    set table [dict create path $path rows $rows]
    foreach key $keys column $columns {
        dict set table columns $key $column
    }
    return $table
}

# Crossings of LEVEL as a list of {time rise|fall}, each time interpolated
# between the two samples either side
proc ::capstan::recovery::crossings {times values level} {
    set result {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set was [expr {$last_value >= $level}]
        set is [expr {$value >= $level}]
        if {$was != $is} {
            set at [expr {$last_time + ($level - $last_value) / double($value - $last_value) * ($time - $last_time)}]
            lappend result [list $at [expr {$is ? "rise" : "fall"}]]
        }
        set last_time $time
        set last_value $value
    }
    return $result
}

proc ::capstan::recovery::no_value {reason {rise_ns ""}} {
    dict create recovery_ns "" reason $reason rise_ns $rise_ns
}

# Recovery from a table of read_table. Returns recovery_ns and rise_ns,
# or an empty recovery_ns with the reason.
proc ::capstan::recovery::measure {table args} {
    variable units
    set values [parameters {*}$args]
    foreach name {edge blanking varef vdd tolerance quiet} {
        set $name [dict get $values -$name]
    }
    set path [dict get $table path]
    set times [dict get $table columns time]
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$edge < $start || $edge >= $end} {
        fail "$path: the edge at [ns $edge] ns lies outside the run ([ns $start] to [ns $end] ns)"
    }
    set level [expr {$vdd / 2.0}]

    # last READY rise after the edge
    set rise ""
    set fall ""
    foreach crossing [crossings $times [dict get $table columns ready] $level] {
        lassign $crossing at direction
        if {$at <= $edge} {
            continue
        }
        if {$direction eq "rise"} {
            set rise $at
            set fall ""
        } elseif {$rise ne "" && $fall eq ""} {
            set fall $at
        }
    }
    if {$rise eq ""} {
        set state [expr {[lindex [dict get $table columns ready] end] >= $level ? "high" : "low"}]
        return [no_value "READY never rises after the edge at [ns $edge] ns, it ends $state"]
    }
    set rise_ns [expr {$rise * 1e9}]
    if {$fall ne ""} {
        return [no_value "READY falls at [ns $fall] ns after its last rise at [ns $rise] ns" $rise_ns]
    }

    # VG edges past the blanking time
    set blanked [expr {$rise + $blanking}]
    set first ""
    foreach unit $units {
        foreach crossing [crossings $times [dict get $table columns $unit] $level] {
            set at [lindex $crossing 0]
            if {$at > $blanked && ($first eq "" || $at < [lindex $first 0])} {
                set first [list $at $unit]
            }
        }
    }
    if {$first ne ""} {
        lassign $first at unit
        return [no_value "[string toupper $unit] has an edge at [ns $at] ns, after the blanking time that ends at [ns $blanked] ns" $rise_ns]
    }

    # The limits hold at equality, so a femtosecond and a nanovolt of slack
    # keep a figure that sits exactly on one from failing on rounding.
    if {$end - $rise < $quiet - 1e-15} {
        return [no_value "the run ends [ns [expr {$end - $rise}]] ns after the READY rise at [ns $rise] ns, less than [ns $quiet] ns" $rise_ns]
    }
    set vout [lindex [dict get $table columns vout] end]
    set offset [expr {abs($vout - $varef)}]
    if {$offset > $tolerance + 1e-9} {
        return [no_value [format "VOUT ends at %.2f mV, %.2f mV from VAREF, more than %.2f mV" \
            [expr {$vout * 1e3}] [expr {$offset * 1e3}] [expr {$tolerance * 1e3}]] $rise_ns]
    }

    dict create recovery_ns [expr {($rise - $edge) * 1e9}] reason "" rise_ns $rise_ns
}

# Options are checked before the table is read, so a bad command line is
# reported as such whatever the file holds.
proc ::capstan::recovery::run {path args} {
    parameters {*}$args
    measure [read_table $path] {*}$args
}

# Command line. Exit 0 with the figure, 1 with no value, 2 on a bad input.
proc ::capstan::recovery::main {arguments} {
    if {[llength $arguments] < 1 || [string match -* [lindex $arguments 0]]} {
        puts stderr "usage: recovery.tcl FILE -edge T -blanking T -varef V -vdd V ?-tolerance V? ?-quiet T?"
        return 2
    }
    if {[catch {run {*}$arguments} result options]} {
        if {[dict get $options -errorcode] eq "CAPSTAN"} {
            puts stderr $result
        } else {
            puts stderr "recovery: [dict get $options -errorinfo]"
        }
        return 2
    }
    if {[dict get $result recovery_ns] eq ""} {
        puts "recovery: no value: [dict get $result reason]"
        return 1
    }
    puts [format "recovery_ns = %.3f" [dict get $result recovery_ns]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::capstan::recovery::main $::argv]
}
