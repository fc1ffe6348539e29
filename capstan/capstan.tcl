#!/usr/bin/env tclsh
# capstan: sizes, tiles and checks the LDO from a spec dict

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice corners decks netlist power drivers bias comparators tpm db_controller output_cap quiescent units audit check droop window mixed} {
    source [file join $root capstan $part.tcl]
}

proc usage {} {
    puts stderr "usage: capstan.tcl size|netlist|mixed SPEC ?-workers N?"
    puts stderr "       capstan.tcl check SPEC ?-workers N? ?-samples N?"
    puts stderr "       capstan.tcl tile SPEC ?-scripts NAMES?"
    puts stderr "       capstan.tcl droop SPEC ?FOLDER?"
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

    puts "capstan: drivers"
    set drivers [::capstan::drivers::size $spec [dict get $power slices] $workers]
    set drivers_report [::capstan::drivers::report $drivers]
    puts -nonewline $drivers_report

    # The bias generator sets the pull-down current of every comparator, and
    # CMP0's delay to its unit's gate sets how many mirror units it takes.
    puts "capstan: bias generator"
    set bias [::capstan::bias::size $spec $workers [dict get $::capstan::comparators::design pulldown_current]]
    puts "capstan: comparator speed"
    set speed [::capstan::comparators::speed $spec $bias [dict get $power slices] [dict get $drivers stages] $workers]
    foreach line [dict get $speed log] {
        puts "capstan: $line"
    }
    set bias [::capstan::bias::with_tpm $spec $bias [dict get $speed count] $workers]
    puts -nonewline [dict get $bias report]
    set currents [bias_currents [dict get $bias currents]]

    puts "capstan: output capacitor"
    set cap [::capstan::output_cap::size $spec]
    set cap_sizes [dict create cap_units [dict get $cap count]]
    set cap_report [::capstan::output_cap::report $spec $cap]
    puts -nonewline $cap_report

    # the replica and the split of Q first, so that the comparator decks place VTB through Q
    puts "capstan: trip-point modulator"
    set tpm [::capstan::tpm::size $spec [dict get $::capstan::comparators::design first_count] $currents $workers]

    puts "capstan: comparators"
    set comparators [::capstan::comparators::size $spec $workers $currents [dict get $tpm sizes]]
    set sizes [dict create power_slices [dict get $power slices] drv_stages [dict get $drivers stages]]
    foreach key {cmp_p cmp_n cmp_x} {
        dict set sizes $key [dict get $comparators $key]
    }
    dict set sizes dbr_switch [dict get $::capstan::comparators::design replica_switches]
    dict set sizes dbr_buffer [dict get $::capstan::comparators::design replica_buffers]

    puts "capstan: range of Q"
    set sizes [dict merge $sizes [dict get $tpm sizes]]
    set tpm [::capstan::tpm::check_range $spec $tpm $sizes $currents $workers]

    # views first, then the trips bench on the written netlist
    set staging [file join $build staging]
    file delete -force $staging
    write_views [dict merge $sizes [dict get $bias sizes] $cap_sizes] [file join $staging spice] $source
    set table [::capstan::comparators::table $spec [file join $staging spice quantizer.spice] $workers]
    set trips_report [::capstan::comparators::report $comparators $table]
    puts -nonewline $trips_report
    set tpm_report [::capstan::tpm::report $spec $tpm [::capstan::comparators::codes $table]]
    puts -nonewline $tpm_report
    set gain [expr {double([dict get $::capstan::comparators::design pulldown_count]) / [dict get $::capstan::tpm::design diode_count]}]
    set quiescent [::capstan::quiescent::size $table [dict get $bias currents] [dict get $drivers table] $gain]
    set quiescent_report [::capstan::quiescent::report $quiescent]
    puts -nonewline $quiescent_report

    file delete -force [file join $build spice]
    file mkdir $build
    file rename [file join $staging spice] [file join $build spice]
    file delete -force $staging
    ::capstan::netlist::write_sizes [dict merge $sizes [dict get $bias sizes] $cap_sizes] [file join $build sizes.tcl] $source
    write_text [file join $build power.txt] $power_report
    write_text [file join $build drivers.txt] $drivers_report
    write_text [file join $build speed.txt] [speed_report $speed [dict get $bias currents]]
    write_text [file join $build trips.txt] $trips_report
    write_text [file join $build tpm.txt] $tpm_report
    write_text [file join $build bias.txt] [dict get $bias report]
    write_text [file join $build bias_operating.txt] [dict get $bias operating]
    write_text [file join $build output_cap.txt] $cap_report
    write_text [file join $build quiescent.txt] $quiescent_report

    # step schedule of the DB controller from the Q range table just written
    puts "capstan: DB controller"
    set db_controller [::capstan::db_controller::size $spec [file join $build tpm.txt]]
    set db_report [::capstan::db_controller::report $db_controller]
    puts -nonewline $db_report
    write_text [file join $build db_controller.txt] $db_report
}

