# Tests of the crossing runner of the bias generator

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# exit status and the last line of stderr
proc run_crossings {args} {
    set status [catch {exec tclsh capstan/crossings.tcl {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    regsub {\nchild process exited abnormally$} $output "" output
    list $code [lindex [split [string trim $output] \n] end]
}

test crossings-1.1 {a missing netlist fails} {
    run_crossings tests/cases/ldo.tcl build/test/crossings/no_such.spice
} {1 {capstan: crossings: no netlist build/test/crossings/no_such.spice}}

test crossings-1.2 {a garbled worker count is refused} {
    lindex [run_crossings tests/cases/ldo.tcl views/ldo/bias.spice -workers two] 0
} 2

test crossings-1.3 {a missing argument is refused} {
    lindex [run_crossings tests/cases/ldo.tcl] 0
} 2

test crossings-1.4 {a spec that fails to read stops the run} {
    lindex [run_crossings tests/cases/spec_nokit.tcl views/ldo/bias.spice] 0
} 1

cleanupTests
