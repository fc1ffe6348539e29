# Tests of the mixed-signal run of the DB loop

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice corners decks netlist db_controller window mixed} {
    source [file join $root capstan $part.tcl]
}
cd $root
set scratch build/test/mixed
file delete -force $scratch
file mkdir $scratch

proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list ok $message]
}

proc log_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set loop_log {Circuit: * DB loop, mixed signal at tt
No. of Data Rows : 3358
t_on                =  2.631950e-07
ready_on            =  4.901950e-07
cycles = 23
level_held          =  0.000000e+00
q_start = 438
q_held = 150
rh0 = 1
rl0 = 0
Total analysis time (seconds) = 63.7744
}

set window_log {q_high = 167
q_low = 128
}

proc report_of {args} {
    dict merge {q_held 150 q_low 128 q_high 167 rh0 1 rl0 0 cycles 23 model_cycles 25} $args
}

# report of make mixed
test mixed-1.1 {the report of make mixed holds every figure} -body {
    set report [::capstan::mixed::read_report build/ldo/mixed.txt]
    puts "mixed: [join [lmap key {q_start q_held cycles q_low q_high model_cycles cpu_s} {string cat $key " " [dict get $report $key]}] {, }]"
    dict get $report corner
} -result tt

test mixed-1.2 {the held Q lies in the window, by code and by the replicas} -body {
    set report [::capstan::mixed::read_report build/ldo/mixed.txt]
    set problems [::capstan::mixed::judge [dict replace $report cycles 1 model_cycles 1]]
    list [dict get $report in_window] $problems
} -result {1 {}}

test mixed-1.3 {the cycle count lies within 30 % of the cycle model's} -body {
    set report [::capstan::mixed::read_report build/ldo/mixed.txt]
    set count [dict get $report cycles]
    set model [dict get $report model_cycles]
    expr {$model > 0 && abs($count - $model) <= 0.3 * $model}
} -result 1

# reader of the run logs
test mixed-2.1 {a loop log gives its figures} {
    ::capstan::mixed::read_log [log_file loop.log $loop_log] loop
} {cycles 23 q_start 438 q_held 150 rh0 1 rl0 0}

test mixed-2.2 {a loop log without its cycle count fails} {
    error_of {::capstan::mixed::read_log [log_file no_cycles.log [regsub -line {^cycles = .*$} $loop_log {}]] loop}
} {CAPSTAN {mixed: build/test/mixed/no_cycles.log: no value for cycles in the log}}

test mixed-2.3 {a garbled held code fails} {
    error_of {::capstan::mixed::read_log [log_file garbled.log [string map {"q_held = 150" "q_held = 15O"} $loop_log]] loop}
} {CAPSTAN {mixed: build/test/mixed/garbled.log: q_held = 15O is not a number}}

test mixed-2.4 {a code that is no whole number fails} {
    error_of {::capstan::mixed::read_log [log_file fraction.log [string map {"q_held = 150" "q_held = 150.5"} $loop_log]] loop}
} {CAPSTAN {mixed: q_held "150.5" is not a whole number}}

test mixed-2.5 {a replica read that is no logic level fails} {
    error_of {::capstan::mixed::read_log [log_file level.log [string map {"rh0 = 1" "rh0 = 2"} $loop_log]] loop}
} {CAPSTAN {mixed: rh0 2 is not a logic level}}

test mixed-2.6 {a code above 4095 fails} {
    error_of {::capstan::mixed::read_log [log_file top.log [string map {"q_start = 438" "q_start = 4096"} $loop_log]] loop}
} {CAPSTAN {mixed: q_start 4096 is not a code}}

test mixed-2.7 {a missing log fails} {
    error_of {::capstan::mixed::read_log $scratch/none.log loop}
} {CAPSTAN {mixed: build/test/mixed/none.log: no log none.log}}

test mixed-2.8 {an ngspice error in the log fails} {
    error_of {::capstan::mixed::read_log [log_file error.log "Error: no such vector q11\n$loop_log"] loop}
} {CAPSTAN {mixed: build/test/mixed/error.log: Error: no such vector q11}}

test mixed-2.9 {a window log gives both codes} {
    ::capstan::mixed::read_log [log_file window.log $window_log] window
} {q_low 128 q_high 167}

test mixed-2.10 {a window log without q_low fails} {
    error_of {::capstan::mixed::read_log [log_file no_low.log "q_high = 167\n"] window}
} {CAPSTAN {mixed: build/test/mixed/no_low.log: no value for q_low in the log}}

