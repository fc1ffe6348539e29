# Comparators CMP0 to CMP3 and their step legs, sized by bisection on DC sweeps

namespace eval ::capstan::comparators {
    # The first bias current is only a starting point for the bias
    # generator. The pull-down current is then set by the delay from VOUT
    # crossing CMP0's trip point to its unit's gate at VIN/2, with VOUT
    # falling at the step's slew into C_O. Five mirror units gave a 2.6 ns
    # delay here and a droop of 131 mV at ss_cold in a schematic run of the
    # whole fast loop, under the aim of 135 mV. Above eight units the sense
    # devices leave weak inversion and the comparator stops working.
    variable design {
        first_count 12
        pulldown_count 4
        pulldown_current 4e-6
        most_legs 4
        delay_target 2.6e-9
        most_units 8
        replica_switches 8
        replica_buffers 4
    }
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Leaf instances of one comparator
proc ::capstan::comparators::instances {index output leg sense pulldown legs} {
    set lines {}
    for {set j 0} {$j < $sense} {incr j} {
        lappend lines "xp${index}_$j vout vtb $output cmp_p"
    }
    for {set j 0} {$j < $pulldown} {incr j} {
        lappend lines "xn${index}_$j $output vtbn 0 cmp_n"
    }
    for {set j 0} {$j < $legs} {incr j} {
        lappend lines "xx${index}_$j $output vtbn $leg 0 cmp_x"
    }
    join $lines \n
}

proc ::capstan::comparators::leaves {} {
    join [lmap leaf {cmp_p cmp_n cmp_x} {::capstan::netlist::leaf $leaf}] ""
}

# Two comparators with the TPM; per case, B's trip point is placed at the
# window centre by a search of Q, and both are swept. VTBN comes from the
# TPM's diode at the corner's bias current.
proc ::capstan::comparators::pair_deck {spec corner upper lower cases} {
    variable design
    variable currents
    variable tpm
    set pulldown [dict get $design pulldown_count]
    lassign $upper upper_count upper_legs
    lassign $lower lower_count lower_legs
    set centre [expr {([dict get $spec vdref_l] + [dict get $spec vdref_h]) / 2.0}]
    set vdd [dict get $spec corners $corner vin]
    set body "[leaves]
[instances a ca sa $upper_count $pulldown $upper_legs]
[instances b cb sb $lower_count $pulldown $lower_legs]
[::capstan::tpm::deck_lines $spec $tpm]
ibias 0 vtbn [dict get $currents $corner]
vout vout 0 0.8
vsa sa 0 0
vsb sb 0 0
ehalf half 0 vout 0 0.5
.control
set num_threads=1
"
    foreach case $cases {
        lassign [split $case ""] upper_on lower_on
        append body "alter vsa dc=[expr {$upper_on * $vdd}]
alter vsb dc=[expr {$lower_on * $vdd}]
alter vout dc=$centre
[::capstan::tpm::search_lines cb $vdd]
dc vout 0.6 1.1 2m
meas dc upper when v(ca)=v(half) cross=1
meas dc lower when v(cb)=v(half) cross=1
let step = upper - lower
echo step_$case = \$&step
"
    }
    append body ".endc"
    ::capstan::decks::deck "comparator pair" $spec $corner $body
}

# Smallest step over corners and cases for one pair
proc ::capstan::comparators::least_step {spec upper lower cases workers tag} {
    set expect [lmap case $cases {string cat step_ $case}]
    set deck [list apply {{spec upper lower cases corner} {
        pair_deck $spec $corner $upper $lower $cases
    } ::capstan::comparators} $spec $upper $lower $cases]
    set table [::capstan::decks::run_corners $spec [list comparators $tag] \
        [::capstan::spec::corners $spec] $deck $expect $workers]
    set steps {}
    dict for {corner result} $table {
        foreach name $expect {
            dict set steps $corner/$name [dict get $result $name]
        }
    }
    ::capstan::corners::worst $steps min
}

# Smallest count in low..high whose worst step meets the target
proc ::capstan::comparators::bisect {low high target probe} {
    set tried {}
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        set worst [{*}$probe $middle]
        dict set tried $middle $worst
        if {[lindex $worst 0] >= $target} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    if {![dict exists $tried $low]} {
        dict set tried $low [{*}$probe $low]
    }
    list $low [dict get $tried $low]
}

proc ::capstan::comparators::probe_sense {spec workers upper count} {
    least_step $spec [list $upper 0] [list $count 0] {00} $workers n$upper-$count
}

proc ::capstan::comparators::probe_legs {spec workers upper lower count} {
    least_step $spec [list $upper $count] [list $lower 0] {10} $workers m$upper-$lower-$count
}

proc ::capstan::comparators::size {spec workers bias modulator} {
    variable design
    variable currents $bias
    variable tpm $modulator
    set other [dict get $spec step_other]
    set wide [dict get $spec step_vref]
    set counts [list [dict get $design first_count]]
    set log {}

    # sense devices, narrow steps with every leg off
    for {set index 1} {$index < 4} {incr index} {
        set upper [lindex $counts end]
        set high [expr {2 * $upper}]
        set probe [list probe_sense $spec $workers $upper]
        if {[lindex [{*}$probe $high] 0] < $other} {
            return -code error -errorcode CAPSTAN "comparators: CMP$index needs more than $high sense units"
        }
        lassign [bisect [expr {$upper + 1}] $high $other $probe] count worst
        lappend counts $count
        lappend log "CMP$index sense $count units, narrow step [format %.2f [expr {[lindex $worst 0] * 1e3}]] mV at [lindex $worst 1]"
    }

    # step legs, wide step next to VAREF with the upper leg on
    set most [dict get $design most_legs]
    set legs {}
    for {set index 0} {$index < 3} {incr index} {
        set probe [list probe_legs $spec $workers [lindex $counts $index] [lindex $counts $index+1]]
        if {[lindex [{*}$probe $most] 0] < $wide} {
            return -code error -errorcode CAPSTAN "comparators: CMP$index needs more than $most leg units"
        }
        lassign [bisect 0 $most $wide $probe] count worst
        lappend legs $count
        lappend log "CMP$index legs $count units, wide step [format %.2f [expr {[lindex $worst 0] * 1e3}]] mV at [lindex $worst 1]"
    }
    lappend legs [lindex $legs end]

    dict create cmp_p $counts cmp_n [dict get $design pulldown_count] cmp_x $legs log $log
}

# The trips bench on the sized netlists of the quantizer and the bias
# generator, both in the folder of netlist
proc ::capstan::comparators::bench_deck {spec corner netlist {mismatch 0}} {
    variable root
    set channel [open [file join $root benches trips.sp]]
    set bench [read $channel]
    close $channel
    set lines [lrange [split $bench \n] 1 end]
    set values [format ".param varef=%s vdref_l=%s vdref_h=%s" \
        [dict get $spec varef] [dict get $spec vdref_l] [dict get $spec vdref_h]]
    set found 0
    set body [join [lmap line $lines {
        if {[string match ".param varef=*" $line]} {
            incr found
            set values
        } else {
            set line
        }
    }] \n]
    if {$found != 1} {
        return -code error -errorcode CAPSTAN "comparators: benches/trips.sp needs one .param varef= line, it has $found"
    }
    set folder [file dirname $netlist]
    set includes ""
    foreach path [list $netlist [file join $folder bias.spice] [file join $folder drivers.spice]] {
        append includes ".include [file normalize $path]\n"
    }
    ::capstan::decks::deck "trips bench" $spec $corner "$includes$body" $mismatch
}

proc ::capstan::comparators::bench_expect {} {
    set expect {step_vref_mv min_step_mv q0 q1 q2 q3 units_on_varef}
    foreach state {0 1 2 3 4} {
        lappend expect supply$state
        foreach index {0 1 2 3} {
            lappend expect trip$state$index gate$state$index
        }
    }
    return $expect
}

# No unit may be on with VOUT at VAREF in code state 0, before any step
proc ::capstan::comparators::judge_gates {table} {
    dict for {place values} $table {
        if {![dict exists $values units_on_varef] || ![string is double -strict [dict get $values units_on_varef]]} {
            return -code error -errorcode CAPSTAN "comparators: $place: no count of units on at VAREF"
        }
        set count [dict get $values units_on_varef]
        if {$count != 0} {
            return -code error -errorcode CAPSTAN [format \
                "comparators: %s: %g units are on with VOUT at VAREF in code state 0" $place $count]
        }
    }
    return ok
}

proc ::capstan::comparators::table {spec netlist workers} {
    set deck [list apply {{spec netlist corner} {
        bench_deck $spec $corner $netlist
    } ::capstan::comparators} $spec $netlist]
    set table [::capstan::decks::run_corners $spec trips [::capstan::spec::corners $spec] \
        $deck [bench_expect] $workers]
    judge_gates $table
    return $table
}

# The trips bench over mismatch samples at one corner; sample N runs with seed mc_seed + N - 1
proc ::capstan::comparators::mismatch_table {spec netlist corner workers} {
    set jobs {}
    set first [dict get $spec mc_seed]
    set samples [dict get $spec mc_runs]
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend jobs [dict create \
            folder [::capstan::decks::folder $spec mismatch $corner $sample] \
            deck [bench_deck $spec $corner $netlist 1] \
            expect [bench_expect] seed [expr {$first + $sample - 1}]]
    }
    set table {}
    set sample 0
    foreach result [::capstan::ngspice::run_all $jobs $workers] {
        dict set table $corner/[incr sample] $result
    }
    return $table
}