# Netlists of every cell from one dict of sizes
proc write_views {sizes folder source} {
    ::capstan::netlist::write $sizes $folder $source
    ::capstan::bias::write $sizes $folder $source
    ::capstan::output_cap::write $sizes $folder $source
    ::capstan::netlist::write_fast_loop $folder $source
}

# After a change to build/NAME/sizes.tcl (a planted fault, a hand edit),
# the netlists and the trip points at the sizing corners are written again
# from it. Nothing is sized.
proc netlist {spec source workers} {
    set build [file join build [dict get $spec name]]
    set path [file join $build sizes.tcl]
    if {![file isfile $path]} {
        return -code error -errorcode CAPSTAN "netlist: no $path, run the size step first"
    }
    set sizes [source $path]
    set staging [file join $build staging]
    file delete -force $staging
    write_views $sizes [file join $staging spice] $source

    puts "capstan: trip points from $path"
    set table [::capstan::comparators::table $spec [file join $staging spice quantizer.spice] $workers]
    set comparators [dict create log [list "trip points written again from $path, nothing sized"]]
    foreach key {cmp_p cmp_n cmp_x} {
        dict set comparators $key [dict get $sizes $key]
    }
    set trips_report [::capstan::comparators::report $comparators $table]
    puts -nonewline $trips_report

    file delete -force [file join $build spice]
    file rename [file join $staging spice] [file join $build spice]
    file delete -force $staging
    write_text [file join $build trips.txt] $trips_report
}

proc speed_report {speed currents} {
    set text "# Comparator speed: CMP0 and its driver on one unit, VOUT falling at the step's slew into C_O\n"
    foreach line [dict get $speed log] {
        append text "# $line\n"
    }
    lassign [dict get $speed delay] delay corner
    append text [format "chosen %d units, slowest delay %.2f ns at %s\n" [dict get $speed count] [expr {$delay * 1e9}] $corner]
    append text [format "%-12s %10s %14s\n" corner IB_TPM_uA pulldown_uA]
    set gain [expr {double([dict get $::capstan::comparators::design pulldown_count]) / [dict get $::capstan::tpm::design diode_count]}]
    dict for {corner row} $currents {
        append text [format "%-12s %10.2f %14.2f\n" $corner [expr {[dict get $row ib_tpm] * 1e6}] [expr {[dict get $row ib_tpm] * $gain * 1e6}]]
    }
    return $text
}

# Bias current into VTBN at each corner: the IB_TPM output of the bias generator
proc bias_currents {outputs} {
    set currents {}
    dict for {corner row} $outputs {
        dict set currents $corner [dict get $row ib_tpm]
    }
    return $currents
}

proc tile {spec scripts} {
    global env root
    set build [file join build [dict get $spec name]]
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(BUILD) $build
    if {[llength $scripts] == 0} {
        return -code error -errorcode CAPSTAN "tile: no tiling script named"
    }
    foreach name $scripts {
        if {![file isfile [file join $root layout $name.tcl]]} {
            return -code error -errorcode CAPSTAN "tile: no tiling script layout/$name.tcl"
        }
    }
    foreach name $scripts {
        exec magic -dnull -noconsole -rcfile $rc layout/$name.tcl < /dev/null >@ stdout 2>@ stderr
    }
}

