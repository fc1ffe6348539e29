# Constant-gm bias generator: core, cascoded output mirrors, start-up and enable

namespace eval ::capstan::bias {
    variable leaves {
        bias_n {
            ports {D G S VSS}
            body {XM D G S VSS sg13_lv_nmos w=16u l=2u ng=2}
        }
        bias_p {
            ports {D G S VIN}
            body {XM D G S VIN sg13_lv_pmos w=16u l=4u ng=2}
        }
        bias_r {
            ports {A B VSS}
            body {XR A B VSS rppd w=1u l=2u b=0 m=1}
        }
        bias_sn {
            ports {D G S VSS}
            body {XM D G S VSS sg13_lv_nmos w=1u l=0.5u ng=1}
        }
        bias_sp {
            ports {D G S VIN}
            body {XM D G S VIN sg13_lv_pmos w=1u l=0.5u ng=1}
        }
        bias_pu {
            ports {D G S VIN}
            body {XM D G S VIN sg13_lv_pmos w=0.5u l=10u ng=1}
        }
    }

    # Fixed choices: M1 units, the M2:M1 ratio K, PMOS units on each core
    # side, the start-up pull-up stack, and the I_REF and amplifier tail
    # currents wanted at tt.
    variable design {
        pair 2
        ratio 8
        mirror 10
        pull 4
        iref 10e-6
        amp 10e-6
    }

    # Hand values for Rs: the weak-inversion slope factor of one bias_n unit
    # near 0.4 uA at tt, and one segment in ohm (260 ohm/sq over 2/1.006
    # squares and two heads of 35 ohm)
    variable slope 1.28
    variable segment 586.9

    # Cascode resistor candidates, as multiples of Rs, and the least
    # VDS - VDsat in V that a candidate must keep at every corner
    variable rc_factors {2.0 2.25 2.5 2.75 3.0 3.25}
    variable margin_floor 0.025

    # Binding range of I_REF in uA and mirror error in %, held at every
    # sizing corner
    variable iref_range {5 25}
    variable error_limit 5.0