# Centring codes of the trips bench, place -> state -> Q
proc ::capstan::comparators::codes {table} {
    set codes {}
    dict for {place values} $table {
        foreach state {0 1 2 3} {
            set code [dict get $values q$state]
            if {![string is integer -strict [expr {round($code)}]] || abs($code - round($code)) > 1e-6} {
                return -code error -errorcode CAPSTAN "comparators: $place: Q for code state $state is \"$code\", not a code"
            }
            dict set codes $place $state [expr {round($code)}]
        }
    }
    return $codes
}

proc ::capstan::comparators::report {sizes table} {
    set text "# Comparators: cmp_p units [dict get $sizes cmp_p], cmp_n units [dict get $sizes cmp_n], cmp_x units [dict get $sizes cmp_x]\n"
    foreach line [dict get $sizes log] {
        append text "# $line\n"
    }
    append text [rows $table]
}

# Trip-point rows and steps of a bench table; a place is a corner or corner/sample
proc ::capstan::comparators::rows {table} {
    append text "# Trip points in mV for code states 0 to 4 (units on), CMP0 first, the current of all four from VOUT at VAREF,\n"
    append text "# and the effective trip points with the drivers attached, where each unit's gate crosses VIN/2\n"
    append text [format "%-12s %-6s %8s %8s %8s %8s %10s %8s %8s %8s %8s\n" corner state CMP0 CMP1 CMP2 CMP3 supply_uA VG0 VG1 VG2 VG3]
    set wide {}
    set least {}
    dict for {corner values} $table {
        foreach state {0 1 2 3 4} {
            set trips [lmap index {0 1 2 3} {expr {[dict get $values trip$state$index] * 1e3}}]
            set gates [lmap index {0 1 2 3} {expr {[dict get $values gate$state$index] * 1e3}}]
            append text [format "%-12s %-6s %8.2f %8.2f %8.2f %8.2f %10.2f %8.2f %8.2f %8.2f %8.2f\n" $corner $state {*}$trips \
                [expr {[dict get $values supply$state] * 1e6}] {*}$gates]
        }
        dict set wide $corner [dict get $values step_vref_mv]
        dict set least $corner [dict get $values min_step_mv]
    }
    append text [format "%-12s %14s %14s\n" corner step_vref_mV min_step_mV]
    dict for {corner values} $table {
        append text [format "%-12s %14.2f %14.2f\n" $corner [dict get $wide $corner] [dict get $least $corner]]
    }
    lassign [::capstan::corners::worst $wide min] value corner
    append text [format "worst step_vref_mv %.2f at %s\n" $value $corner]
    lassign [::capstan::corners::worst $least min] value corner
    append text [format "worst min_step_mv %.2f at %s\n" $value $corner]
}

