# Drivers from the comparator outputs to the power-unit gates

namespace eval ::capstan::drivers {
    # Four inverting stages, all on VIN: Ci (VSS to VOUT) in, VGi out, and
    # Si (the step leg) taken after the third. Stage 1 is the smallest
    # inverter, because its gate loads the comparator, which slews at its
    # pull-down current. Later stages are skewed for the turn-on edge.
    variable design {
        stages 4
        fanout 4
        last_pull_up 0.5
        gate_edge 0.15e-9
        most_last 64
        sag 0.55
        static_budget 10e-6
        level_margin 0.05
    }
}

proc ::capstan::drivers::fail {message} {
    return -code error -errorcode CAPSTAN "drivers: $message"
}

proc ::capstan::drivers::leaves {} {
    join [lmap leaf {drv_p drv_n punit_slice cmp_x} {::capstan::netlist::leaf $leaf}] ""
}

# Gate width in um of one leaf
proc ::capstan::drivers::width {leaf} {
    expr {[::capstan::netlist::leaf_width $leaf] * 1e6}
}

# Stage counts {pull_up pull_down} from the last stage's pull-down count.
# Stage 3 drives stage 4 and the step-leg switch on the rising edge, stage 2
# drives stage 3 on the falling edge.
proc ::capstan::drivers::taper {last} {
    variable design
    if {![string is integer -strict $last] || $last < 1} {
        fail "last stage count \"$last\" is not a count of at least 1"
    }
    set fanout [dict get $design fanout]
    set wp [width drv_p]
    set wn [width drv_n]
    set leg [expr {[::capstan::netlist::leaf_width cmp_x] * 1e6}]

    set p4 [expr {max(1, round($last * [dict get $design last_pull_up]))}]
    set load [expr {$last * $wn + $p4 * $wp + $leg}]
    set p3 [expr {max(1, int(ceil($load / ($fanout * $wp))))}]
    set n3 [expr {max(1, round($p3 / double($fanout)))}]
    set load [expr {$p3 * $wp + $n3 * $wn}]
    set n2 [expr {max(1, int(ceil($load / ($fanout * $wn))))}]
    list {1 1} [list 1 $n2] [list $p3 $n3] [list $p4 $last]
}

# One driver with its stages as leaves, input c, step leg s, gate vg
proc ::capstan::drivers::instances {stages} {
    set nets {c a b s vg}
    set lines {}
    set stage 0
    foreach counts $stages {
        lassign $counts pull_up pull_down
        set in [lindex $nets $stage]
        set out [lindex $nets [incr stage]]
        if {$pull_up > 0} {
            lappend lines "xp$stage $out $in vin drv_p_group count=$pull_up"
        }
        lappend lines "xn$stage $out $in 0 drv_n_group count=$pull_down"
    }
    join $lines \n
}

proc ::capstan::drivers::groups {} {
    join [lmap leaf {drv_p drv_n punit_slice cmp_x} {::capstan::netlist::group $leaf}] ""
}

# The last stage alone on one power unit; its input steps up in 20 ps
proc ::capstan::drivers::edge_deck {spec corner slices last} {
    set vdd [dict get $spec corners $corner vin]
    set p4 [expr {max(1, round($last * [dict get $::capstan::drivers::design last_pull_up]))}]
    set body "[groups]xp vg s vin drv_p_group count=$p4
xn vg s 0 drv_n_group count=$last
xu vin vout vg punit_slice_group count=$slices
vin vin 0 $vdd
vout vout 0 [dict get $spec vout]
vs s 0 pwl(0 0 100p 0 120p $vdd)
.control
set num_threads=1
stop after 5000
tran 2p 1n
meas tran high when v(vg)=[expr {0.9 * $vdd}] fall=1
meas tran low when v(vg)=[expr {0.1 * $vdd}] fall=1
let edge = low - high
echo edge = \$&edge
.endc"
    ::capstan::decks::deck "driver last stage" $spec $corner $body
}

# Slowest gate edge over corners for a last-stage count
proc ::capstan::drivers::probe_last {spec slices workers last} {
    set deck [list apply {{spec slices last corner} {
        edge_deck $spec $corner $slices $last
    } ::capstan::drivers} $spec $slices $last]
    set table [::capstan::decks::run_corners $spec [list drivers last$last] \
        [::capstan::spec::corners $spec] $deck edge $workers]
    ::capstan::corners::worst [dict map {corner values} $table {dict get $values edge}] max
}

# Smallest last-stage count whose slowest gate edge meets the target
proc ::capstan::drivers::size_last {spec slices workers} {
    variable design
    set target [dict get $design gate_edge]
    set low 1
    set high [dict get $design most_last]
    set worst [probe_last $spec $slices $workers $high]
    if {[lindex $worst 0] > $target} {
        fail [format "%d pull-down leaves still give a %.0f ps gate edge at %s" \
            $high [expr {[lindex $worst 0] * 1e12}] [lindex $worst 1]]
    }
    set tried [dict create $high $worst]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        set worst [probe_last $spec $slices $workers $middle]
        dict set tried $middle $worst
        if {[lindex $worst 0] <= $target} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    list $low [dict get $tried $low]
}

