# Effective DB window of every comparator over mismatch, from DC sweeps

namespace eval ::capstan::window {
    # Every comparator and each of its replicas has the same leaves and the
    # same VTB, so their trip points move together with Q and only the
    # offset between them matters. One Q, placed for CMP0, serves all four.
    # The sweep runs with both DREF inputs on VOUT, so one sweep gives the
    # trip points of the comparators and of all eight replicas. The sweeps
    # run about the window centre: legs off from CMP3 to CMP0, and legs on
    # from CMP2 to CMP0 with its leg, which is up to 55 mV higher at ff_hot.
    variable design {
        off_span {-0.095 0.012}
        on_span {-0.050 0.075}
        sweep_step 1e-3
        search_bits {11 10 9 8 7 6 5}
    }

    # Margins of the invariant: the unit below VOUT stays off with 2 mV to
    # spare, and the one above stays on with 5 mV, which is what is left of
    # the 15 mV floor of the wide step after the 10 mV of a narrow one.
    variable margins {
        top 2e-3
        bottom 5e-3
    }
}

proc ::capstan::window::fail {message} {
    return -code error -errorcode CAPSTAN "window: $message"
}

proc ::capstan::window::expect {} {
    set names {q}
    foreach index {0 1 2 3} {
        lappend names comp$index high$index low$index
    }
    lappend names leg0 leg1 leg2
}

# IB_TPM of the bias sizing at the deck's corner flows into the TPM's
# VTBN diode. The generator itself is left out, because its operating point
# takes most of a run, and both the comparators and the replicas see the
# same VTBN, whatever the current is.
proc ::capstan::window::deck {spec corner sizes current {mismatch 1} {code ""}} {
    variable design
    set pulldown [dict get $sizes cmp_n]
    set lines {}
    foreach leaf {cmp_p cmp_n cmp_x drv_p drv_n dbr_sw} {
        append leaves [::capstan::netlist::leaf $leaf]
    }
    foreach index {0 1 2 3} {
        lappend lines [::capstan::comparators::instances $index c$index s$index \
            [lindex [dict get $sizes cmp_p] $index] $pulldown [lindex [dict get $sizes cmp_x] $index]]
    }
    set centre [expr {([dict get $spec vdref_l] + [dict get $spec vdref_h]) / 2.0}]
    set replicas [::capstan::netlist::db_replicas [dict replace $sizes dbr_switch 1]]
    set switches [dict get $sizes dbr_switch]
    regsub -all -line {^(xe\S+) (\S+ EN \S+ VSS) dbr_sw$} $replicas "\\1 \\2 dbr_sw_group count=$switches" replicas
    set stages [lmap index {0 1 2 3} {
        string cat "xfp$index a$index c$index vdrv drv_p\nxfn$index a$index c$index 0 drv_n"
    }]
    set body "$leaves[::capstan::netlist::group dbr_sw]$replicas[join $lines \n]
[join $stages \n]
[::capstan::tpm::deck_lines $spec $sizes]
xr vdrv 0 vtb vtbn vout vout ven rh0 rh1 rh2 rh3 rl0 rl1 rl2 rl3 db_replicas
vdrv vdrv 0 {vdd}
ven ven 0 {vdd}
vout vout 0 [dict get $spec varef]
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
ibias 0 vtbn $current
.csparam vdd={vdd}

.control
set num_threads=1
let half_vdd = vdd/2
set half_vdd = \"\$&half_vdd\"

[search_lines $centre $code]
echo q = \$&code

* legs off: comparators and replicas
[sweep $centre off_span]
[sweep_lines]
* legs on: the comparator above VOUT in every code state
alter vs0 dc=\$&vdd
alter vs1 dc=\$&vdd
alter vs2 dc=\$&vdd
alter vs3 dc=\$&vdd
[sweep $centre on_span]
[leg_lines]
.endc"
    ::capstan::decks::deck "window deck" $spec $corner $body $mismatch
}

# Q by a search on the high bits, MSB first, where a bit stays while CMP0
# stays below VOUT at the window centre; or a given code
proc ::capstan::window::search_lines {centre code} {
    variable design
    if {$code ne ""} {
        return "[::capstan::tpm::code_lines $code {$&vdd}]\nlet code = $code"
    }
    return "alter vout dc=$centre
let code = 0
foreach bit [dict get $design search_bits]
  alter vq\$bit dc=\$&vdd
  op
  let above = vdd/2 - v(a0)
  if above > 0
    let code = code + 2^\$bit
  else
    alter vq\$bit dc=0
  end
end"
}

proc ::capstan::window::sweep {centre span} {
    variable design
    lassign [dict get $design $span] low high
    format "dc vout %.4f %.4f %g" [expr {$centre + $low}] [expr {$centre + $high}] [dict get $design sweep_step]
}

