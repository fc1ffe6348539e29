# Tests of the sign-off benches' warm start, on the schematic netlists of make

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice corners decks} {
    source [file join $root capstan $part.tcl]
}
cd $root
set scratch build/test/benches
set spec [::capstan::spec::read tests/cases/ldo.tcl]

proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list ok $message]
}

# The bench with the models of one corner and the schematic netlists in
# place of signoff's extracted cells. The title line is dropped, as
# signoff does.
proc bench_deck {bench corner {edit {}}} {
    global spec
    set text [::capstan::ngspice::read_text benches/$bench.sp]
    set body [join [lrange [split $text \n] 1 end] \n]
    foreach {old new} $edit {
        if {[string first $old $body] < 0} {
            error "the edit \"$old\" does not apply to benches/$bench.sp"
        }
        set body [string map [list $old $new] $body]
    }
    set includes ""
    foreach cell {fast_loop bias} {
        append includes ".include [file normalize build/ldo/spice/$cell.spice]\n"
    }
    ::capstan::decks::deck "$bench bench" $spec $corner "$includes$body"
}

set figures {code_state held_units overshoot_mv response_ns}

test benches-1.1 {the overshoot warm start holds the code state of 9 mA} -body {
    set values [::capstan::ngspice::run $scratch/overshoot [bench_deck overshoot tt] $figures]
    list [dict get $values code_state] [dict get $values held_units]
} -result {1 1}

# Planted case, not a product switch: the initial conditions turn on one
# unit more than the code state. The step leg of that unit latches it on,
# so the deck must see a mismatch and fail the run.
test benches-1.2 {a warm start that holds one unit too many fails the run} -body {
    set deck [bench_deck overshoot tt {{alterparam state=$&state} {let planted = state + 1
alterparam state=$&planted}}]
    set result [error_of {::capstan::ngspice::run $scratch/planted $deck $figures}]
    regsub {^ngspice: \S+: } [lindex $result 1] "" reason
    list [lindex $result 0] $reason
} -result {CAPSTAN {Error: the warm start holds 2 units but the code state has 1}}

test benches-2.1 {an edit that does not apply stops the test's own deck} -body {
    error_of {bench_deck droop tt {{no such line} {}}}
} -result {NONE {the edit "no such line" does not apply to benches/droop.sp}}

cleanupTests
