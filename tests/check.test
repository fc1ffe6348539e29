# Tests of the invariant checks

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice corners decks netlist comparators units audit check} {
    source [file join $root capstan $part.tcl]
}
cd $root
set cases tests/cases

proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list ok $message]
}

proc brief {result} {
    list [dict get $result status] [dict get $result worst] [dict get $result where]
}

# trip-point table
test check-1.1 {a trip table reads back every corner and state} {
    set table [::capstan::check::read_trips $cases/trips_two_corners.txt]
    list [dict keys $table] [dict keys [dict get $table ss_cold]] [dict get $table ss_cold 2]
} {{tt ss_cold} {0 1 2 3 4} {829.86 816.68 793.00 782.25}}

test check-1.2 {a missing trip table fails} {
    error_of {::capstan::check::read_trips build/test/check/no_such_trips.txt}
} {CAPSTAN {check: no trip-point table build/test/check/no_such_trips.txt}}

test check-1.3 {a garbled trip point fails} {
    error_of {::capstan::check::read_trips $cases/trips_garbled.txt}
} {CAPSTAN {check: tests/cases/trips_garbled.txt:11: "78x.25" is not a number}}

test check-1.4 {a corner without every code state fails} {
    error_of {::capstan::check::read_trips $cases/trips_missing_state.txt}
} {CAPSTAN {check: tests/cases/trips_missing_state.txt: ss_cold does not give all five code states}}

test check-1.5 {rows before the header fail} {
    error_of {::capstan::check::read_trips $cases/trips_no_header.txt}
} {CAPSTAN {check: tests/cases/trips_no_header.txt:3: a line before the trip-point header}}

# monotonic trip points
test check-2.1 {the least step of a real table} {
    brief [::capstan::check::monotonic [::capstan::check::read_trips $cases/trips_two_corners.txt]]
} {pass {10.73 mV} {ss_cold, code state 0, CMP2 to CMP3}}

test check-2.2 {a zero step fails} {
    brief [::capstan::check::monotonic {tt {0 {793 783 773 763} 1 {810 793 793 780}}}]
} {fail {0.00 mV} {tt, code state 1, CMP1 to CMP2}}

test check-2.3 {a step of 0.01 mV passes} {
    lindex [brief [::capstan::check::monotonic {tt {0 {793 783 773 763} 1 {810 793 792.99 780}}}]] 0
} pass

test check-2.4 {swapped trip points fail} {
    brief [::capstan::check::monotonic {tt {0 {793 764 778 751}}}]
} {fail {-14.00 mV} {tt, code state 0, CMP1 to CMP2}}

test check-2.5 {least step in the first place} {
    lindex [brief [::capstan::check::monotonic {a {0 {30 27 20 10}} b {0 {30 25 20 10}}}]] 2
} {a, code state 0, CMP0 to CMP1}

test check-2.6 {least step in the second place} {
    lindex [brief [::capstan::check::monotonic {a {0 {30 25 20 10}} b {0 {30 27 20 10}}}]] 2
} {b, code state 0, CMP0 to CMP1}

# assist peak
test check-3.1 {a peak of 0.89 I_D fails} {
    brief [::capstan::check::assist_peak {tt 0.89}]
} {fail {0.890 I_D} tt}

test check-3.2 {a peak of 1.11 I_D fails} {
    brief [::capstan::check::assist_peak {tt 1.11}]
} {fail {1.110 I_D} tt}

test check-3.3 {peaks of 0.90 and 1.10 I_D pass} {
    list [lindex [brief [::capstan::check::assist_peak {tt 0.90}]] 0] \
        [lindex [brief [::capstan::check::assist_peak {tt 1.10}]] 0]
} {pass pass}

test check-3.4 {farthest peak first} {
    brief [::capstan::check::assist_peak {ss_cold 1.08 tt 0.95}]
} {pass {1.080 I_D} ss_cold}

test check-3.5 {farthest peak second} {
    brief [::capstan::check::assist_peak {tt 0.95 ss_cold 1.08}]
} {pass {1.080 I_D} ss_cold}

test check-3.6 {no assist is not a pass} {
    lindex [brief [::capstan::check::assist_peak {}]] 0
} not_built

test check-3.7 {a garbled peak fails} {
    error_of {::capstan::check::assist_peak {tt 1.O}}
} {CAPSTAN {check: assist peak at tt: "1.O" is not a number}}

# DB references against VAREF; the margin of the spec case is 800 - 796 = 4 mV
test check-4.1 {the spec case has 4 mV under VDREF_H} {
    brief [::capstan::check::dref 0.800 0.790 0.796]
} {pass {4.00 mV} {VDREF_H below VAREF}}

