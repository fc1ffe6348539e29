#!/usr/bin/env tclsh
# Writes the synthetic recovery_*.txt waveforms: tclsh tests/cases/recovery_waveforms.tcl FOLDER

namespace eval ::recovery_waveforms {
    variable names {time v(ready) v(vg0) v(vg1) v(vg2) v(vg3) v(vout)}
    variable high 1.0

    # Every logic edge is a 0.2 ns ramp centred on its given time, so the
    # crossing at half the supply falls exactly on that time.
    variable ramp 0.2
}

# Breakpoints {ns volts ...} of a logic signal from its level before the
# first edge and the times of its edges
proc ::recovery_waveforms::logic {initial edges} {
    variable high
    variable ramp
    set level [expr {$initial ? $high : 0.0}]
    set points [list 0.0 $level]
    foreach time $edges {
        lappend points [format %.6f [expr {$time - $ramp / 2}]] $level
        set level [expr {$high - $level}]
        lappend points [format %.6f [expr {$time + $ramp / 2}]] $level
    }
    return $points
}

proc ::recovery_waveforms::value_at {points time} {
    set last_time ""
    foreach {at value} $points {
        if {$time == $at} {
            return $value
        }
        if {$time < $at} {
            if {$last_time eq ""} {
                return $value
            }
            return [expr {$last_value + ($value - $last_value) * ($time - $last_time) / ($at - $last_time)}]
        }
        set last_time $at
        set last_value $value
    }
    return $last_value
}

# Rows of {time ready vg0 vg1 vg2 vg3 vout} at every breakpoint of any
# signal and at the end, with times in seconds
proc ::recovery_waveforms::rows {case} {
    set signals [lmap name {ready vg0 vg1 vg2 vg3 vout} {dict get $case $name}]
    set end [dict get $case end]
    set times [list [format %.6f $end]]
    foreach points $signals {
        foreach {time value} $points {
            if {$time < $end} {
                lappend times [format %.6f $time]
            }
        }
    }
    set rows {}
    foreach time [lsort -real -unique $times] {
        set row [list [expr {$time * 1e-9}]]
        foreach points $signals {
            lappend row [value_at $points $time]
        }
        lappend rows $row
    }
    return $rows
}

# Lines as ngspice's wrdata writes them, one 16-character field a column
proc ::recovery_waveforms::lines {names rows} {
    set lines [list [lmap name $names {format " %-15s" $name}]]
    foreach row $rows {
        lappend lines [lmap value $row {format "% .8e " $value}]
    }
    return $lines
}

proc ::recovery_waveforms::text {lines} {
    set text ""
    foreach fields $lines {
        append text [join $fields ""] \n
    }
    return $text
}

# Cases, times in ns. The load edge is at 10.05 ns, VG high means the unit
# is off, and READY starts high as in the warm start.
proc ::recovery_waveforms::cases {} {
    set search {20.1 60.1 100.1 140.1 200.1 250.1 280.1 300.1}
    set known [dict create end 600.0 \
        ready [logic 1 {12.1 310.1}] \
        vg0 [logic 1 {10.9}] vg1 [logic 1 {11.3}] vg2 [logic 1 $search] vg3 [logic 1 {}] \
        vout {0.0 0.800 10.0 0.800 11.0 0.700 16.0 0.790 300.0 0.792 340.0 0.800}]

    set cases [dict create known $known]

    # two whole units match the load, so VOUT rests 3 mV above the 796 mV window top
    dict set cases matched [dict merge $known [dict create \
        ready [logic 1 {12.1 250.1}] vg2 [logic 1 {}] \
        vout {0.0 0.800 10.0 0.800 11.0 0.700 40.0 0.799}]]

    # the toggling unit turns off 20 ns and 60 ns after the hold
    dict set cases blanking_toggle [dict merge $known [dict create \
        vg2 [logic 1 [lreplace $search end end 330.1]]]]
    dict set cases late_toggle [dict merge $known [dict create \
        vg2 [logic 1 [lreplace $search end end 370.1]]]]

    dict set cases chatter [dict merge $known [dict create end 700.0 \
        ready [logic 1 {12.1 310.1 330.1 350.1 370.1 390.1 410.1}]]]

    # a VG edge after the first hold's blanking restarts the search
    dict set cases rises_twice [dict merge $known [dict create end 700.0 \
        ready [logic 1 {12.1 200.1 260.1 400.1}] \
        vg2 [logic 1 {20.1 60.1 100.1 140.1 180.1 255.1 300.1 350.1 390.1}]]]

    dict set cases vout_past [dict merge $known [dict create \
        vout {0.0 0.800 10.0 0.800 11.0 0.700 16.0 0.790 300.0 0.792 340.0 0.7835}]]
    dict set cases vout_inside [dict merge $known [dict create \
        vout {0.0 0.800 10.0 0.800 11.0 0.700 16.0 0.790 300.0 0.792 340.0 0.7845}]]

    dict set cases quiet_199 [dict merge $known [dict create end 509.1]]
    dict set cases quiet_201 [dict merge $known [dict create end 511.1]]

    # READY comes up at the start of the run, before the edge, and never falls
    dict set cases stays_high [dict merge $known [dict create \
        ready [logic 0 {2.1}] vg2 [logic 1 {}] \
        vout {0.0 0.800 10.0 0.800 11.0 0.700 40.0 0.799}]]
    return $cases
}

# Every recovery_*.txt into FOLDER. Returns the file names.
proc ::recovery_waveforms::write_all {folder} {
    variable names
    file mkdir $folder
    set texts {}

    # good tables
    dict for {name case} [cases] {
        dict set texts $name [text [lines $names [rows $case]]]
    }
    set known [lines $names [rows [dict get [cases] known]]]

    # bare names in any case, another column order and a column left alone
    set order {0 6 1 5 4 3 2}
    set renamed [list TIME V(VOUT) READY vg3 VG2 v(VG1) Vg0 v(ib_amp)]
    set lines [list [lmap name $renamed {format " %-15s" $name}]]
    foreach fields [lrange $known 1 end] {
        lappend lines [concat [lmap index $order {lindex $fields $index}] [list [format "% .8e " 2.5e-6]]]
    }
    dict set texts names [text $lines]

    # broken tables, line 1 is the header
    dict set texts no_vout [text [lmap fields $known {lrange $fields 0 end-1}]]
    set lines $known
    lset lines 5 6 " 7.9O000000e-01 "
    dict set texts garbled [text $lines]
    set lines $known
    lset lines 4 [lindex $known 5]
    lset lines 5 [lindex $known 4]
    dict set texts out_of_order [text $lines]
    set lines $known
    lset lines 7 [lrange [lindex $known 7] 0 end-1]
    dict set texts short_row [text $lines]
    dict set texts empty [text [lrange $known 0 0]]

    set files {}
    dict for {name text} $texts {
        set file recovery_$name.txt
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
        lappend files $file
    }
    return [lsort $files]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: recovery_waveforms.tcl FOLDER"
        exit 2
    }
    puts [join [::recovery_waveforms::write_all [lindex $::argv 0]] \n]
}