# Each trip point where the first inverter after the comparator or replica
# crosses half the supply: the driver's first stage, or the replica's NAND.
# Later driver stages switch on full swings and do not move it.
proc ::capstan::window::sweep_lines {} {
    set lines {}
    foreach index {0 1 2 3} {
        lappend lines "meas dc comp$index when v(a$index)=\$half_vdd cross=1" \
            "meas dc high$index when v(xr.xh$index)=\$half_vdd cross=1" \
            "meas dc low$index when v(xr.xl$index)=\$half_vdd cross=1"
    }
    foreach index {0 1 2 3} {
        foreach name {comp high low} {
            lappend lines "echo $name$index = \$&$name$index"
        }
    }
    join $lines \n
}

# The wide step of comparator k needs CMP(k-1) with its leg on, so CMP3's
# leg is not read
proc ::capstan::window::leg_lines {} {
    set lines {}
    foreach index {0 1 2} {
        lappend lines "meas dc leg$index when v(a$index)=\$half_vdd cross=1" "echo leg$index = \$&leg$index"
    }
    join $lines \n
}

# IB_TPM per corner, in A, from the current table of the bias sizing,
# which ends at its first line of worst values
proc ::capstan::window::read_currents {path} {
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    }]} {
        fail "no bias current table $path"
    }
    set column -1
    set currents {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$column >= 0 && [dict size $currents] > 0 && [lindex $words 0] in {# worst corner}} {
            break
        }
        if {[string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[lindex $words 0] eq "corner"} {
            if {$column >= 0} {
                fail "$path:$number: a second header"
            }
            set column [lsearch -exact $words IB_TPM]
            if {$column < 0} {
                fail "$path:$number: the header has no IB_TPM column"
            }
            set width [llength $words]
            continue
        }
        if {$column < 0} {
            continue
        }
        if {[llength $words] != $width} {
            fail "$path:$number: a row of [llength $words] values under a header of $width"
        }
        set corner [lindex $words 0]
        set value [lindex $words $column]
        if {![::capstan::corners::is_number $value] || $value <= 0} {
            fail "$path:$number: IB_TPM \"$value\" of $corner is not a current"
        }
        if {[dict exists $currents $corner]} {
            fail "$path:$number: $corner is given twice"
        }
        dict set currents $corner [expr {$value * 1e-6}]
    }
    if {$column < 0} {
        fail "$path: no header with an IB_TPM column"
    }
    return $currents
}

# Nominal run at every corner, which places Q, then the mismatch samples
# at that Q. Sample N of every corner runs with seed mc_seed + N - 1.
proc ::capstan::window::table {spec sizes currents workers} {
    set corners [::capstan::spec::corners $spec]
    foreach corner $corners {
        if {![dict exists $currents $corner]} {
            fail "the bias current table has no IB_TPM for $corner"
        }
    }
    set first [dict get $spec mc_seed]
    set jobs {}
    foreach corner $corners {
        lappend jobs [dict create folder [::capstan::decks::folder $spec window $corner nominal] \
            deck [deck $spec $corner $sizes [dict get $currents $corner] 0] expect [expect] seed $first]
    }
    set table {}
    foreach corner $corners result [::capstan::ngspice::run_all $jobs $workers] {
        dict set table $corner $result
    }

    set jobs {}
    set places {}
    foreach corner $corners {
        set code [code [dict get $table $corner q] $corner]
        for {set sample 1} {$sample <= [dict get $spec mc_runs]} {incr sample} {
            lappend jobs [dict create folder [::capstan::decks::folder $spec window $corner $sample] \
                deck [deck $spec $corner $sizes [dict get $currents $corner] 1 $code] \
                expect [expect] seed [expr {$first + $sample - 1}]]
            lappend places $corner/$sample
        }
    }
    foreach place $places result [::capstan::ngspice::run_all $jobs $workers] {
        dict set table $place $result
    }
    return $table
}

proc ::capstan::window::code {value place} {
    if {![::capstan::corners::is_number $value] || $value != round($value) || $value < 0 || $value > 4095} {
        fail "$place: Q \"$value\" is not a code"
    }
    expr {int(round($value))}
}

# Effective window of each comparator at one place, in V: where the
# comparator itself trips when each of its replicas reads its DREF edge,
# and the margins against the regulated VOUT
proc ::capstan::window::margins {spec values regulated} {
    variable margins
    foreach name [expect] {
        if {![dict exists $values $name]} {
            fail "no $name"
        }
        if {![::capstan::corners::is_number [dict get $values $name]]} {
            fail "$name \"[dict get $values $name]\" is not a number"
        }
    }
    set result {}
    foreach index {0 1 2 3} {
        set comp [dict get $values comp$index]
        set top [expr {[dict get $spec vdref_h] + $comp - [dict get $values high$index]}]
        set bottom [expr {[dict get $spec vdref_l] + $comp - [dict get $values low$index]}]
        set row [dict create top $top bottom $bottom open [expr {$top - $bottom}] \
            top_margin [expr {$regulated - [dict get $margins top] - $top}]]
        if {$index > 0} {
            set wide [expr {[dict get $values leg[expr {$index - 1}]] - $comp}]
            dict set row wide $wide
            dict set row bottom_margin [expr {$bottom + $wide - $regulated - [dict get $margins bottom]}]
        }
        dict set result CMP$index $row
    }
    return $result
}