    variable keys {
        bias_pair bias_ratio bias_mirror bias_rs bias_rc
        bias_amp bias_tpm bias_dbc bias_pull
    }
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::capstan::bias::fail {message} {
    return -code error -errorcode CAPSTAN "bias: $message"
}

proc ::capstan::bias::ports {} {
    list VIN VSS EN IB_AMP IB_TPM IB_DBC IREF
}

proc ::capstan::bias::leaf_names {} {
    variable leaves
    dict keys $leaves
}

proc ::capstan::bias::leaf {name} {
    variable leaves
    set leaf [dict get $leaves $name]
    set text ".subckt $name [join [dict get $leaf ports]]\n"
    append text "[dict get $leaf body]\n.ends $name\n"
}

proc ::capstan::bias::check_sizes {sizes} {
    variable keys
    if {[catch {dict size $sizes}]} {
        fail "sizes are not a dict"
    }
    foreach key $keys {
        if {![dict exists $sizes $key]} {
            fail "sizes: $key: missing"
        }
        set value [dict get $sizes $key]
        if {![regexp {^[1-9]\d*$} $value]} {
            fail "sizes: $key: \"$value\" is not a count of at least 1"
        }
    }
}

# Unit ratios of the three outputs to I_REF
proc ::capstan::bias::ratios {sizes} {
    check_sizes $sizes
    set mirror [dict get $sizes bias_mirror]
    dict create \
        amp [expr {double([dict get $sizes bias_amp]) / [dict get $sizes bias_pair]}] \
        tpm [expr {double([dict get $sizes bias_tpm]) / $mirror}] \
        dbc [expr {double([dict get $sizes bias_dbc]) / $mirror}]
}

proc ::capstan::bias::chain {name from to count} {
    set lines {}
    set previous $from
    for {set j 0} {$j < $count} {incr j} {
        set next [expr {$j == $count - 1 ? $to : "[string toupper $name]$j"}]
        lappend lines "x${name}_$j $previous $next VSS bias_r"
        set previous $next
    }
    return $lines
}

proc ::capstan::bias::repeat {name count nets leaf} {
    set lines {}
    for {set j 0} {$j < $count} {incr j} {
        lappend lines "x${name}_$j $nets $leaf"
    }
    return $lines
}

proc ::capstan::bias::block {sizes} {
    check_sizes $sizes
    set pair [dict get $sizes bias_pair]
    set mirror [dict get $sizes bias_mirror]
    set lines {}

    # core
    lappend lines {*}[repeat m1 $pair "VBN VBN VSS VSS" bias_n]
    lappend lines {*}[repeat m2 [expr {$pair * [dict get $sizes bias_ratio]}] "D2 VBN S2 VSS" bias_n]
    lappend lines {*}[chain rs S2 IREF [dict get $sizes bias_rs]]
    lappend lines {*}[repeat m3 $mirror "VCN VBP VIN VIN" bias_p]
    lappend lines {*}[repeat m4 $mirror "VBP VBP VIN VIN" bias_p]

    # cascode gates
    lappend lines {*}[repeat m1c $pair "VCN VCN VBN VSS" bias_n]
    lappend lines {*}[chain rc VBP VCP [dict get $sizes bias_rc]]

    # outputs
    lappend lines {*}[repeat ma [dict get $sizes bias_amp] "NA VBN VSS VSS" bias_n]
    lappend lines {*}[repeat mac [dict get $sizes bias_amp] "IB_AMP VCN NA VSS" bias_n]
    lappend lines {*}[repeat mt [dict get $sizes bias_tpm] "PT VBP VIN VIN" bias_p]
    lappend lines {*}[repeat mtc [dict get $sizes bias_tpm] "IB_TPM VCP PT VIN" bias_p]
    lappend lines {*}[repeat md [dict get $sizes bias_dbc] "PD VBP VIN VIN" bias_p]
    lappend lines {*}[repeat mdc [dict get $sizes bias_dbc] "IB_DBC VCP PD VIN" bias_p]

    # enable
    lappend lines "xeni ENB EN VIN VIN bias_sp" "xenj ENB EN VSS VSS bias_sn"
    lappend lines "xoffp VBP EN VIN VIN bias_sp" "xoffn VBN ENB VSS VSS bias_sn"

    # M2 would leak several uA at ff_hot with EN low, so its drain is opened
    lappend lines "xoffm VCP EN D2 VSS bias_n"

    # start-up
    set pull [dict get $sizes bias_pull]
    for {set j 0} {$j < $pull} {incr j} {
        set source [expr {$j == 0 ? "VIN" : "PU[expr {$j - 1}]"}]
        set drain [expr {$j == $pull - 1 ? "X" : "PU$j"}]
        lappend lines "xsu_pull_$j $drain ENB $source VIN bias_pu"
    }
    lappend lines "xsu_sense X VBN VSS VSS bias_n" "xsu_off X ENB VSS VSS bias_sn"
    lappend lines "xsu_kick VBP X VSS VSS bias_sn"

    set text ".subckt bias [join [ports]]\n"
    append text [join $lines \n]
    append text "\n.ends bias\n"
}

# Cell name and SPICE text; the block carries its leaves so it reads alone
proc ::capstan::bias::netlists {sizes} {
    set texts {}
    set all ""
    foreach name [leaf_names] {
        dict set texts $name [leaf $name]
        append all [leaf $name]
    }
    dict set texts bias "$all[block $sizes]"
    return $texts
}

proc ::capstan::bias::write {sizes folder source} {
    file mkdir $folder
    set header "* Written by capstan from $source; do not edit\n"
    set texts [netlists $sizes]
    dict for {name text} $texts {
        set channel [open [file join $folder $name.spice] w]
        puts -nonewline $channel "$header$text"
        close $channel
    }
    dict keys $texts
}

# The committed bench with the ratio line of these sizes
proc ::capstan::bias::bench {name} {
    variable root
    set path [file join $root benches bias_$name.sp]
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
    }]} {
        fail "no bench [file tail $path]"
    }
    return $text
}

proc ::capstan::bias::ratio_line {sizes} {
    set ratios [ratios $sizes]
    format ".param ratio_amp=%.6g ratio_tpm=%.6g ratio_dbc=%.6g" \
        [dict get $ratios amp] [dict get $ratios tpm] [dict get $ratios dbc]
}