test check-4.2 {VDREF_H equal to VAREF fails} {
    brief [::capstan::check::dref 0.800 0.790 0.800]
} {fail {0.00 mV} {VDREF_H below VAREF}}

test check-4.3 {VDREF_L above VAREF fails} {
    brief [::capstan::check::dref 0.800 0.801 0.796]
} {fail {-1.00 mV} {VDREF_L below VAREF}}

test check-4.4 {the smaller margin in either order} {
    list [lindex [brief [::capstan::check::dref 0.800 0.790 0.796]] 2] \
        [lindex [brief [::capstan::check::dref 0.800 0.796 0.790]] 2]
} {{VDREF_H below VAREF} {VDREF_L below VAREF}}

test check-4.5 {a garbled reference fails} {
    error_of {::capstan::check::dref 0.800 0.79O 0.796}
} {CAPSTAN {check: reference "0.79O" is not a number}}

# identical units
test check-5.1 {identical units pass} {
    lindex [brief [::capstan::check::units $cases/units_same.mag cells/punit_slice.mag]] 0
} pass

test check-5.2 {one unit with a moved strap fails} {
    lindex [brief [::capstan::check::units $cases/units_moved_strap.mag cells/punit_slice.mag]] 0
} fail

# listed misses
test check-6.1 {invariant rows of a pending list} -setup {
    file mkdir build/test/check
    set channel [open build/test/check/pending w]
    puts $channel "capstan:invariants:assist_peak    not built\ncapstan:invariants:db_*    not built\ncapstan:sizing:tpm    not built\nldo:spec:droop    not built"
    close $channel
} -body {
    set items [::capstan::check::listed build/test/check/pending]
    list $items [::capstan::check::is_listed db_window $items] [::capstan::check::is_listed monotonic_trips $items]
} -result {{assist_peak db_*} 1 0}

test check-6.2 {a missing pending list fails} {
    lindex [error_of {::capstan::check::listed build/test/check/no_such_pending}] 0
} CAPSTAN

# Two mismatch samples of the committed quantizer differ, so the seed reaches
# the models. The Q search places the effective trip point of CMP0, where its
# unit's gate crosses VIN/2, at the window centre within one 4 mV step of the
# sweep that reads it.
test check-7.1 {mismatch samples differ} -body {
    set spec [::capstan::spec::read $cases/ldo.tcl]
    dict set spec name check_draw
    dict set spec mc_runs 2
    set table [::capstan::comparators::mismatch_table $spec views/ldo/quantizer.spice tt 2]
    set first [dict get $table tt/1 trip01]
    set second [dict get $table tt/2 trip01]
    set centre [expr {([dict get $spec vdref_l] + [dict get $spec vdref_h]) / 2.0}]
    list [dict keys $table] [expr {abs($first - $second) > 1e-5}] [expr {abs([dict get $table tt/1 gate00] - $centre) <= 4e-3}]
} -cleanup {
    file delete -force build/check_draw
} -result {{tt/1 tt/2} 1 1}

# Spread of the CMP2 to CMP3 step over the draw of make against Pelgrom's law.
# In weak inversion with the well on the source the trip point moves by
# dVT(sense) - dVT(pull-down), each group averaging over its leaves.
proc kit_mismatch {name} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "\\.param\\s+${name}\\s*=\\s*(\\S+)" $text -> value]} {
        error "$name is not in [file tail $path]"
    }
    return $value
}

test check-8.1 {step spread over the mismatch draw within 40 % of the hand value} -body {
    set sizes [source build/ldo/sizes.tcl]
    lassign [lrange [dict get $sizes cmp_p] 2 3] upper lower
    set pulldowns [dict get $sizes cmp_n]
    set sense [expr {[kit_mismatch sg13g2_lv_pmos_delvto_mm] / sqrt(0.5 * 1.0)}]
    set pull [expr {[kit_mismatch sg13g2_lv_nmos_delvto_mm] / sqrt(1.0 * 2.0)}]
    set hand [expr {sqrt($sense**2 / $upper + $sense**2 / $lower + 2 * $pull**2 / $pulldowns) * 1e3}]
    set steps {}
    dict for {place states} [::capstan::check::read_trips build/ldo/trips_mismatch.txt] {
        lappend steps [expr {[lindex [dict get $states 0] 2] - [lindex [dict get $states 0] 3]}]
    }
    set mean [expr {[tcl::mathop::+ {*}$steps] / [llength $steps]}]
    set sum 0.0
    foreach step $steps {
        set sum [expr {$sum + ($step - $mean)**2}]
    }
    set sigma [expr {sqrt($sum / ([llength $steps] - 1))}]
    set ratio [expr {$sigma / $hand}]
    expr {$ratio > 0.6 && $ratio < 1.4 ? "ok" : "sigma $sigma mV against $hand mV by hand"}
} -result ok

cleanupTests