# A whole driver on one unit. Static points: input at VOUT and at VSS with
# VOUT regulated, input at VSS with VOUT sagged (every comparator is low
# then), the VIN current with the input high (unit off), and the turn-on
# delay with the input falling from VOUT in 0.5 ns.
proc ::capstan::drivers::check_deck {spec corner slices stages} {
    variable design
    set vdd [dict get $spec corners $corner vin]
    set vout [dict get $spec vout]
    set sag [dict get $design sag]
    set body "[groups][instances $stages]
xu vin vout vg punit_slice_group count=$slices
xleg leg 0 s 0 cmp_x_group count=1
vleg leg 0 0
vin vin 0 $vdd
vout vout 0 $vout
vc c 0 $vout
.control
set num_threads=1
op
let static = -i(vin)
echo static = \$&static
let high = v(vg)
echo high = \$&high
alter vc dc=0
op
let low = v(vg)
echo low = \$&low
alter vout dc=$sag
op
let sag_low = v(vg)
echo sag_low = \$&sag_low
alter vout dc=$vout
alter @vc\[pwl\] = \[ 0 $vout 100p $vout 600p 0 \]
stop after 10000
tran 2p 2n
meas tran input when v(c)=[expr {$vout / 2}] fall=1
meas tran output when v(vg)=[expr {$vdd / 2}] fall=1
let delay = output - input
echo delay = \$&delay
.endc"
    ::capstan::decks::deck "driver" $spec $corner $body
}

proc ::capstan::drivers::check_expect {} {
    list static high low sag_low delay
}

# Every corner; levels within level_margin of the rails, and the static
# current of four drivers with the units off within the budget
proc ::capstan::drivers::judge {spec table} {
    variable design
    set margin [dict get $design level_margin]
    set budget [dict get $design static_budget]
    dict for {corner values} $table {
        foreach name [check_expect] {
            if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
                fail "$corner: no number for $name"
            }
        }
        set vdd [dict get $spec corners $corner vin]
        foreach name {high} {
            if {[dict get $values $name] < $vdd - $margin} {
                fail [format "%s: the gate sits at %.3f V with the unit meant off (%s), below VIN less %.0f mV" \
                    $corner [dict get $values $name] $name [expr {$margin * 1e3}]]
            }
        }
        foreach name {low sag_low} {
            if {[dict get $values $name] > $margin} {
                fail [format "%s: the gate sits at %.3f V with the unit meant on (%s), above %.0f mV" \
                    $corner [dict get $values $name] $name [expr {$margin * 1e3}]]
            }
        }
        set static [expr {4 * [dict get $values static]}]
        if {$static > $budget} {
            fail [format "%s: four drivers draw %.2f uA with their units off, over %.0f uA" \
                $corner [expr {$static * 1e6}] [expr {$budget * 1e6}]]
        }
    }
    return ok
}

proc ::capstan::drivers::check {spec slices stages workers} {
    set deck [list apply {{spec slices stages corner} {
        check_deck $spec $corner $slices $stages
    } ::capstan::drivers} $spec $slices $stages]
    set table [::capstan::decks::run_corners $spec {drivers check} \
        [::capstan::spec::corners $spec] $deck [check_expect] $workers]
    judge $spec $table
    return $table
}

proc ::capstan::drivers::size {spec slices workers} {
    lassign [size_last $spec $slices $workers] last worst
    set stages [taper $last]
    set table [check $spec $slices $stages $workers]
    dict create stages $stages table $table \
        log [format "last stage %d pull-down leaves, gate edge %.0f ps at %s" \
            $last [expr {[lindex $worst 0] * 1e12}] [lindex $worst 1]]
}

proc ::capstan::drivers::report {sized} {
    set text "# Drivers: stages [dict get $sized stages] (drv_p, drv_n leaves; stage 1 first)\n"
    append text "# [dict get $sized log]\n"
    append text "# Static VIN current of one driver with its input at VOUT (unit off), gate levels\n"
    append text "# with the unit meant off and on at the regulated VOUT, and on with VOUT sagged, and\n"
    append text "# the turn-on delay from the input at VOUT/2 (falling in 0.5 ns) to the gate at VIN/2\n"
    append text [format "%-12s %10s %8s %8s %9s %9s\n" corner static_uA high_V low_V sag_lo_V delay_ps]
    set delays {}
    set statics {}
    dict for {corner values} [dict get $sized table] {
        append text [format "%-12s %10.3f %8.3f %8.3f %9.3f %9.1f\n" $corner \
            [expr {[dict get $values static] * 1e6}] [dict get $values high] [dict get $values low] \
            [dict get $values sag_low] [expr {[dict get $values delay] * 1e12}]]
        dict set delays $corner [dict get $values delay]
        dict set statics $corner [dict get $values static]
    }
    lassign [::capstan::corners::worst $delays max] value corner
    append text [format "worst delay_ps %.1f at %s\n" [expr {$value * 1e12}] $corner]
    lassign [::capstan::corners::worst $statics max] value corner
    append text [format "worst static_ua %.3f at %s (four drivers %.2f uA)\n" [expr {$value * 1e6}] $corner [expr {4 * $value * 1e6}]]
}