test mixed-2.11 {an empty window fails} {
    error_of {::capstan::mixed::read_log [log_file empty.log "q_high = 127\nq_low = 128\n"] window}
} {CAPSTAN {mixed: CMP0's replicas read in-window at no code (q_low 128, q_high 127)}}

test mixed-2.12 {the analysis time is read from the rusage line} {
    ::capstan::mixed::cpu_time [log_file loop_time.log $loop_log]
} 63.7744

test mixed-2.13 {a log without the rusage line fails} {
    error_of {::capstan::mixed::cpu_time [log_file no_time.log "cycles = 23\n"]}
} {CAPSTAN {mixed: build/test/mixed/no_time.log has no analysis time}}

# verdict
test mixed-3.1 {a hold inside the window within the tolerance passes} {
    ::capstan::mixed::judge [report_of]
} {}

test mixed-3.2 {a hold one code below or above the window fails} {
    list [llength [::capstan::mixed::judge [report_of q_held 127]]] \
        [llength [::capstan::mixed::judge [report_of q_held 168]]] \
        [llength [::capstan::mixed::judge [report_of q_held 128]]] \
        [llength [::capstan::mixed::judge [report_of q_held 167]]]
} {1 1 0 0}

test mixed-3.3 {replicas that do not read in-window at the hold fail} {
    list [::capstan::mixed::judge [report_of rh0 1 rl0 1]] [llength [::capstan::mixed::judge [report_of rh0 0 rl0 0]]]
} {{{the replicas read RH0 1 and RL0 1 at the hold, not in-window}} 1}

test mixed-3.4 {counts just inside and just past 30 % of the model's, both ways} {
    lmap cycles {13 7 14 6} {llength [::capstan::mixed::judge [report_of cycles $cycles model_cycles 10]]}
} {0 0 1 1}

test mixed-3.5 {a model that does not hold fails} {
    ::capstan::mixed::judge [report_of model_cycles 0]
} {{the cycle model does not hold}}

test mixed-3.6 {a report without a count fails} {
    ::capstan::mixed::judge [dict remove [report_of] cycles]
} {{no whole number for cycles}}

test mixed-3.7 {a report file without its window codes fails} {
    set text [join [lmap {key value} [report_of corner tt q_start 438 in_window 1 difference -0.08 s_start 4 s_max 4 cpu_s 62.6] {
        if {$key eq "q_low"} continue
        string cat $key " = " $value
    }] \n]
    error_of {::capstan::mixed::read_report [log_file report.txt $text\n]}
} {CAPSTAN {mixed: build/test/mixed/report.txt has no q_low}}

test mixed-3.8 {a missing report fails} {
    error_of {::capstan::mixed::read_report $scratch/none.txt}
} {CAPSTAN {mixed: no report build/test/mixed/none.txt}}

# cycle model on window codes
proc model {start} {
    set row {lsb_max_mV 0.221 lsb_min_mV 0.010}
    set sized {s_start 4 s_max 4 clock 100e6 replica_delay 12e-9}
    ::capstan::mixed::model_cycles $row $sized $start 128 167
}

test mixed-4.1 {the model holds at the fifth edge from either end of the window} {
    list [model 128] [model 167]
} {5 5}

test mixed-4.2 {one code outside either end takes more edges} {
    expr {[model 127] > 5 && [model 168] > 5}
} 1

test mixed-4.3 {the bench's start code gives a count within the tool's target} {
    set count [model 438]
    expr {$count > 5 && $count <= 50}
} 1

# decks on the netlists of make
set spec [::capstan::spec::read tests/cases/ldo.tcl]
set values [dict create varef 0.8 vdref_l [dict get $spec vdref_l] vdref_h [dict get $spec vdref_h] \
    ib_tpm 4.85e-06 q_start 438 blank 20 period 1e-08 horizon 70]

test mixed-5.1 {the loop deck carries the spec's window, the start code and the controller} {
    set deck [::capstan::mixed::deck $spec tt build/ldo/spice $values]
    list [regexp -line "^\\.param varef=0.8 vdref_l=[dict get $spec vdref_l] vdref_h=[dict get $spec vdref_h] .*q_start=438 " $deck] \
        [regexp -line {^\.model dtd d_cosim .*sim_args=\["db_td.vvp"\]} $deck] \
        [regexp -all -line {^\.include .*/(quantizer|db_replicas)\.spice$} $deck]
} {1 1 2}

test mixed-5.2 {the window deck has the same circuit, with Q from sources and no controller} {
    set deck [::capstan::mixed::window_deck $spec tt build/ldo/spice $values]
    list [regexp -all -line {^vq\d+ q\d+ 0 0$} $deck] [regexp -line {d_cosim|adc_bridge|dac_bridge|^tran } $deck] \
        [regexp -line {^xr vin 0 vtb vtbn dref_h dref_l en rh0 } $deck] [regexp -line {^ven en 0 } $deck]
} {12 0 1 1}

cleanupTests