proc ::capstan::bias::bench_deck {spec corner netlist sizes name {extra ""}} {
    set ratio [ratio_line $sizes]
    set found 0
    set placed [expr {$extra eq ""}]
    set body {}
    foreach line [lrange [split [bench $name] \n] 1 end] {
        if {[string match ".param ratio_amp=*" $line]} {
            set line $ratio
            incr found
        }
        lappend body $line
        if {!$placed && [string trim $line] eq "op"} {
            lappend body $extra
            set placed 1
        }
    }
    if {$found != 1} {
        fail "bench bias_$name.sp has no single .param ratio_amp= line"
    }
    if {!$placed} {
        fail "bench bias_$name.sp has no op line for the device probes"
    }
    ::capstan::decks::deck "bias $name bench" $spec $corner \
        ".include [file normalize $netlist]\n[join $body \n]"
}

# Figures that the tool reads from the dc bench
proc ::capstan::bias::figures {} {
    list iref_ua ib_amp_ua ib_tpm_ua ib_dbc_ua iin_ua \
        error_amp_pct error_tpm_pct error_dbc_pct mirror_error_pct
}

# The dc bench at some corners for one set of sizes; with probe set, also
# the saturation margin and current of one device of every group, read
# right after the bench's first operating point
proc ::capstan::bias::runs {spec sizes workers tag corners {probe 0}} {
    set folder [::capstan::decks::folder $spec bias $tag]
    set netlist [file join $folder bias.spice]
    write $sizes $folder "the bias sizing step"
    set expect [figures]
    set extra ""
    if {$probe} {
        set devices [devices $sizes]
        set extra [probe_lines $devices]
        foreach device $devices {
            lappend expect m_[lindex $device 0] i_[lindex $device 0]
        }
    }
    set deck [list apply {{spec netlist sizes extra corner} {
        bench_deck $spec $corner $netlist $sizes dc $extra
    } ::capstan::bias} $spec $netlist $sizes $extra]
    ::capstan::decks::run_corners $spec [list bias $tag] $corners $deck $expect $workers
}

# One device of every group: name, instance path, type, role. Diodes are
# saturated by their connection, the amplifier mirror copies M1 at the VDS
# of M1's diode, and switches are meant to sit in triode.
proc ::capstan::bias::devices {sizes} {
    set list {}
    foreach {group type role} {
        m1 n diode m2 n core m3 p core m4 p diode m1c n diode
        ma n copy mac n cascode mt p output mtc p cascode md p output mdc p cascode
    } {
        lappend list [list $group xb.x${group}_0.xm $type $role]
    }
    set names {eni p enj n offp p offn n offm n}
    for {set j 0} {$j < [dict get $sizes bias_pull]} {incr j} {
        lappend names su_pull_$j p
    }
    foreach {name type} [concat $names {su_sense n su_off n su_kick n}] {
        lappend list [list $name xb.x$name.xm $type switch]
    }
    return $list
}

proc ::capstan::bias::probe_lines {devices} {
    set lines {}
    foreach device $devices {
        lassign $device name path type
        set at "@n.$path.n[expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]"
        lappend lines "let m_$name = ${at}\[vds\] - ${at}\[vdss\]"
        lappend lines "let i_$name = abs(${at}\[ids\])"
        lappend lines "echo m_$name = \$&m_$name"
        lappend lines "echo i_$name = \$&i_$name"
    }
    join $lines \n
}

# Least VDS - VDsat over corners of the devices that must be saturated
proc ::capstan::bias::least_margin {table devices} {
    set margins {}
    dict for {corner values} $table {
        foreach device $devices {
            lassign $device name path type role
            if {$role in {core output cascode}} {
                dict set margins $corner/$name [dict get $values m_$name]
            }
        }
    }
    ::capstan::corners::worst $margins min
}

# Worst mirror error over corners, as a magnitude in %
proc ::capstan::bias::worst_error {table} {
    set errors {}
    dict for {corner values} $table {
        if {![dict exists $values mirror_error_pct]} {
            fail "$corner: no mirror error"
        }
        set error [dict get $values mirror_error_pct]
        if {![string is double -strict $error]} {
            fail "$corner: mirror error \"$error\" is not a number"
        }
        dict set errors $corner [expr {abs($error)}]
    }
    ::capstan::corners::worst $errors max
}

