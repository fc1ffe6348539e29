#!/usr/bin/env tclsh
# capstan: sizes, tiles and checks the LDO from a spec dict

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice corners decks netlist power bias comparators tpm units audit check} {
    source [file join $root capstan $part.tcl]
}

proc usage {} {
    puts stderr "usage: capstan.tcl size|tile|check SPEC ?-workers N?"
    exit 2
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc size {spec source workers} {
    global root
    set build [file join build [dict get $spec name]]
    set straps [::capstan::power::read_straps [file join $root layout straps.tcl]]

    puts "capstan: power unit"
    set power [::capstan::power::size $spec $straps $workers]
    set power_report [::capstan::power::report $power]
    puts -nonewline $power_report

    # the bias generator sets the pull-down current of every comparator
    puts "capstan: bias generator"
    set bias [::capstan::bias::size $spec $workers [dict get $::capstan::comparators::design pulldown_current]]
    puts -nonewline [dict get $bias report]
    set currents [bias_currents [dict get $bias currents]]

    # the replica and the split of Q first, so that the comparator decks place VTB through Q
    puts "capstan: trip-point modulator"
    set tpm [::capstan::tpm::size $spec [dict get $::capstan::comparators::design first_count] $currents $workers]

    puts "capstan: comparators"
    set comparators [::capstan::comparators::size $spec $workers $currents [dict get $tpm sizes]]
    set sizes [dict create power_slices [dict get $power slices]]
    foreach key {cmp_p cmp_n cmp_x} {
        dict set sizes $key [dict get $comparators $key]
    }

    puts "capstan: range of Q"
    set sizes [dict merge $sizes [dict get $tpm sizes]]
    set tpm [::capstan::tpm::check_range $spec $tpm $sizes $currents $workers]

    # views first, then the trips bench on the written netlist
    set staging [file join $build staging]
    file delete -force $staging
    ::capstan::netlist::write $sizes [file join $staging spice] $source
    ::capstan::bias::write [dict get $bias sizes] [file join $staging spice] $source
    set table [::capstan::comparators::table $spec [file join $staging spice quantizer.spice] $workers]
    set trips_report [::capstan::comparators::report $comparators $table]
    puts -nonewline $trips_report
    set tpm_report [::capstan::tpm::report $spec $tpm [::capstan::comparators::codes $table]]
    puts -nonewline $tpm_report

    file delete -force [file join $build spice]
    file mkdir $build
    file rename [file join $staging spice] [file join $build spice]
    file delete -force $staging
    ::capstan::netlist::write_sizes [dict merge $sizes [dict get $bias sizes]] [file join $build sizes.tcl] $source
    write_text [file join $build power.txt] $power_report
    write_text [file join $build trips.txt] $trips_report
    write_text [file join $build tpm.txt] $tpm_report
    write_text [file join $build bias.txt] [dict get $bias report]
    write_text [file join $build bias_operating.txt] [dict get $bias operating]
}

# Bias current into VTBN at each corner: the IB_TPM output of the bias generator
proc bias_currents {outputs} {
    set currents {}
    dict for {corner row} $outputs {
        dict set currents $corner [dict get $row ib_tpm]
    }
    return $currents
}

proc tile {spec} {
    global env
    set build [file join build [dict get $spec name]]
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(BUILD) $build
    foreach script {layout/tile.tcl layout/bias.tcl} {
        exec magic -dnull -noconsole -rcfile $rc $script < /dev/null >@ stdout 2>@ stderr
    }
}

# Trip points at every corner from the sizing run, and over the mismatch
# draw at tt; a failed invariant stops make unless signoff/pending lists it.
proc check {spec source workers} {
    global root
    set build [file join build [dict get $spec name]]
    set netlist [file join $build spice quantizer.spice]
    if {![file isfile $netlist]} {
        return -code error -errorcode CAPSTAN "check: no $netlist, run the size step first"
    }
    set corners [::capstan::spec::corners $spec]
    set typical tt
    if {$typical ni $corners} {
        return -code error -errorcode CAPSTAN "check: the mismatch draw runs at $typical, which is not a corner of the spec"
    }

    # trip points
    set trips [::capstan::check::read_trips [file join $build trips.txt]]
    foreach corner $corners {
        if {![dict exists $trips $corner]} {
            return -code error -errorcode CAPSTAN "check: [file join $build trips.txt] has no rows for $corner"
        }
    }
    foreach place [dict keys $trips] {
        if {$place ni $corners} {
            return -code error -errorcode CAPSTAN "check: [file join $build trips.txt] has rows for $place, which is not a corner of the spec"
        }
    }
    set samples [dict get $spec mc_runs]
    set seed [dict get $spec mc_seed]
    puts "capstan: mismatch draw, $samples samples at $typical"
    set table [::capstan::comparators::mismatch_table $spec $netlist $typical $workers]
    set drawn [file join $build trips_mismatch.txt]
    write_text $drawn "# Trips bench over $samples mismatch samples at $typical. Place $typical/N is sample N, run with seed [expr {$seed - 1}] + N.\n[::capstan::comparators::rows $table]"
    set trips [dict merge $trips [::capstan::check::read_trips $drawn]]

    # invariants
    set count [llength $corners]
    set results [dict create \
        monotonic_trips [::capstan::check::monotonic $trips] \
        assist_peak [::capstan::check::assist_peak {}] \
        identical_units [::capstan::check::units [file join $build mag power_stage.mag] [file join $root cells punit_slice.mag]] \
        dref_below_varef [::capstan::check::dref [dict get $spec varef] [dict get $spec vdref_l] [dict get $spec vdref_h]] \
        db_window [::capstan::check::db_window]]
    set counts [dict create monotonic_trips [list $count $samples] assist_peak [list $count $samples] \
        identical_units {- -} dref_below_varef [list $count -] db_window [list $count $samples]]
    set report [::capstan::check::report $source $results $counts]
    write_text [file join $build invariants.txt] $report
    puts -nonewline $report

    # listed misses
    set items [::capstan::check::listed [file join $root signoff pending]]
    set failed 0
    set listed 0
    dict for {name result} $results {
        set status [dict get $result status]
        if {$status eq "pass"} {
            continue
        }
        set line "$status, [dict get $result worst], [dict get $result where]"
        if {[::capstan::check::is_listed $name $items]} {
            incr listed
            puts "capstan: invariant $name is a listed miss ($line)"
        } else {
            incr failed
            puts "capstan: invariant $name fails with no row in signoff/pending ($line)"
        }
    }
    puts "capstan: invariants [expr {[dict size $results] - $failed - $listed}] pass, $listed listed misses, $failed failed"
    return [expr {$failed == 0}]
}

set arguments $argv
if {[llength $arguments] < 2} usage
lassign $arguments command source
set workers 1
foreach {option value} [lrange $arguments 2 end] {
    switch -- $option {
        -workers {
            if {![string is integer -strict $value] || $value < 1} usage
            set workers $value
        }
        default usage
    }
}

cd $root
if {[catch {
    set spec [::capstan::spec::read $source]
    switch -- $command {
        size {size $spec $source $workers}
        tile {tile $spec}
        check {
            if {![check $spec $source $workers]} {
                exit 1
            }
        }
        default usage
    }
} message options]} {
    ::capstan::spec::exit_on $message $options
}
