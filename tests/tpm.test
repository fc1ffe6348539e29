# Tests of the trip-point modulator step

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice corners decks netlist comparators tpm} {
    source [file join $root capstan $part.tcl]
}
cd $root

proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list ok $message]
}

# A range table of two corners that passes; values in V
proc passing_table {} {
    set values {}
    set vtb 0.30
    foreach code [::capstan::tpm::carry_codes] {
        dict set values vtb_$code $vtb
        set vtb [expr {$vtb + 0.001}]
    }
    dict set values low 0.780
    dict set values low_next 0.7803
    dict set values high_last 0.9499
    dict set values high 0.9500
    dict set values top 0.805
    dict create tt $values ss_cold $values
}

set spec [dict create varef 0.800 vdref_l 0.790 vdref_h 0.796]

# weights
test tpm-1.1 {five fine bits, coarse units from bit 5} {
    ::capstan::tpm::weights 5 1
} {{tpm_fine 1} {tpm_fine 2} {tpm_fine 4} {tpm_fine 8} {tpm_fine 16} {tpm_leg 1} {tpm_leg 2} {tpm_leg 4} {tpm_leg 8} {tpm_leg 16} {tpm_leg 32} {tpm_leg 64}}

test tpm-1.2 {a coarse unit of two legs doubles every coarse bit} {
    lrange [::capstan::tpm::weights 3 2] 2 5
} {{tpm_fine 4} {tpm_leg 2} {tpm_leg 4} {tpm_leg 8}}

test tpm-1.3 {carry codes hold both sides of every carry and the ends} {
    set codes [::capstan::tpm::carry_codes]
    list [llength $codes] [lrange $codes 0 3] [lrange $codes end-2 end]
} {25 {0 1 2 3} {2048 4094 4095}}

test tpm-1.4 {code lines put each bit of Q on its source} {
    set lines [split [::capstan::tpm::code_lines 5 1.0] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines 11]
} {12 {alter vq0 dc=1.0} {alter vq1 dc=0} {alter vq2 dc=1.0} {alter vq11 dc=0}}

# fine bits from the leg ratios, 5 % margin: 31 fine legs need a ratio above 31 / 0.95 = 32.63
test tpm-2.1 {a ratio just above the margin allows five fine bits} {
    ::capstan::tpm::fine_bits {tt 40 ss_cold 32.64}
} 5

test tpm-2.2 {a ratio just below the margin allows only four} {
    ::capstan::tpm::fine_bits {tt 40 ss_cold 32.62}
} 4

test tpm-2.3 {the least ratio decides, least first} {
    ::capstan::tpm::fine_bits {tt 20 ss_cold 40}
} 4

test tpm-2.4 {the least ratio decides, least second} {
    ::capstan::tpm::fine_bits {tt 40 ss_cold 20}
} 4

test tpm-2.5 {no fine bit fits under one leg} {
    lindex [error_of {::capstan::tpm::fine_bits {tt 40 ss_cold 0.9}}] 0
} CAPSTAN

test tpm-2.6 {a garbled ratio fails} {
    lindex [error_of {::capstan::tpm::fine_bits {tt 40 ss_cold nan}}] 0
} CAPSTAN

test tpm-2.7 {no ratio at all fails} {
    lindex [error_of {::capstan::tpm::fine_bits {}}] 0
} CAPSTAN

# range and monotonic judgement, centre 793 mV and 10 mV margin
test tpm-3.1 {a passing table} {
    ::capstan::tpm::judge $spec [passing_table]
} {}

test tpm-3.2 {Q = 0 trip point just inside the margin fails} {
    set table [passing_table]
    dict set table ss_cold low 0.78301
    ::capstan::tpm::judge $spec $table
} {{ss_cold: CMP0 at Q = 0 trips at 783.01 mV, not 10 mV below the window centre}}

test tpm-3.3 {Q = 0 trip point just past the margin passes} {
    set table [passing_table]
    dict set table ss_cold low 0.78299
    ::capstan::tpm::judge $spec $table
} {}

