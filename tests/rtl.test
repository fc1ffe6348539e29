# Tests of the DB controller and transient detector in Verilog

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice corners db_controller} {
    source [file join $root capstan $part.tcl]
}
cd $root
set folder build/test/rtl
set cases {first_step second_step step_in_blanking step_down matched_load start_low slow_replicas reset_warm}

# The bench runs once, with the schedule that the tool picks from the Q
# range table of make, the references of the spec case and the LSB effects
# and state-0 code at tt, and every test reads its log. A bench that cannot
# be built or run fails every test.
proc run_bench {} {
    global folder
    set spec [::capstan::spec::read tests/cases/ldo.tcl]
    set sized [::capstan::db_controller::size $spec build/ldo/tpm.txt]
    file delete -force $folder
    file mkdir $folder
    set parameters {}
    foreach {name key} {S_START s_start S_MAX s_max BLANK blank} {
        lappend parameters -Ptb_db_td.$name=[dict get $sized $key]
    }
    foreach {name key} {VDREF_H vdref_h VDREF_L vdref_l VAREF varef} {
        lappend parameters -Ptb_db_td.$name=[dict get $spec $key]
    }
    set typical [dict get [::capstan::db_controller::read_table build/ldo/tpm.txt] tt]
    foreach {name key} {LSB_MAX_MV lsb_max_mV LSB_MIN_MV lsb_min_mV Q_CENTRE Q0} {
        lappend parameters -Ptb_db_td.$name=[dict get $typical $key]
    }
    exec iverilog -g2005 {*}$parameters -o $folder/tb_db_td.vvp rtl/db_td.v rtl/tb_db_td.v 2>@1
    set log [exec timeout 600 vvp -n $folder/tb_db_td.vvp 2>@1]
    set channel [open $folder/bench.log w]
    puts $channel $log
    close $channel
    return $log
}

set bench_problem ""
if {[catch {run_bench} bench_log]} {
    set bench_problem [lindex [split $bench_log \n] 0]
    set bench_log ""
}

proc bench_lines {pattern} {
    if {$::bench_problem ne ""} {
        error "the bench did not run: $::bench_problem"
    }
    lsearch -all -inline -regexp [split $::bench_log \n] $pattern
}

# verdict of one case, with its cycle count printed
proc verdict {name} {
    set lines [bench_lines "^case $name "]
    if {[llength $lines] != 1} {
        error "the bench printed [llength $lines] lines for case $name"
    }
    if {![regexp {^case \S+ cycles (\d+) ready (\S+) held_trip_mV (\S+) window (\S+)$} [lindex $lines 0] -> cycles ready trip window]} {
        error "garbled case line: [lindex $lines 0]"
    }
    puts "rtl: $name cycles $cycles ready $ready held_trip_mV $trip"
    return $window
}

set index 0
foreach name $cases {
    incr index
    test rtl-1.$index "case $name ends with ready high and the held trip point in the window" \
        -body [list verdict $name] -result PASS
}

test rtl-1.9 {the bench runs every case and ends by itself} -body {
    list [llength [bench_lines {^case }]] [bench_lines {passed, \d+ failed$}]
} -result [list [llength $cases] {{8 passed, 0 failed}}]

# Every search of first_step, run through the tool's cycle model from the
# same start code towards the code of the comparator that it placed, with
# the bench's fit of the tt row and its replica delay
test rtl-2.1 {the cycle model gives first_step's count within 30 %} -body {
    set header [lindex [bench_lines {^bench }] 0]
    if {![regexp {S_START (\d+) S_MAX (\d+) .* lsb_mV (\S+) (\S+) replica_ns (\S+) .* state_codes (\d+) } $header -> \
            s_start s_max lsb_max lsb_min replica code0]} {
        error "garbled bench header: $header"
    }
    lassign [::capstan::db_controller::fit $lsb_max $lsb_min] a b
    set predicted 0
    foreach line [bench_lines {^search first_step }] {
        regexp {start (\d+) held \d+ comparator (\d) cycles} $line -> start comparator
        set target [expr {$b * (exp($comparator * 0.010 / $a + log(1.0 + $code0 / $b)) - 1.0)}]
        set search [dict create a $a b $b centre 0.793 low 0.790 high 0.796 target $target start $start \
            s_start $s_start s_max $s_max period 10e-9 delay [expr {$replica * 1e-9}]]
        set count [::capstan::db_controller::cycles $search]
        if {$count == 0} {
            error "the cycle model does not hold from $start towards CMP$comparator"
        }
        incr predicted $count
    }
    regexp {cycles (\d+)} [lindex [bench_lines {^case first_step }] 0] -> cycles
    puts "rtl: first_step cycles $cycles in the bench, $predicted from the cycle model"
    expr {$predicted > 0 && abs($cycles - $predicted) <= 0.3 * $predicted}
} -result 1

cleanupTests
