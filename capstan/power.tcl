# Power unit: slices of the punit_slice leaf, sized at the slowest corner

namespace eval ::capstan::power {
    # Sheet resistance in ohm per square, high-end values of the kit's extraction deck
    variable sheet {
        Metal1 0.135 Metal2 0.103 Metal3 0.103 Metal4 0.103 Metal5 0.103
        TopMetal1 0.021 TopMetal2 0.0145
    }
    # Via1 resistance per cut, high-end value of the same deck
    variable cut 20.0
    variable margin 0.10
    variable most_slices 64
}

# Parallel sheet resistance of a stack of layers
proc ::capstan::power::sheet_of {what layers} {
    variable sheet
    set conductance 0.0
    foreach layer $layers {
        if {![dict exists $sheet $layer]} {
            return -code error -errorcode CAPSTAN "straps: $what: unknown layer $layer"
        }
        set conductance [expr {$conductance + 1.0 / [dict get $sheet $layer]}]
    }
    if {$conductance == 0} {
        return -code error -errorcode CAPSTAN "straps: $what: no layer"
    }
    expr {1.0 / $conductance}
}

proc ::capstan::power::geometry {what piece keys} {
    foreach key $keys {
        if {![dict exists $piece $key]} {
            return -code error -errorcode CAPSTAN "straps: $what: no $key"
        }
        set value [dict get $piece $key]
        if {![string is double -strict $value] || $value < 0 || ($key eq "width_um" && $value == 0)} {
            return -code error -errorcode CAPSTAN "straps: $what: bad $key $value"
        }
    }
}

# Series resistance of the VIN and VOUT paths, in terms of the whole load.
# A slice at x along the row sees x of VIN rail and the rest of VOUT rail,
# carrying a falling share of the unit current, which averages to two thirds
# of the row's rail resistance at the unit current.
proc ::capstan::power::strap_resistance {straps slices {units 4}} {
    variable cut
    foreach what {VIN VOUT rail bus cuts} {
        if {![dict exists $straps $what]} {
            return -code error -errorcode CAPSTAN "straps: no $what"
        }
    }
    geometry rail [dict get $straps rail] {width_um pitch_um}
    set rail [dict get $straps rail]
    set row [expr {[sheet_of rail [dict get $rail layers]] * $slices * [dict get $rail pitch_um] / [dict get $rail width_um]}]
    geometry bus [dict get $straps bus] {width_um length_um}
    set bus [dict get $straps bus]
    set along [expr {[sheet_of bus [dict get $bus layers]] * [dict get $bus length_um] / [dict get $bus width_um]}]
    set paths {}
    foreach path {VIN VOUT} {
        set strap [dict get $straps $path]
        geometry $path $strap {width_um length_um}
        if {![dict exists $strap layer]} {
            return -code error -errorcode CAPSTAN "straps: $path: no layer"
        }
        set stub [expr {[sheet_of $path [dict get $strap layer]] * [dict get $strap length_um] / [dict get $strap width_um]}]
        set cuts [dict get $straps cuts]
        if {![dict exists $cuts $path] || ![string is integer -strict [dict get $cuts $path]] || [dict get $cuts $path] < 1} {
            return -code error -errorcode CAPSTAN "straps: cuts: bad $path count"
        }
        set vias [expr {$cut / [dict get $cuts $path] / ($units * $slices)}]
        dict set paths $path [expr {$stub + $along + $row / 3.0 / $units + $vias}]
    }
    return $paths
}

proc ::capstan::power::read_straps {path} {
    if {![file readable $path]} {
        return -code error -errorcode CAPSTAN "straps: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set child [interp create -safe]
    set code [catch {$child eval $text} straps]
    interp delete $child
    if {$code} {
        return -code error -errorcode CAPSTAN "straps: $path: $straps"
    }
    return $straps
}

# All four units through one strap, so each unit sees the drop of the full load
proc ::capstan::power::deck {spec corner slices paths} {
    set units [dict get $spec units]
    set count [expr {$units * $slices}]
    set input [format %.6g [dict get $paths VIN]]
    set output [format %.6g [dict get $paths VOUT]]
    set body "vin vin 0 {vdd}
rin vin source $input
xunit drain 0 source source sg13_lv_pmos w=4u l=0.13u ng=2 m=$count
rout drain vout $output
vout vout 0 [dict get $spec vout]
.control
op
let unit_current = -i(vin)/$units
let strap_drop = $units*unit_current*($input + $output)
print unit_current
print strap_drop
.endc"
    ::capstan::decks::deck "power unit of $slices slices" $spec $corner $body
}

# Unit current at every corner
proc ::capstan::power::currents {spec slices paths workers} {
    set deck [list apply {{spec slices paths corner} {
        deck $spec $corner $slices $paths
    } ::capstan::power} $spec $slices $paths]
    ::capstan::decks::run_corners $spec [list power s$slices] [::capstan::spec::corners $spec] \
        $deck {unit_current strap_drop} $workers
}

# Whether the weakest corner carries the need: {ok current corner}
proc ::capstan::power::enough {table need} {
    set currents {}
    dict for {corner result} $table {
        dict set currents $corner [dict get $result unit_current]
    }
    lassign [::capstan::corners::worst $currents min] weakest corner
    list [expr {$weakest >= $need}] $weakest $corner
}

# Fewest slices whose weakest corner still carries the load with margin
proc ::capstan::power::size {spec straps workers} {
    variable margin
    variable most_slices
    set units [dict get $spec units]
    set need [expr {(1.0 + $margin) * [dict get $spec load_max] / $units}]
    set low 1
    set high $most_slices
    set tables {}
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        set table [currents $spec $middle [strap_resistance $straps $middle $units] $workers]
        dict set tables $middle $table
        if {[lindex [enough $table $need] 0]} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    if {![dict exists $tables $low]} {
        dict set tables $low [currents $spec $low [strap_resistance $straps $low $units] $workers]
    }
    set table [dict get $tables $low]
    lassign [enough $table $need] ok weakest corner
    if {!$ok} {
        return -code error -errorcode CAPSTAN "power: $most_slices slices carry only [format %.3g $weakest] A at $corner"
    }
    set paths [strap_resistance $straps $low $units]
    return [dict create slices $low width [expr {4e-6 * $low}] need $need \
        resistance [expr {[dict get $paths VIN] + [dict get $paths VOUT]}] table $table weakest $weakest weakest_corner $corner]
}

proc ::capstan::power::report {result} {
    set text "# Power unit: [dict get $result slices] slices of punit_slice, W = [format %.1f [expr {[dict get $result width] * 1e6}]] um, L = 0.13 um\n"
    append text "# Strap resistance [format %.3f [dict get $result resistance]] ohm (VIN and VOUT paths), need [format %.3f [expr {[dict get $result need] * 1e3}]] mA per unit\n"
    append text [format "%-12s %10s %12s %14s\n" corner I_D_mA drop_mV density_uA/um]
    dict for {corner values} [dict get $result table] {
        set current [dict get $values unit_current]
        append text [format "%-12s %10.3f %12.2f %14.1f\n" $corner [expr {$current * 1e3}] \
            [expr {[dict get $values strap_drop] * 1e3}] [expr {$current / [dict get $result width]}]]
    }
    append text "# weakest: [format %.3f [expr {[dict get $result weakest] * 1e3}]] mA at [dict get $result weakest_corner]\n"
}