# Least margin over every place and comparator; a closed window counts
# as its (negative) opening
proc ::capstan::window::judge {spec table regulated} {
    set least {}
    dict for {place values} $table {
        if {[catch {margins $spec $values $regulated} rows]} {
            fail "$place: [string range $rows [string length "window: "] end]"
        }
        dict for {comparator row} $rows {
            foreach {kind name} {open open top top_margin bottom bottom_margin} {
                if {[dict exists $row $name]} {
                    dict set least "$place, $comparator, $kind" [dict get $row $name]
                }
            }
        }
    }
    lassign [::capstan::corners::worst $least min] value where
    dict create value $value where $where
}

# Window table for the report, one row per place and comparator, in mV
proc ::capstan::window::rows {spec table regulated} {
    set text [format "%-14s %-5s %8s %8s %8s %8s %10s %10s\n" place cmp top bottom open wide top_margin bottom_margin]
    dict for {place values} $table {
        dict for {comparator row} [margins $spec $values $regulated] {
            set cells {}
            foreach name {top bottom open wide top_margin bottom_margin} {
                if {[dict exists $row $name]} {
                    lappend cells [format %.2f [expr {[dict get $row $name] * 1e3}]]
                } else {
                    lappend cells -
                }
            }
            append text [format "%-14s %-5s %8s %8s %8s %8s %10s %10s\n" $place $comparator {*}$cells]
        }
    }
    return $text
}

# The DREF pair that gives the largest least margin over the table. With
# the width w fixed, the top margin falls and the bottom margin rises one
# for one with VDREF_H, and the opening is w less the largest spread of the
# two replicas, so the best pair has all three margins equal.
proc ::capstan::window::best {spec table regulated} {
    variable margins
    set spread {}
    set top {}
    set bottom {}
    dict for {place values} $table {
        foreach index {0 1 2 3} {
            set high [dict get $values high$index]
            set low [dict get $values low$index]
            set comp [dict get $values comp$index]
            dict set spread "$place, CMP$index" [expr {$low - $high}]
            dict set top "$place, CMP$index" [expr {$comp - $high}]
            if {$index > 0} {
                dict set bottom "$place, CMP$index" \
                    [expr {$comp - $low + [dict get $values leg[expr {$index - 1}]] - $comp}]
            }
        }
    }
    set most_top [lindex [::capstan::corners::worst $top max] 0]
    set least_bottom [lindex [::capstan::corners::worst $bottom min] 0]
    set least_spread [lindex [::capstan::corners::worst $spread min] 0]
    set upper [expr {$regulated - [dict get $margins top] - $most_top}]
    set lower [expr {$least_bottom - $regulated - [dict get $margins bottom]}]
    set width [expr {($upper + $lower - 2 * $least_spread) / 3.0}]
    set high [expr {($upper + $width - $lower) / 2.0}]
    dict create vdref_h $high vdref_l [expr {$high - $width}] margin [expr {$width + $least_spread}]
}

# Offsets of every comparator against its replicas, per corner, in mV
proc ::capstan::window::offsets {table} {
    set text [format "%-12s %8s %8s %8s %8s %8s\n" corner mean_mV sigma_mV least_mV most_mV samples]
    set corners {}
    dict for {place values} $table {
        set corner [lindex [split $place /] 0]
        if {$corner eq $place} {
            continue
        }
        foreach index {0 1 2 3} {
            foreach side {high low} {
                dict lappend corners $corner [expr {([dict get $values comp$index] - [dict get $values $side$index]) * 1e3}]
            }
        }
    }
    dict for {corner values} $corners {
        set count [llength $values]
        set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        append text [format "%-12s %8.2f %8.2f %8.2f %8.2f %8d\n" $corner $mean [expr {sqrt($sum / ($count - 1))}] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] [expr {$count / 8}]]
    }
    return $text
}

proc ::capstan::window::report {spec table regulated} {
    set text "# DB window: every comparator against its replica pair, nominal at every corner and over the mismatch draw.\n"
    append text [format "# Regulated VOUT taken as %.4f V (VAREF), VDREF_L %.4f V, VDREF_H %.4f V.\n" \
        $regulated [dict get $spec vdref_l] [dict get $spec vdref_h]]
    append text "# Offsets are comparator less replica trip points, effective, in mV, over both replicas of all four comparators.\n"
    append text [offsets $table]
    set least [judge $spec $table $regulated]
    append text [format "least margin %.2f mV at %s\n" [expr {[dict get $least value] * 1e3}] [dict get $least where]]
    set best [best $spec $table $regulated]
    append text [format "best DREF pair for this draw: VDREF_L %.4f V, VDREF_H %.4f V, least margin %.2f mV\n" \
        [dict get $best vdref_l] [dict get $best vdref_h] [expr {[dict get $best margin] * 1e3}]]
    append text [rows $spec $table $regulated]
}