# Resistor segments whose I_REF at tt lies nearest the target
proc ::capstan::bias::nearest {currents target} {
    if {[catch {dict size $currents} size] || $size == 0} {
        fail "no I_REF to choose from"
    }
    set best ""
    dict for {count current} $currents {
        if {![string is double -strict $current] || $current <= 0} {
            fail "segments $count: \"$current\" is not a current"
        }
        set miss [expr {abs($current - $target)}]
        if {$best eq "" || $miss < $bestMiss} {
            set best $count
            set bestMiss $miss
        }
    }
    return $best
}

# Weak-inversion estimate of Rs in segments: n UT ln(K) / I_REF
proc ::capstan::bias::first_guess {} {
    variable design
    variable slope
    variable segment
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set resistance [expr {$slope * $thermal * log([dict get $design ratio]) / [dict get $design iref]}]
    expr {max(2, round($resistance / $segment))}
}

proc ::capstan::bias::base_sizes {rs rc pulldown} {
    variable design
    set mirror [dict get $design mirror]
    set pair [dict get $design pair]
    set iref [dict get $design iref]
    set out [expr {max(1, round($pulldown / $iref * $mirror))}]
    dict create \
        bias_pair $pair bias_ratio [dict get $design ratio] bias_mirror $mirror \
        bias_rs $rs bias_rc $rc \
        bias_amp [expr {max(1, round([dict get $design amp] / $iref * $pair))}] \
        bias_tpm $out bias_dbc $out bias_pull [dict get $design pull]
}

proc ::capstan::bias::pick_rs {spec workers rc pulldown start} {
    variable design
    set target [dict get $design iref]
    set guesses [lsort -integer -unique [lmap step {-2 -1 0 1 2} {expr {max(1, $start + $step)}}]]
    for {set round 0} {$round < 6} {incr round} {
        set currents {}
        foreach rs $guesses {
            set table [runs $spec [base_sizes $rs $rc $pulldown] $workers rs$rs-rc$rc tt]
            dict set currents $rs [expr {[dict get $table tt iref_ua] * 1e-6}]
        }
        set best [nearest $currents $target]
        if {$best != [lindex $guesses 0] && $best != [lindex $guesses end]} {
            return [list $best [dict get $currents $best]]
        }
        if {$best == 1 && [dict get $currents 1] < $target} {
            fail "one segment already gives less than [expr {$target * 1e6}] uA at tt"
        }
        set guesses [lsort -integer -unique [lmap step {-2 -1 0 1 2} {expr {max(1, $best + 2 * $step)}}]]
    }
    fail "no segment count brackets [expr {$target * 1e6}] uA at tt"
}

# The Rc count with the smallest worst mirror error among those whose least
# margin reaches the floor; candidates maps a count to {margin error}
proc ::capstan::bias::choose_rc {candidates floor} {
    if {[catch {dict size $candidates} size] || $size == 0} {
        fail "no Rc candidate"
    }
    set best ""
    set widest ""
    dict for {count figures} $candidates {
        if {[llength $figures] != 2 || ![string is double -strict [lindex $figures 0]]
                || ![string is double -strict [lindex $figures 1]]} {
            fail "Rc $count: \"$figures\" is not a margin and an error"
        }
        lassign $figures margin error
        if {$widest eq "" || $margin > $widestMargin} {
            set widest $count
            set widestMargin $margin
        }
        if {$margin < $floor} {
            continue
        }
        if {$best eq "" || $error < $bestError} {
            set best $count
            set bestError $error
        }
    }
    if {$best eq ""} {
        fail [format "no Rc keeps %.0f mV of saturation margin at every corner, the best is Rc %s with %.0f mV" \
            [expr {$floor * 1e3}] $widest [expr {$widestMargin * 1e3}]]
    }
    return $best
}

