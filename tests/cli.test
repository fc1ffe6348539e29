# Tests of the command line: narrow rebuilds for the fault entries

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root capstan spec.tcl]
cd $root
set scratch build/test/cli

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# exit status and last line of one capstan command
proc capstan {args} {
    set status 0
    if {[catch {exec tclsh capstan/capstan.tcl {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            set status crashed
        }
    }
    regsub {\nchild process exited abnormally$} $output "" output
    list $status [lindex [split [string trim $output] \n] end]
}

# the spec case under another name, so that nothing in build/ldo is touched
set spec [::capstan::spec::read tests/cases/ldo.tcl]
set renamed $scratch/cli_spec.tcl
write_file $renamed [list dict create {*}[dict replace $spec name cli_test]]

test cli-1.1 {netlist without written sizes stops with one line} -setup {
    file delete -force build/cli_test
} -body {
    capstan netlist $renamed
} -result {1 {capstan: netlist: no build/cli_test/sizes.tcl, run the size step first}}

test cli-1.2 {netlist with garbled sizes stops} -setup {
    write_file build/cli_test/sizes.tcl "dict create power_slices 19 cmp_p"
} -body {
    lindex [capstan netlist $renamed] 0
} -cleanup {
    file delete -force build/cli_test
} -result 1

test cli-2.1 {tile names a missing script} -body {
    capstan tile $renamed -scripts {tile nokit}
} -result {1 {capstan: tile: no tiling script layout/nokit.tcl}}

test cli-2.2 {tile with no script stops} -body {
    capstan tile $renamed -scripts {}
} -result {1 {capstan: tile: no tiling script named}}

test cli-3.1 {a sample count that is not a count is a usage error} -body {
    lindex [capstan check $renamed -samples x] 0
} -result 2

test cli-3.2 {a negative sample count is a usage error} -body {
    lindex [capstan check $renamed -samples -1] 0
} -result 2

test cli-3.3 {-samples belongs to check alone} -body {
    lindex [capstan netlist $renamed -samples 0] 0
} -result 2

test cli-3.4 {-scripts belongs to tile alone} -body {
    lindex [capstan check $renamed -scripts tile] 0
} -result 2

test cli-3.5 {check with no sizing stops before any draw} -setup {
    file delete -force build/cli_test
} -body {
    capstan check $renamed -samples 0
} -result {1 {capstan: check: no build/cli_test/spice/quantizer.spice, run the size step first}}

cleanupTests
