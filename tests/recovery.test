# Tests of the recovery measure on synthetic waveforms

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root capstan recovery.tcl]
source [file join $root tests cases recovery_waveforms.tcl]
cd $root
set cases tests/cases
set scratch build/test/recovery

# Every synthetic case starts from these. The load edge of the tables is
# at 10.05 ns, and the logic swings from 0 to 1 V.
set bench {-edge 10.05e-9 -blanking 40e-9 -varef 0.800 -vdd 1.0}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list ok $message]
}

proc measure {name args} {
    ::capstan::recovery::run $::cases/recovery_$name.txt {*}[dict merge $::bench $args]
}

proc brief {result} {
    if {[dict get $result recovery_ns] eq ""} {
        return "no value: [dict get $result reason]"
    }
    format %.2f [dict get $result recovery_ns]
}

proc command {args} {
    set status [catch {exec [info nameofexecutable] capstan/recovery.tcl {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $error 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $code [string trim $output]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The recovery_*.txt tables are written by tests/cases/recovery_waveforms.tcl
# (tclsh tests/cases/recovery_waveforms.tcl tests/cases) and committed with it.
test recovery-1.1 {the committed tables are what recovery_waveforms.tcl writes} {
    file delete -force $scratch/cases
    set written [::recovery_waveforms::write_all $scratch/cases]
    set committed [lsort [lmap path [glob -directory $cases recovery_*.txt] {file tail $path}]]
    set differ [lmap file $written {
        if {[read_text $scratch/cases/$file] eq [read_text $cases/$file]} continue
        set file
    }]
    list [expr {$written eq $committed}] [llength $written] $differ
} {1 17 {}}

# recovery values
test recovery-2.1 {READY crosses half the supply at 310.10 ns, so the recovery is 300.05 ns to 0.1 ns} {
    set ns [dict get [measure known] recovery_ns]
    list [expr {abs($ns - 300.05) < 0.1}] [format %.2f $ns]
} {1 300.05}

test recovery-2.2 {READY and VG cross at half the logic supply} {
    brief [measure known -vdd 1.6]
} 300.11

test recovery-2.3 {a matched load resting 3 mV above the window top gives a value} {
    set table [::capstan::recovery::read_table $cases/recovery_matched.txt]
    list [brief [::capstan::recovery::measure $table {*}$bench]] \
        [format "%.1f mV" [expr {[lindex [dict get $table columns vout] end] * 1e3}]]
} {240.05 {799.0 mV}}

test recovery-2.4 {a VG edge 20 ns after the rise, inside the blanking time, still gives a value} {
    brief [measure blanking_toggle]
} 300.05

test recovery-2.5 {a VG edge 60 ns after the rise, after the blanking time, gives no value} {
    brief [measure late_toggle]
} {no value: VG2 has an edge at 370.10 ns, after the blanking time that ends at 350.10 ns}

test recovery-2.6 {the same edge lies inside a 70 ns blanking time} {
    brief [measure late_toggle -blanking 70e-9]
} 300.05

test recovery-2.7 {a READY that chatters and falls after its last rise gives no value} {
    brief [measure chatter]
} {no value: READY falls at 410.10 ns after its last rise at 390.10 ns}

test recovery-2.8 {a READY that falls once and rises again for good gives the last rise} {
    set result [measure rises_twice]
    list [brief $result] [format %.2f [dict get $result rise_ns]]
} {390.05 400.10}

test recovery-2.9 {a READY that rises before the edge and never falls is no recovery} {
    brief [measure stays_high]
} {no value: READY never rises after the edge at 10.05 ns, it ends high}

test recovery-2.10 {bare names in any case and in any order, with a column left alone} {
    brief [measure names]
} 300.05

# end of the run
test recovery-3.1 {VOUT ending 16.5 mV below VAREF gives no value} {
    brief [measure vout_past]
} {no value: VOUT ends at 783.50 mV, 16.50 mV from VAREF, more than 16.00 mV}

test recovery-3.2 {VOUT ending 15.5 mV below VAREF gives a value} {
    brief [measure vout_inside]
} 300.05

test recovery-3.3 {VOUT ending 16.5 mV above VAREF gives no value} {
    brief [measure known -varef 0.7835]
} {no value: VOUT ends at 800.00 mV, 16.50 mV from VAREF, more than 16.00 mV}

test recovery-3.4 {a 17 mV tolerance takes VOUT 16.5 mV off} {
    brief [measure vout_past -tolerance 17e-3]
} 300.05

test recovery-3.5 {a run that ends 199 ns after the rise gives no value} {
    brief [measure quiet_199]
} {no value: the run ends 199.00 ns after the READY rise at 310.10 ns, less than 200.00 ns}

test recovery-3.6 {a run that ends 201 ns after the rise gives a value} {
    brief [measure quiet_201]
} 300.05

test recovery-3.7 {a 300 ns quiet time needs a longer run} {
    brief [measure known -quiet 300e-9]
} {no value: the run ends 289.90 ns after the READY rise at 310.10 ns, less than 300.00 ns}

# broken tables
test recovery-4.1 {a table without VOUT fails} {
    error_of {measure no_vout}
} {CAPSTAN {recovery: tests/cases/recovery_no_vout.txt:1: no signal vout in the header}}

test recovery-4.2 {a garbled number fails} {
    error_of {measure garbled}
} {CAPSTAN {recovery: tests/cases/recovery_garbled.txt:6: v(vout) "7.9O000000e-01" is not a number}}

test recovery-4.3 {a missing table fails} {
    error_of {measure none}
} {CAPSTAN {recovery: no waveform table tests/cases/recovery_none.txt}}

test recovery-4.4 {rows out of time order fail} {
    error_of {measure out_of_order}
} {CAPSTAN {recovery: tests/cases/recovery_out_of_order.txt:6: time 1.10000000e-08 does not follow 1.12000000e-08}}

test recovery-4.5 {a short row fails} {
    error_of {measure short_row}
} {CAPSTAN {recovery: tests/cases/recovery_short_row.txt:8: 6 numbers, the header names 7}}

test recovery-4.6 {a table with no rows fails} {
    error_of {measure empty}
} {CAPSTAN {recovery: tests/cases/recovery_empty.txt:1: no rows after the header}}

test recovery-4.7 {an empty file fails} -setup {
    file mkdir $scratch
    close [open $scratch/blank.txt w]
} -body {
    error_of {::capstan::recovery::run $scratch/blank.txt {*}$bench}
} -result {CAPSTAN {recovery: build/test/recovery/blank.txt is empty}}

test recovery-4.8 {a signal named twice fails} -setup {
    file mkdir $scratch
    set channel [open $scratch/twice.txt w]
    puts $channel "time v(ready) v(vg0) v(vg1) v(vg2) v(vg3) v(vout) vout"
    puts $channel "0 1 1 1 1 1 0.8 0.8"
    close $channel
} -body {
    error_of {::capstan::recovery::run $scratch/twice.txt {*}$bench}
} -result {CAPSTAN {recovery: build/test/recovery/twice.txt:1: vout named twice}}

test recovery-4.9 {a time given twice fails} -setup {
    file mkdir $scratch
    set channel [open $scratch/repeated.txt w]
    puts $channel "time v(ready) v(vg0) v(vg1) v(vg2) v(vg3) v(vout)"
    puts $channel "0 1 1 1 1 1 0.8"
    puts $channel "1e-9 1 1 1 1 1 0.8"
    puts $channel "1e-9 1 1 1 1 1 0.8"
    close $channel
} -body {
    error_of {::capstan::recovery::run $scratch/repeated.txt {*}$bench}
} -result {CAPSTAN {recovery: build/test/recovery/repeated.txt:4: time 1e-9 does not follow 1e-9}}

# parameters
test recovery-5.1 {VAREF must be given} {
    error_of {::capstan::recovery::run $cases/recovery_known.txt -edge 10.05e-9 -blanking 40e-9 -vdd 1.0}
} {CAPSTAN {recovery: -varef is not given}}

test recovery-5.2 {a blanking time with a SPICE suffix fails} {
    error_of {measure known -blanking 40n}
} {CAPSTAN {recovery: -blanking "40n" is not a number}}

test recovery-5.3 {an unknown option fails} {
    error_of {measure known -blank 40e-9}
} {CAPSTAN {recovery: unknown option "-blank", expected one of -edge, -blanking, -varef, -vdd, -tolerance, -quiet}}

test recovery-5.4 {an edge after the end of the run fails} {
    error_of {measure known -edge 1e-6}
} {CAPSTAN {recovery: tests/cases/recovery_known.txt: the edge at 1000.00 ns lies outside the run (0.00 to 600.00 ns)}}

test recovery-5.5 {a zero logic supply fails} {
    error_of {measure known -vdd 0}
} {CAPSTAN {recovery: -vdd 0 must be above 0}}

# command line
test recovery-6.1 {the command exits 0 with the figure, 1 with no value and 2 on a bad table} {
    list [command $cases/recovery_known.txt {*}$bench] \
        [command $cases/recovery_chatter.txt {*}$bench] \
        [command $cases/recovery_garbled.txt {*}$bench]
} {{0 {recovery_ns = 300.050}} {1 {recovery: no value: READY falls at 410.10 ns after its last rise at 390.10 ns}} {2 {recovery: tests/cases/recovery_garbled.txt:6: v(vout) "7.9O000000e-01" is not a number}}}

cleanupTests