# I_REF must stay in range and every mirror within its error at every
# sizing corner, the crossings included, which signoff does not run
proc ::capstan::bias::judge {table} {
    variable iref_range
    variable error_limit
    lassign $iref_range low high
    dict for {corner values} $table {
        foreach name {iref_ua mirror_error_pct} {
            if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
                fail "$corner: no number for $name"
            }
        }
        set iref [dict get $values iref_ua]
        if {$iref < $low || $iref > $high} {
            fail [format "%s: I_REF %.2f uA lies outside %g to %g uA" $corner $iref $low $high]
        }
        set error [expr {abs([dict get $values mirror_error_pct])}]
        if {$error > $error_limit} {
            fail [format "%s: mirror error %.2f %% exceeds %g %%" $corner $error $error_limit]
        }
    }
    return ok
}

proc ::capstan::bias::size {spec workers pulldown} {
    variable rc_factors
    variable margin_floor
    if {![string is double -strict $pulldown] || $pulldown <= 0} {
        fail "pull-down current \"$pulldown\" is not a positive current"
    }
    set corners [::capstan::spec::corners $spec]
    foreach corner {tt ss_cold} {
        if {$corner ni $corners} {
            fail "the spec has no corner $corner"
        }
    }
    set log {}

    # Rs for I_REF at tt, with a first cascode drop
    set rs [first_guess]
    lassign [pick_rs $spec $workers [expr {round(2.5 * $rs)}] $pulldown $rs] rs current
    lappend log "Rs $rs segments gives I_REF [format %.2f [expr {$current * 1e6}]] uA at tt"

    # Rc: every output and core device saturated at every corner, then the
    # smallest worst mirror error
    set candidates {}
    foreach factor $rc_factors {
        set rc [expr {round($factor * $rs)}]
        set sizes [base_sizes $rs $rc $pulldown]
        set table [runs $spec $sizes $workers rs$rs-rc$rc $corners 1]
        lassign [least_margin $table [devices $sizes]] margin where
        lassign [worst_error $table] error at
        dict set candidates $rc [list $margin $error]
        lappend log [format "Rc %d segments: least margin %.0f mV at %s, worst mirror error %.2f %% at %s" \
            $rc [expr {$margin * 1e3}] $where $error $at]
    }
    set best [choose_rc $candidates $margin_floor]

    # Rs again with that Rc
    lassign [pick_rs $spec $workers $best $pulldown $rs] rs current
    set sizes [base_sizes $rs $best $pulldown]
    lappend log "chosen Rs $rs and Rc $best segments, I_REF [format %.2f [expr {$current * 1e6}]] uA at tt"
    finish $spec $sizes $workers $log
}

# The same generator with count units on the IB_TPM output, which the
# comparators' speed decides
proc ::capstan::bias::with_tpm {spec sized count workers} {
    if {![string is integer -strict $count] || $count < 1} {
        fail "IB_TPM output \"$count\" is not a count of at least 1"
    }
    set sizes [dict get $sized sizes]
    dict set sizes bias_tpm $count
    set log [dict get $sized log]
    lappend log "IB_TPM output $count units of [dict get $sizes bias_mirror] for the comparators' speed"
    finish $spec $sizes $workers $log tpm$count
}

# Current table and start-up at every corner, judged
proc ::capstan::bias::finish {spec sizes workers log {tag final}} {
    set corners [::capstan::spec::corners $spec]
    set table [runs $spec $sizes $workers $tag $corners 1]
    set started [startup $spec $sizes $workers $tag $corners]
    lassign [least_margin $table [devices $sizes]] margin where
    if {$margin < 0} {
        fail [format "%s is out of saturation by %.0f mV" $where [expr {-$margin * 1e3}]]
    }
    judge $table
    dict for {corner values} $started {
        judge [dict create startup_$corner [dict create iref_ua [dict get $values iref_ua] mirror_error_pct 0]]
    }
    set currents {}
    dict for {corner values} $table {
        set row {}
        foreach name {iref ib_tpm ib_dbc ib_amp iin} {
            dict set row $name [expr {[dict get $values ${name}_ua] * 1e-6}]
        }
        dict set currents $corner $row
    }
    dict create sizes $sizes currents $currents log $log \
        report [report $sizes $table $log $started] \
        operating [operating $spec ss_cold [dict get $table ss_cold] [devices $sizes]]
}

