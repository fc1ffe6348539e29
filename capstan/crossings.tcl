#!/usr/bin/env tclsh
# Bias generator benches at every corner of a spec dict, on a given netlist:
# tclsh capstan/crossings.tcl SPEC NETLIST ?-workers N?

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice corners decks bias} {
    source [file join $root capstan $part.tcl]
}

proc usage {} {
    puts stderr "usage: crossings.tcl SPEC NETLIST ?-workers N?"
    exit 2
}

lassign $argv source netlist
if {[llength $argv] ni {2 4}} usage
set workers 1
if {[llength $argv] == 4} {
    lassign [lrange $argv 2 3] option value
    if {$option ne "-workers" || ![string is integer -strict $value] || $value < 1} usage
    set workers $value
}

cd $root
if {[catch {
    set spec [::capstan::spec::read $source]
    if {![file isfile $netlist]} {
        return -code error -errorcode CAPSTAN "crossings: no netlist $netlist"
    }
    set build [file join build [dict get $spec name]]
    set sizes [source [file join $build sizes.tcl]]
    set corners [::capstan::spec::corners $spec]
    set folder [::capstan::decks::folder $spec crossings bias]

    set jobs {}
    foreach corner $corners {
        lappend jobs [dict create folder [file join $folder dc_$corner] \
            deck [::capstan::bias::bench_deck $spec $corner $netlist $sizes dc] \
            expect [::capstan::bias::figures] seed [dict get $spec mc_seed]]
        lappend jobs [dict create folder [file join $folder startup_$corner] \
            deck [::capstan::bias::bench_deck $spec $corner $netlist $sizes startup] \
            expect {iref_ua settle_ns} seed [dict get $spec mc_seed]]
    }
    set results [::capstan::ngspice::run_all $jobs $workers]

    puts "# Bias generator on [file tail $netlist], dc and startup benches at every corner of $source"
    puts [format "%-12s %8s %8s %8s %8s %9s %8s %10s %10s  %s" \
        corner iref_uA amp_uA tpm_uA dbc_uA error_pct iin_uA start_uA settle_ns verdict]
    set failed 0
    foreach corner $corners {dc startup} $results {
        if {[catch {
            ::capstan::bias::judge [dict create $corner $dc]
            ::capstan::bias::judge [dict create startup_$corner [dict create iref_ua [dict get $startup iref_ua] mirror_error_pct 0]]
        } message]} {
            set verdict "fails: $message"
            incr failed
        } else {
            set verdict meets
        }
        puts [format "%-12s %8.2f %8.2f %8.2f %8.2f %9.2f %8.2f %10.2f %10.1f  %s" $corner \
            [dict get $dc iref_ua] [dict get $dc ib_amp_ua] [dict get $dc ib_tpm_ua] [dict get $dc ib_dbc_ua] \
            [dict get $dc mirror_error_pct] [dict get $dc iin_ua] \
            [dict get $startup iref_ua] [dict get $startup settle_ns] $verdict]
    }
    puts "crossings: $failed of [llength $corners] corners fail a binding row"
    if {$failed > 0} {
        exit 1
    }
} message options]} {
    ::capstan::spec::exit_on $message $options
}