# Pull-down current per corner when count units of the bias mirror feed the
# TPM's VTBN diode
proc ::capstan::comparators::pulldown_currents {bias count} {
    set mirror [dict get $bias sizes bias_mirror]
    set gain [expr {double([dict get $::capstan::comparators::design pulldown_count]) \
        / [dict get $::capstan::tpm::design diode_count]}]
    set currents {}
    dict for {corner row} [dict get $bias currents] {
        dict set currents $corner [expr {$count * [dict get $row iref] / $mirror * $gain}]
    }
    return $currents
}

# CMP0 with its step leg and driver on one power unit. VTB comes from a
# replica of CMP0 on VAREF, so CMP0 trips near VAREF; VOUT then falls at
# the slew of the load step into the corner's C_O. The trip point is the
# effective one, where the unit's gate crosses VIN/2. The leg closes a
# positive loop through the driver, so it is read on a falling sweep from
# well above it, with the leg off until the gate falls. In the
# quantizer VTB also carries the gate capacitance of every sense device and
# of the TPM's legs, which keeps it from following VOUT down, so the
# transient holds VTB at its operating point.
proc ::capstan::comparators::speed_deck {spec corner current slices stages} {
    variable design
    set vdd [dict get $spec corners $corner vin]
    set varef [dict get $spec varef]
    set first [dict get $design first_count]
    set pulldown [dict get $design pulldown_count]
    set co [expr {[dict get $spec c_out] * [::capstan::droop::cap_factor $spec $corner]}]
    set slew [expr {([dict get $spec load_max] - 1e-3) / $co}]
    set start [expr {$varef + 0.1}]
    set stop [expr {$varef - 0.1}]
    set fall [expr {($start - $stop) / $slew}]
    set groups [join [lmap leaf {cmp_p cmp_n cmp_x drv_p drv_n punit_slice} {::capstan::netlist::group $leaf}] ""]
    set body "${groups}xp vout vtb c cmp_p_group count=$first
xn c vtbn 0 cmp_n_group count=$pulldown
xx c vtbn s 0 cmp_x_group count=1
xr varef vtb vtb cmp_p_group count=$first
xrn vtb vtbn 0 cmp_n_group count=$pulldown
vhold held 0 0
rhold held vtb 1e12
xd vtbn vtbn 0 cmp_n_group count=$pulldown
ibias 0 vtbn $current
[::capstan::drivers::instances $stages]
xu vin vout vg punit_slice_group count=$slices
vin vin 0 $vdd
vref varef 0 $varef
vout vout 0 pwl(0 $start 200p $start [format %.4g [expr {200e-12 + $fall}]] $stop)
ehalf half 0 vout 0 0.5
.control
set num_threads=1
dc vout $start [expr {$varef - 0.05}] -0.2m
meas dc trip when v(vg)=[expr {$vdd / 2}] cross=1
echo trip = \$&trip
set trip = \"\$&trip\"
op
let vtb = v(vtb)
alter vhold dc=\$&vtb
alter rhold 1e-3
stop after 30000
tran 5p [format %.4g [expr {8e-9 + $fall}]]
meas tran crossing when v(vout)=\$trip fall=1
meas tran gate when v(vg)=[expr {$vdd / 2}] fall=1
let delay = gate - crossing
echo delay = \$&delay
.endc"
    ::capstan::decks::deck "comparator speed" $spec $corner $body
}