test tpm-3.4 {top trip point just inside the margin fails} {
    set table [passing_table]
    dict set table tt top 0.80299
    ::capstan::tpm::judge $spec $table
} {{tt: CMP3 in code state 3 at Q = 4095 trips at 802.99 mV, not 10 mV above the window centre}}

test tpm-3.5 {top trip point just past the margin passes} {
    set table [passing_table]
    dict set table tt top 0.80301
    ::capstan::tpm::judge $spec $table
} {}

test tpm-3.6 {VTB that falls at a carry fails} {
    set table [passing_table]
    dict set table tt vtb_2048 [expr {[dict get $table tt vtb_2047] - 1e-6}]
    ::capstan::tpm::judge $spec $table
} {{tt: VTB falls from Q = 2047 to 2048}}

test tpm-3.7 {VTB that stays flat at a carry fails} {
    set table [passing_table]
    dict set table ss_cold vtb_32 [dict get $table ss_cold vtb_31]
    ::capstan::tpm::judge $spec $table
} {{ss_cold: VTB falls from Q = 31 to 32}}

test tpm-3.8 {a missing carry code fails} {
    set table [passing_table]
    dict unset table tt vtb_1024
    lindex [error_of {::capstan::tpm::judge $spec $table}] 0 0
} TCL

# centring codes of the trips bench
test tpm-4.1 {codes read as integers} {
    ::capstan::comparators::codes {tt {q0 120 q1 245.0 q2 300 q3 4095}}
} {tt {0 120 1 245 2 300 3 4095}}

test tpm-4.2 {a fractional code fails} {
    lindex [error_of {::capstan::comparators::codes {tt {q0 120.5 q1 245 q2 300 q3 4095}}}] 0
} CAPSTAN

test tpm-4.3 {a garbled code fails} {
    lindex [error_of {::capstan::comparators::codes {tt {q0 x q1 245 q2 300 q3 4095}}}] 0 0
} TCL

# The largest LSB effect, read from CMP0's trip point in fine DC sweeps, against
# VTB's own move from an operating point: the comparator's source and well sit
# on VOUT, so its trip point follows VTB one for one.
test tpm-5.1 {LSB effect on the trip point against VTB's move, every corner of make} -body {
    set channel [open build/ldo/tpm.txt]
    set text [read $channel]
    close $channel
    set ratios {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "corner"} {
            set inside 1
            continue
        }
        if {!$inside || [llength $words] != 11} {
            continue
        }
        lassign $words corner - - - most - vtb
        lappend ratios $corner [format %.2f [expr {$most / $vtb}]]
    }
    set outside [dict filter $ratios script {corner ratio} {expr {$ratio < 0.7 || $ratio > 1.4}}]
    list [expr {[dict size $ratios] >= 3}] $outside
} -result {1 {}}


# Groups of parallel leaves against the leaves themselves: CMP0's trip point
# in code state 1 at Q = 300, tt, the same to 0.01 mV
test tpm-6.1 {the compact circuit of the sizing decks equals the leaf netlist} -body {
    set spec [::capstan::spec::read tests/cases/ldo.tcl]
    set sizes [::capstan::tpm::sizes_with {cmp_p {12 15 19 25} cmp_n 4 cmp_x {1 1 1 1}} 8 [::capstan::tpm::weights 5 1]]
    set trips {}
    foreach compact {0 1} {
        set body "[::capstan::tpm::circuit $spec $sizes 4e-6 $compact].control\nset num_threads=1\n"
        append body "[::capstan::tpm::code_lines 300 1.0]\n[::capstan::tpm::state_lines 1 1.0]\n[::capstan::tpm::trip_lines 0 trip]\n.endc"
        set result [::capstan::ngspice::run build/test/tpm_compact/$compact \
            [::capstan::decks::deck "compact against leaves" $spec tt $body] trip]
        lappend trips [dict get $result trip]
    }
    lassign $trips leaves groups
    list [expr {abs($leaves - $groups) < 1e-5}] [expr {$leaves > 0.8 && $leaves < 0.86}]
} -cleanup {
    file delete -force build/test/tpm_compact
} -result {1 1}

cleanupTests
