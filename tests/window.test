# Tests of the DB window: margins, the least margin, the best DREF pair, the bias reader and the sweep

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice corners decks netlist comparators tpm window} {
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

# VDREF 790 to 796 mV against 800 mV: the top margin is 2 mV less the
# offset to the high replica, the bottom margin of CMPk is the offset to the
# low replica plus the wide step less 15 mV, and the opening is 6 mV plus
# the difference of the two offsets
set window_spec [dict create vdref_l 0.790 vdref_h 0.796]

# Trip points in V; every comparator at 780 mV with both replicas on it and
# every leg 30 mV up, unless given
proc values {args} {
    set values {q 100}
    foreach index {0 1 2 3} {
        dict set values comp$index 0.780
        dict set values high$index 0.780
        dict set values low$index 0.780
    }
    foreach index {0 1 2} {
        dict set values leg$index 0.810
    }
    dict merge $values $args
}

proc margin {values comparator name} {
    set rows [::capstan::window::margins $::window_spec $values 0.800]
    format %.2f [expr {[dict get $rows $comparator $name] * 1e3}]
}

# margins just past each limit
test window-1.1 {an offset 0.01 mV under the top margin passes} {
    margin [values high0 [expr {0.780 - 0.00199}]] CMP0 top_margin
} 0.01

test window-1.2 {an offset 0.01 mV over the top margin fails} {
    margin [values high0 [expr {0.780 - 0.00201}]] CMP0 top_margin
} -0.01

test window-1.3 {a wide step 0.01 mV above the bottom margin passes} {
    margin [values leg0 [expr {0.780 + 0.01501}]] CMP1 bottom_margin
} 0.01

test window-1.4 {a wide step 0.01 mV below the bottom margin fails} {
    margin [values leg0 [expr {0.780 + 0.01499}]] CMP1 bottom_margin
} -0.01

test window-1.5 {replicas 5.99 mV apart leave the window open} {
    margin [values high2 [expr {0.780 + 0.00299}] low2 [expr {0.780 - 0.003}]] CMP2 open
} 0.01

test window-1.6 {replicas 6.01 mV apart close the window} {
    margin [values high2 [expr {0.780 + 0.00301}] low2 [expr {0.780 - 0.003}]] CMP2 open
} -0.01

test window-1.7 {CMP0 has no comparator above it, so no bottom margin} {
    dict exists [::capstan::window::margins $window_spec [values] 0.800] CMP0 bottom_margin
} 0

test window-1.8 {the effective window is the DREF pair moved by each offset} {
    set rows [::capstan::window::margins $window_spec [values comp3 0.7805 high3 0.779 low3 0.781] 0.800]
    lmap name {top bottom} {format %.2f [expr {[dict get $rows CMP3 $name] * 1e3}]}
} {797.50 789.50}

# least margin over places
test window-2.1 {the least margin is found with the worse place first} {
    set table [dict create tt/1 [values high1 0.777] tt/2 [values high1 0.779]]
    set result [::capstan::window::judge $window_spec $table 0.800]
    list [format %.2f [expr {[dict get $result value] * 1e3}]] [dict get $result where]
} {-1.00 {tt/1, CMP1, top}}

test window-2.2 {the least margin is found with the worse place last} {
    set table [dict create tt/2 [values high1 0.779] tt/1 [values high1 0.777]]
    set result [::capstan::window::judge $window_spec $table 0.800]
    list [format %.2f [expr {[dict get $result value] * 1e3}]] [dict get $result where]
} {-1.00 {tt/1, CMP1, top}}

test window-2.3 {a place without a replica trip point fails} {
    set values [values]
    dict unset values low2
    error_of {::capstan::window::judge $window_spec [dict create ss_cold/4 $values] 0.800}
} {CAPSTAN {window: ss_cold/4: no low2}}

test window-2.4 {a garbled trip point fails} {
    error_of {::capstan::window::judge $window_spec [dict create ff_hot [values leg1 0.8x1]] 0.800}
} {CAPSTAN {window: ff_hot: leg1 "0.8x1" is not a number}}

# best DREF pair. By hand: the top margin is 794 mV less VDREF_H (offset
# 4 mV at tt/1), the bottom margin VDREF_L less 787 mV (wide step 18 mV at
# tt/2) and the opening is the width, so 7 mV = 3 w and every margin is 2.333 mV.
test window-3.1 {the best pair makes all three margins equal} {
    set table [dict create tt/1 [values high0 0.776 low0 0.781] tt/2 [values leg0 0.798]]
    set best [::capstan::window::best $window_spec $table 0.800]
    set spec [dict create vdref_l [dict get $best vdref_l] vdref_h [dict get $best vdref_h]]
    set result [::capstan::window::judge $spec $table 0.800]
    list [format %.3f [expr {[dict get $best margin] * 1e3}]] [format %.3f [expr {[dict get $result value] * 1e3}]]
} {2.333 2.333}

# bias currents
test window-4.1 {IB_TPM reads for every corner, in A} {
    set currents [::capstan::window::read_currents $cases/window_bias.txt]
    list [dict size $currents] [dict get $currents ss_cold] [dict get $currents ff_hot]
} {10 3.16e-6 7.87e-6}

test window-4.2 {a missing bias table fails} {
    error_of {::capstan::window::read_currents build/test/window/no_bias.txt}
} {CAPSTAN {window: no bias current table build/test/window/no_bias.txt}}

test window-4.3 {a garbled current fails} {
    error_of {::capstan::window::read_currents $cases/window_bias_garbled.txt}
} {CAPSTAN {window: tests/cases/window_bias_garbled.txt:6: IB_TPM "3.1x" of ss_cold is not a current}}

test window-4.4 {a table without an IB_TPM column fails} {
    error_of {::capstan::window::read_currents $cases/window_bias_no_column.txt}
} {CAPSTAN {window: tests/cases/window_bias_no_column.txt:4: the header has no IB_TPM column}}

test window-4.5 {a corner the bias table does not give stops the draw} {
    set spec [::capstan::spec::read $cases/ldo.tcl]
    error_of {::capstan::window::table $spec {} {tt 4.85e-6} 1}
} {CAPSTAN {window: the bias current table has no IB_TPM for ss_cold}}

# Sign-off runs the benches as written, so their window must be the spec's
test window-4.6 {the sign-off benches carry the references of the spec case} {
    set spec [::capstan::spec::read $cases/ldo.tcl]
    set wrong {}
    foreach bench {trips droop overshoot} {
        set channel [open benches/$bench.sp]
        set text [read $channel]
        close $channel
        foreach key {varef vdref_l vdref_h} {
            if {![regexp -line "^\\.param .*\\m$key=(\\S+)" $text -> value] || $value != [dict get $spec $key]} {
                lappend wrong $bench/$key
            }
        }
    }
    set wrong
} {}

# The sweep's trip points against operating points. At tt without mismatch,
# CMP0's effective trip point and that of its high replica are found again
# by bisection of VOUT with single operating points, on the same circuit
# at the Q that the sweep deck found. The sweep's 1 mV points, read by
# linear interpolation, came within 0.02 and 0.13 mV of the bisection.
test window-5.1 {sweep and bisection agree within 0.25 mV} -body {
    set spec [::capstan::spec::read $cases/ldo.tcl]
    dict set spec name window_test
    set sizes [source build/ldo/sizes.tcl]
    set current [dict get [::capstan::window::read_currents build/ldo/bias.txt] tt]
    set deck [::capstan::window::deck $spec tt $sizes $current 0]
    set swept [::capstan::ngspice::run build/window_test/sweep $deck [::capstan::window::expect]]
    set code [expr {int([dict get $swept q])}]

    set bisection ""
    foreach node {a0 xr.xh0} name {comp0 high0} {
        append bisection "let low = [dict get $swept comp0] - 0.008\nlet high = [dict get $swept comp0] + 0.008\n"
        foreach step {1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
            append bisection "let middle = (low + high)/2\nalter vout dc=\$&middle\nop\n"
            append bisection "if v($node) > vdd/2\nlet low = middle\nelse\nlet high = middle\nend\n"
        }
        append bisection "let found = (low + high)/2\necho $name = \$&found\n"
    }
    set start [string first "alter vout dc=" $deck]
    set stop [string first ".endc" $deck]
    set code_lines [::capstan::tpm::code_lines $code {$&vdd}]
    set probe "[string range $deck 0 $start-1]$code_lines\n$bisection[string range $deck $stop end]"
    set found [::capstan::ngspice::run build/window_test/bisection $probe {comp0 high0}]
    lmap name {comp0 high0} {
        expr {abs([dict get $found $name] - [dict get $swept $name]) < 0.25e-3}
    }
} -result {1 1}

cleanupTests