# Slowest delay over corners for count units of the bias mirror
proc ::capstan::comparators::probe_speed {spec bias slices stages workers count} {
    set deck [list apply {{spec currents slices stages corner} {
        speed_deck $spec $corner [dict get $currents $corner] $slices $stages
    } ::capstan::comparators} $spec [pulldown_currents $bias $count] $slices $stages]
    set table [::capstan::decks::run_corners $spec [list speed u$count] \
        [::capstan::spec::corners $spec] $deck {trip delay} $workers]
    ::capstan::corners::worst [dict map {corner values} $table {dict get $values delay}] max
}

# Fewest mirror units whose slowest delay meets the target
proc ::capstan::comparators::speed {spec bias slices stages workers} {
    variable design
    set target [dict get $design delay_target]
    set high [dict get $design most_units]
    set probe [list probe_speed $spec $bias $slices $stages $workers]
    set worst [{*}$probe $high]
    if {[lindex $worst 0] > $target} {
        return -code error -errorcode CAPSTAN [format \
            "comparators: %d bias units still give a %.2f ns delay at %s" $high [expr {[lindex $worst 0] * 1e9}] [lindex $worst 1]]
    }
    set tried [dict create $high $worst]
    set low 1
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        set worst [{*}$probe $middle]
        dict set tried $middle $worst
        if {[lindex $worst 0] <= $target} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    set log {}
    foreach count [lsort -integer [dict keys $tried]] {
        lassign [dict get $tried $count] delay corner
        lappend log [format "%d bias units: slowest delay %.2f ns at %s" $count [expr {$delay * 1e9}] $corner]
    }
    dict create count $low delay [dict get $tried $low] log $log
}