# The startup bench at some corners: I_REF at 5 us and the settling time
proc ::capstan::bias::startup {spec sizes workers tag corners} {
    set folder [::capstan::decks::folder $spec bias $tag]
    set netlist [file join $folder bias.spice]
    write $sizes $folder "the bias sizing step"
    set deck [list apply {{spec netlist sizes corner} {
        bench_deck $spec $corner $netlist $sizes startup
    } ::capstan::bias} $spec $netlist $sizes]
    set table [::capstan::decks::run_corners $spec [list bias $tag] $corners $deck \
        {iref_ua settle_ns} $workers startup_]
    dict map {corner values} $table {
        dict create iref_ua [dict get $values iref_ua] settle_ns [dict get $values settle_ns]
    }
}

proc ::capstan::bias::report {sizes table log {started {}}} {
    set text "# Bias generator: [join [lmap {key value} $sizes {string cat "$key $value"}] {, }]\n"
    foreach line $log {
        append text "# $line\n"
    }
    append text "# Currents in uA, each output at its load; errors against the unit ratio times I_REF, in %;\n"
    append text "# I_VIN is all the current drawn from VIN, I_SU the part left in the start-up sense path\n"
    append text [format "%-12s %8s %8s %8s %8s %8s %8s %8s %8s %8s\n" \
        corner I_REF IB_AMP IB_TPM IB_DBC err_AMP err_TPM err_DBC I_VIN I_SU]
    set figures {}
    dict for {corner values} $table {
        set row {}
        foreach name {iref ib_amp ib_tpm ib_dbc} {
            lappend row [dict get $values ${name}_ua]
            dict set figures $name $corner [dict get $values ${name}_ua]
        }
        foreach name {amp tpm dbc} {
            set error [dict get $values error_${name}_pct]
            lappend row $error
            dict set figures error_$name $corner [expr {abs($error)}]
        }
        lappend row [dict get $values iin_ua] [expr {[dict get $values i_su_sense] * 1e6}]
        dict set figures iin $corner [dict get $values iin_ua]
        dict set figures isu $corner [expr {[dict get $values i_su_sense] * 1e6}]
        append text [format "%-12s %8.2f %8.2f %8.2f %8.2f %+8.2f %+8.2f %+8.2f %8.2f %8.3f\n" $corner {*}$row]
    }
    foreach {name sense unit} {
        iref min uA iref max uA ib_amp min uA ib_tpm min uA ib_dbc min uA
        error_amp max % error_tpm max % error_dbc max % iin max uA isu max uA
    } {
        lassign [::capstan::corners::worst [dict get $figures $name] $sense] value corner
        append text [format "worst %s %s %.2f %s at %s\n" $sense $name $value $unit $corner]
    }
    if {[dict size $started] > 0} {
        append text "# Start-up: VIN ramp 0 to the corner's VIN in 1 us, EN tied to VIN\n"
        append text [format "%-12s %12s %10s\n" corner I_REF_5us_uA settle_ns]
        set settle {}
        dict for {corner values} $started {
            append text [format "%-12s %12.2f %10.0f\n" $corner [dict get $values iref_ua] [dict get $values settle_ns]]
            dict set settle $corner [dict get $values settle_ns]
        }
        lassign [::capstan::corners::worst $settle max] value corner
        append text [format "worst max settle %.0f ns at %s\n" $value $corner]
    }
    return $text
}

# VDS - VDsat of one device of every group at one corner
proc ::capstan::bias::operating {spec corner values devices} {
    set vin [dict get $spec corners $corner vin]
    set text "# Operating point at $corner, VIN $vin V: VDS - VDsat of one device of each group\n"
    append text [format "%-10s %-4s %-8s %10s %10s\n" device type role margin_mV id_uA]
    foreach device $devices {
        lassign $device name path type role
        set margin [expr {[dict get $values m_$name] * 1e3}]
        set flag ""
        if {$margin < 0} {
            set flag [expr {$role eq "switch" ? "  negative, switch" : "  NEGATIVE"}]
        }
        append text [format "%-10s %-4s %-8s %10.1f %10.4f%s\n" $name $type $role $margin \
            [expr {[dict get $values i_$name] * 1e6}] $flag]
    }
    return $text
}