# Trip points at every corner from the sizing run, and over the mismatch
# draw at tt; a failed invariant stops make unless signoff/pending lists it.
proc check {spec source workers {samples ""}} {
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
    if {$samples eq ""} {
        set samples [dict get $spec mc_runs]
    }
    dict set spec mc_runs $samples
    set seed [dict get $spec mc_seed]
    set drawn [file join $build trips_mismatch.txt]
    file delete $drawn
    if {$samples > 0} {
        puts "capstan: mismatch draw, $samples samples at $typical"
        set table [::capstan::comparators::mismatch_table $spec $netlist $typical $workers]
        write_text $drawn "# Trips bench over $samples mismatch samples at $typical. Place $typical/N is sample N, run with seed [expr {$seed - 1}] + N.\n[::capstan::comparators::rows $table]"
        set trips [dict merge $trips [::capstan::check::read_trips $drawn]]
    } else {
        puts "capstan: no mismatch draw, the trip points of the sizing corners only"
    }

    # DB window over the draw at every corner
    puts "capstan: DB window, $samples samples at [llength $corners] corners"
    set sizes [source [file join $build sizes.tcl]]
    set currents [::capstan::window::read_currents [file join $build bias.txt]]
    set window [::capstan::window::table $spec $sizes $currents $workers]
    set regulated [dict get $spec varef]
    write_text [file join $build window.txt] [::capstan::window::report $spec $window $regulated]

    # invariants
    set count [llength $corners]
    set results [dict create \
        monotonic_trips [::capstan::check::monotonic $trips] \
        assist_peak [::capstan::check::assist_peak {}] \
        identical_units [::capstan::check::units [file join $build mag power_stage.mag] [file join $root cells punit_slice.mag]] \
        dref_below_varef [::capstan::check::dref [dict get $spec varef] [dict get $spec vdref_l] [dict get $spec vdref_h]] \
        db_window [::capstan::check::db_window $spec $window $regulated]]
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

# Droop estimate over the sign-off runs of the droop bench. The report is
# written before a failure is raised, and a stale one is removed first so
# that a run that stops early leaves none behind.
proc droop {spec source folder} {
    set path [file join build [dict get $spec name] droop.txt]
    file delete -force $path
    set result [::capstan::droop::report $spec $source $folder]
    puts -nonewline [dict get $result text]
    write_text $path [dict get $result text]
    set failed [dict get $result failed]
    if {[llength $failed] > 0} {
        lassign $::capstan::droop::bounds low high
        set ratios [lmap corner $failed {
            format "%s %.3f" $corner [dict get $result rows $corner ratio]
        }]
        return -code error -errorcode CAPSTAN \
            "droop: simulated droop outside $low to $high times the estimate at [join $ratios {, }]"
    }
}

set arguments $argv
if {[llength $arguments] < 2} usage
lassign $arguments command source
set workers 1
set samples ""
set scripts {tile bias output_cap drivers db_replicas fast_loop}
set folder [file join build signoff ldo spec droop]
if {$command eq "droop"} {
    if {[llength $arguments] > 3} usage
    if {[llength $arguments] == 3} {
        set folder [lindex $arguments 2]
    }
    set arguments [lrange $arguments 0 1]
}
foreach {option value} [lrange $arguments 2 end] {
    switch -- $option {
        -workers {
            if {![string is integer -strict $value] || $value < 1} usage
            set workers $value
        }
        -samples {
            if {$command ne "check" || ![regexp {^(0|[1-9]\d*)$} $value]} usage
            set samples $value
        }
        -scripts {
            if {$command ne "tile"} usage
            set scripts $value
        }
        default usage
    }
}

cd $root
if {[catch {
    set spec [::capstan::spec::read $source]
    switch -- $command {
        size {size $spec $source $workers}
        tile {tile $spec $scripts}
        netlist {netlist $spec $source $workers}
        droop {droop $spec $source $folder}
        mixed {::capstan::mixed::check $spec $workers}
        check {
            if {![check $spec $source $workers $samples]} {
                exit 1
            }
        }
        default usage
    }
} message options]} {
    ::capstan::spec::exit_on $message $options
}
