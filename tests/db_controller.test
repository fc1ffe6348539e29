# Tests of the DB controller's step schedule

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice corners db_controller} {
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

proc spec_of {corners {clock 100e6}} {
    set table {}
    foreach corner $corners {
        dict set table $corner {}
    }
    dict create vdref_l 0.790 vdref_h 0.796 clock $clock corners $table
}

# a search at the tt fit, window 790 to 796 mV, 100 MHz, replicas of 12 ns
proc search {start target s_start s_max} {
    lassign [::capstan::db_controller::fit 0.185 0.010] a b
    dict create a $a b $b centre 0.793 low 0.790 high 0.796 target $target start $start \
        s_start $s_start s_max $s_max period 10e-9 delay 12e-9
}

set tt_row {lsb_max_mV 0.185 lsb_min_mV 0.010 Q0 125 Q1 223 Q2 373 Q3 517}
set wide_row {lsb_max_mV 0.185 lsb_min_mV 0.010 Q0 125 Q1 223 Q2 373 Q3 1100}

# reader
test db_controller-1.1 {the table gives both corners with their codes} {
    set rows [::capstan::db_controller::read_table $cases/db_tpm.txt]
    list [dict keys $rows] [dict get $rows ss_cold lsb_max_mV] [dict get $rows tt Q3]
} {{tt ss_cold} 0.1380 517}

test db_controller-1.2 {a missing table fails} {
    error_of {::capstan::db_controller::read_table $cases/db_tpm_none.txt}
} {CAPSTAN {db_controller: no Q range table tests/cases/db_tpm_none.txt}}

test db_controller-1.3 {a garbled number fails with its line} {
    error_of {::capstan::db_controller::read_table $cases/db_tpm_garbled.txt}
} {CAPSTAN {db_controller: tests/cases/db_tpm_garbled.txt:5: lsb_max_mV "0.13B0" is not a number above 0}}

test db_controller-1.4 {a table without its header fails} {
    error_of {::capstan::db_controller::read_table $cases/db_tpm_no_header.txt}
} {CAPSTAN {db_controller: tests/cases/db_tpm_no_header.txt:3: expected the header line that starts with corner}}

test db_controller-1.5 {a header without Q3 fails} {
    error_of {::capstan::db_controller::read_table $cases/db_tpm_no_column.txt}
} {CAPSTAN {db_controller: tests/cases/db_tpm_no_column.txt:3: the header has no column Q3}}

test db_controller-1.6 {a corner of the spec without a row fails} {
    error_of {::capstan::db_controller::size [spec_of {tt ss_cold ff_hot}] $cases/db_tpm.txt}
} {CAPSTAN {db_controller: tests/cases/db_tpm.txt: no row for corner ff_hot}}

test db_controller-1.7 {a row for a corner outside the spec fails} {
    error_of {::capstan::db_controller::size [spec_of {tt}] $cases/db_tpm.txt}
} {CAPSTAN {db_controller: tests/cases/db_tpm.txt:5: a row for ss_cold, which is not a corner of the spec}}

# cycle model
test db_controller-2.1 {a trip point already in the window holds at the fifth edge} {
    ::capstan::db_controller::cycles [search 125 125 4 4]
} 5

test db_controller-2.2 {a reset release adds its two edges} {
    ::capstan::db_controller::cycles [dict replace [search 125 125 4 4] extra 2]
} 7

test db_controller-2.3 {steps of 128 codes against a window of about 50 never hold} {
    ::capstan::db_controller::cycles [search 125 373 7 7]
} 0

test db_controller-2.4 {the fit gives lsb_max at Q = 0 and lsb_min at Q = 4095} {
    lassign [::capstan::db_controller::fit 0.185 0.010] a b
    list [format %.4f [expr {$a / $b * 1e3}]] [format %.4f [expr {$a / ($b + 4095) * 1e3}]]
} {0.1850 0.0100}

# schedule against the 50-cycle target
test db_controller-3.1 {a table whose best schedule takes 50 cycles passes} {
    set sized [::capstan::db_controller::size [spec_of {tt}] $cases/db_tpm_limit_50.txt]
    dict get $sized worst
} {tt 50}

test db_controller-3.2 {a table whose best schedule takes 51 cycles stops, naming clock} {
    error_of {::capstan::db_controller::size [spec_of {tt}] $cases/db_tpm_limit_51.txt}
} {CAPSTAN {db_controller: the best step schedule (S_START 4, S_MAX 5) takes 51 cycles at tt, above the 50 allowed at spec key clock 100e6}}

# the worst corner, in both orders
test db_controller-4.1 {the wide corner is the worst, second in the table} {
    set best [::capstan::db_controller::schedule [spec_of {tt ss_cold}] [dict create tt $tt_row ss_cold $wide_row]]
    list [lindex [::capstan::corners::worst [dict get $best corners] max] 1] [dict get $best worst] \
        [dict get $best s_start] [dict get $best s_max]
} {ss_cold 48 5 5}

test db_controller-4.2 {the wide corner is the worst, first in the table} {
    set best [::capstan::db_controller::schedule [spec_of {tt ss_cold}] [dict create ss_cold $wide_row tt $tt_row]]
    list [lindex [::capstan::corners::worst [dict get $best corners] max] 1] [dict get $best worst] \
        [dict get $best s_start] [dict get $best s_max]
} {ss_cold 48 5 5}

test db_controller-4.3 {the report names the worst corner and the schedule} {
    set sized [::capstan::db_controller::size [spec_of {tt ss_cold}] $cases/db_tpm.txt]
    set lines [split [string trim [::capstan::db_controller::report $sized]] \n]
    list [lsearch -inline $lines S_START*] [lindex $lines end]
} {{S_START 4 S_MAX 5 BLANK 20 target 50 cycles} {worst cycles 30 at tt}}

cleanupTests
