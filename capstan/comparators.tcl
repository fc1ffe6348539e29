# Comparators CMP0 to CMP3 and their step legs, sized by bisection on DC sweeps

namespace eval ::capstan::comparators {
    variable design {
        first_count 12
        pulldown_count 4
        pulldown_current 4e-6
        most_legs 8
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
dc vout 0.6 1.0 2m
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
    set jobs {}
    set corners [::capstan::spec::corners $spec]
    set expect [lmap case $cases {string cat step_ $case}]
    foreach corner $corners {
        lappend jobs [dict create \
            folder [::capstan::decks::folder $spec comparators $tag $corner] \
            deck [pair_deck $spec $corner $upper $lower $cases] \
            expect $expect seed [dict get $spec mc_seed]]
    }
    set steps {}
    foreach corner $corners result [::capstan::ngspice::run_all $jobs $workers] {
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
    set bias [file join [file dirname $netlist] bias.spice]
    set includes ".include [file normalize $netlist]\n.include [file normalize $bias]\n"
    ::capstan::decks::deck "trips bench" $spec $corner "$includes$body" $mismatch
}

proc ::capstan::comparators::bench_expect {} {
    set expect {step_vref_mv min_step_mv q0 q1 q2 q3}
    foreach state {0 1 2 3 4} {
        lappend expect supply$state
        foreach index {0 1 2 3} {
            lappend expect trip$state$index
        }
    }
    return $expect
}

proc ::capstan::comparators::table {spec netlist workers} {
    set jobs {}
    set corners [::capstan::spec::corners $spec]
    set expect [bench_expect]
    foreach corner $corners {
        lappend jobs [dict create \
            folder [::capstan::decks::folder $spec trips $corner] \
            deck [bench_deck $spec $corner $netlist] \
            expect $expect seed [dict get $spec mc_seed]]
    }
    set table {}
    foreach corner $corners result [::capstan::ngspice::run_all $jobs $workers] {
        dict set table $corner $result
    }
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
    append text "# Trip points in mV for code states 0 to 4 (units on), CMP0 first, and the current of all four from VOUT at VAREF\n"
    append text [format "%-12s %-6s %8s %8s %8s %8s %10s\n" corner state CMP0 CMP1 CMP2 CMP3 supply_uA]
    set wide {}
    set least {}
    dict for {corner values} $table {
        foreach state {0 1 2 3 4} {
            set trips [lmap index {0 1 2 3} {expr {[dict get $values trip$state$index] * 1e3}}]
            append text [format "%-12s %-6s %8.2f %8.2f %8.2f %8.2f %10.2f\n" $corner $state {*}$trips \
                [expr {[dict get $values supply$state] * 1e6}]]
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
