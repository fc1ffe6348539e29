# Trip-point modulator: replica on VAREF and the 12-bit pull-up of Q

namespace eval ::capstan::tpm {
    variable design {
        diode_count 2
        margin 10e-3
        carry_margin 0.05
        most_fine_bits 7
        bits 12
    }
}

proc ::capstan::tpm::fail {message} {
    return -code error -errorcode CAPSTAN "tpm: $message"
}

proc ::capstan::tpm::top_code {} {
    variable design
    expr {(1 << [dict get $design bits]) - 1}
}

# Bit groups: fine bits are 1, 2, 4 ... tpm_fine legs, the rest 1, 2, 4 ... coarse units of tpm_leg
proc ::capstan::tpm::weights {fine_bits unit} {
    variable design
    set weights {}
    for {set bit 0} {$bit < [dict get $design bits]} {incr bit} {
        if {$bit < $fine_bits} {
            lappend weights [list tpm_fine [expr {1 << $bit}]]
        } else {
            lappend weights [list tpm_leg [expr {$unit << ($bit - $fine_bits)}]]
        }
    }
    return $weights
}

# Alter lines that put code on the Q sources
proc ::capstan::tpm::code_lines {code vdd} {
    variable design
    set lines {}
    for {set bit 0} {$bit < [dict get $design bits]} {incr bit} {
        lappend lines "alter vq$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    join $lines \n
}

proc ::capstan::tpm::state_lines {state vdd} {
    join [lmap index {0 1 2 3} {
        string cat "alter vs$index dc=" [expr {$index < $state ? $vdd : 0}]
    }] \n
}

# Quantizer with its TPM, the VAREF and bias sources, and the code sources.
# A compact circuit holds one group per set of parallel leaves, for the
# TPM's own decks, which have no mismatch; the trips bench uses the leaves.
proc ::capstan::tpm::circuit {spec sizes current {compact 0}} {
    set text ""
    if {$compact} {
        foreach leaf {cmp_p cmp_n cmp_x} {
            append text [::capstan::netlist::group $leaf]
        }
        foreach index {0 1 2 3} {
            append text "xp$index vout vtb c$index cmp_p_group count=[lindex [dict get $sizes cmp_p] $index]\n"
            append text "xn$index c$index vtbn 0 cmp_n_group count=[dict get $sizes cmp_n]\n"
            set legs [lindex [dict get $sizes cmp_x] $index]
            if {$legs > 0} {
                append text "xx$index c$index vtbn s$index 0 cmp_x_group count=$legs\n"
            }
        }
        append text [deck_lines $spec $sizes]
    } else {
        foreach leaf {cmp_p cmp_n cmp_x tpm_leg tpm_fine} {
            append text [::capstan::netlist::leaf $leaf]
        }
        append text [::capstan::netlist::quantizer $sizes]
        set qs [lmap bit [::capstan::netlist::bits] {string cat q $bit}]
        append text "xq vout varef vtb vtbn 0 [join $qs] s0 s1 s2 s3 c0 c1 c2 c3 quantizer\n"
        append text "vref varef 0 [dict get $spec varef]\n"
        foreach q $qs {
            append text "v$q $q 0 0\n"
        }
    }
    append text "vout vout 0 [dict get $spec varef]\nibias 0 vtbn $current\n"
    append text "vs0 s0 0 0\nvs1 s1 0 0\nvs2 s2 0 0\nvs3 s3 0 0\nehalf half 0 vout 0 0.5\n"
}

# The TPM as groups of leaves, with the group subcircuits, on nets varef,
# vtb, vtbn, vss and q0 to q11
proc ::capstan::tpm::compact_lines {sizes} {
    set text ""
    foreach leaf {cmp_p cmp_n tpm_leg tpm_fine} {
        append text [::capstan::netlist::group $leaf]
    }
    append text "xr varef vtb vtb cmp_p_group count=[dict get $sizes tpm_base]\n"
    append text "xrn vtb vtbn vss cmp_n_group count=[dict get $sizes tpm_pulldown]\n"
    append text "xd vtbn vtbn vss cmp_n_group count=[dict get $sizes tpm_diode]\n"
    foreach bit [::capstan::netlist::bits] weight [dict get $sizes tpm_bits] {
        lassign $weight leaf count
        append text "xq$bit varef vtb q$bit vss ${leaf}_group count=$count\n"
    }
    return $text
}

# Trip point of one comparator by a coarse and then a fine sweep of VOUT
proc ::capstan::tpm::trip_lines {index name} {
    return "dc vout 0.3 1.4 2m
meas dc coarse_$name when v(c$index)=v(half) cross=1
let low_$name = coarse_$name - 0.006
let high_$name = coarse_$name + 0.006
dc vout \$&low_$name \$&high_$name 0.05m
meas dc $name when v(c$index)=v(half) cross=1
echo $name = \$&$name"
}

proc ::capstan::tpm::sizes_with {sizes base weights} {
    variable design
    dict set sizes tpm_base $base
    dict set sizes tpm_pulldown [dict get $::capstan::comparators::design pulldown_count]
    dict set sizes tpm_diode [dict get $design diode_count]
    dict set sizes tpm_bits $weights
    return $sizes
}

# CMP0's trip point in code state 0 with Q = 0
proc ::capstan::tpm::base_deck {spec sizes currents corner} {
    set vdd [dict get $spec corners $corner vin]
    set body "[circuit $spec $sizes [dict get $currents $corner] 1].control\nset num_threads=1\n"
    append body "[code_lines 0 $vdd]\n[state_lines 0 $vdd]\n[trip_lines 0 trip]\n.endc"
    ::capstan::decks::deck "tpm base" $spec $corner $body
}

# Worst base trip point over corners
proc ::capstan::tpm::probe_base {spec sizes currents workers base} {
    set trial [sizes_with $sizes $base [weights 5 1]]
    set table [::capstan::decks::run_corners $spec [list tpm base$base] [::capstan::spec::corners $spec] \
        [list ::capstan::tpm::base_deck $spec $trial $currents] trip $workers]
    ::capstan::corners::worst [dict map {corner values} $table {dict get $values trip}] max
}

# Current of one coarse leg over one fine leg, both on, at the replica's VTB
proc ::capstan::tpm::ratio_deck {spec sizes currents codes corner} {
    set vdd [dict get $spec corners $corner vin]
    set body "[circuit $spec $sizes [dict get $currents $corner] 1]"
    append body "[::capstan::netlist::leaf tpm_leg][::capstan::netlist::leaf tpm_fine]"
    append body "von von 0 $vdd\nxcoarse varef coarse von 0 tpm_leg\necoarse coarse 0 vtb 0 1\n"
    append body "xfine varef fine von 0 tpm_fine\nefine fine 0 vtb 0 1\n"
    append body ".control\nset num_threads=1\n[state_lines 0 $vdd]\n"
    foreach code $codes {
        append body "[code_lines $code $vdd]\nop\nlet ratio = i(ecoarse)/i(efine)\necho ratio_$code = \$&ratio\n"
    }
    append body ".endc"
    ::capstan::decks::deck "tpm leg ratio" $spec $corner $body
}

# Leg ratio with Q at the bottom, middle and top of its range; the least
# ratio counts
proc ::capstan::tpm::ratios {spec sizes currents workers} {
    set codes [list 0 [expr {([top_code] + 1) / 2 - 1}] [top_code]]
    set table [::capstan::decks::run_corners $spec {tpm ratio} [::capstan::spec::corners $spec] \
        [list ::capstan::tpm::ratio_deck $spec $sizes $currents $codes] \
        [lmap code $codes {string cat ratio_ $code}] $workers]
    dict map {corner values} $table {lindex [::capstan::corners::worst $values min] 0}
}

# Most fine bits whose sum stays a margin below one coarse leg at every corner
proc ::capstan::tpm::fine_bits {ratios} {
    variable design
    lassign [::capstan::corners::worst $ratios min] least corner
    set bits 0
    set allowed [expr {$least * (1.0 - [dict get $design carry_margin])}]
    while {$bits < [dict get $design most_fine_bits] && (1 << ($bits + 1)) - 1 < $allowed} {
        incr bits
    }
    if {$bits == 0} {
        fail "a coarse leg carries only $least fine legs at $corner"
    }
    return $bits
}

# Codes at each carry of the binary weights, and the ends of the range
proc ::capstan::tpm::carry_codes {} {
    variable design
    set codes {0 1}
    for {set bit 1} {$bit < [dict get $design bits]} {incr bit} {
        lappend codes [expr {(1 << $bit) - 1}] [expr {1 << $bit}]
    }
    lappend codes [expr {[top_code] - 1}] [top_code]
    lsort -integer -unique $codes
}

# VTB at every carry code, the range ends and the LSB effects, one deck a corner
proc ::capstan::tpm::range_deck {spec sizes corner current} {
    set vdd [dict get $spec corners $corner vin]
    set top [top_code]
    set body "[circuit $spec $sizes $current 1].control\nset num_threads=1\n[state_lines 0 $vdd]\n"
    foreach code [carry_codes] {
        append body "[code_lines $code $vdd]\nop\necho vtb_$code = \$&v(vtb)\n"
    }
    foreach {code name} [list 0 low 1 low_next [expr {$top - 1}] high_last $top high] {
        append body "[code_lines $code $vdd]\n[trip_lines 0 $name]\n"
    }
    append body "[state_lines 3 $vdd]\n[trip_lines 3 top]\n.endc"
    ::capstan::decks::deck "tpm range" $spec $corner $body
}

proc ::capstan::tpm::range_expect {} {
    concat [lmap code [carry_codes] {string cat vtb_ $code}] {low low_next high_last high top}
}

# Monotonic at every carry, and the trip points inside the range with margin
proc ::capstan::tpm::judge {spec table} {
    variable design
    set centre [expr {([dict get $spec vdref_l] + [dict get $spec vdref_h]) / 2.0}]
    set margin [dict get $design margin]
    set problems {}
    dict for {corner values} $table {
        set previous ""
        foreach code [carry_codes] {
            set vtb [dict get $values vtb_$code]
            if {$previous ne "" && $vtb <= [lindex $previous 1]} {
                lappend problems "$corner: VTB falls from Q = [lindex $previous 0] to $code"
            }
            set previous [list $code $vtb]
        }
        if {[dict get $values low] > $centre - $margin} {
            lappend problems "$corner: CMP0 at Q = 0 trips at [format %.2f [expr {[dict get $values low] * 1e3}]] mV, not [format %.0f [expr {$margin * 1e3}]] mV below the window centre"
        }
        if {[dict get $values top] < $centre + $margin} {
            lappend problems "$corner: CMP3 in code state 3 at Q = [top_code] trips at [format %.2f [expr {[dict get $values top] * 1e3}]] mV, not [format %.0f [expr {$margin * 1e3}]] mV above the window centre"
        }
    }
    return $problems
}

proc ::capstan::tpm::range_table {spec sizes currents workers} {
    set deck [list apply {{spec sizes currents corner} {
        range_deck $spec $sizes $corner [dict get $currents $corner]
    } ::capstan::tpm} $spec $sizes $currents]
    ::capstan::decks::run_corners $spec {tpm range} [::capstan::spec::corners $spec] \
        $deck [range_expect] $workers
}

# Base replica and the split into fine and coarse bits, before the comparators
# are sized: only CMP0's sense count matters, the others draw no DC current
# from VTB. Returns the tpm_* counts with the leg ratios.
proc ::capstan::tpm::size {spec first currents workers} {
    variable design
    set centre [expr {([dict get $spec vdref_l] + [dict get $spec vdref_h]) / 2.0}]
    set limit [expr {$centre - [dict get $design margin]}]
    set sizes [dict create cmp_p [list $first $first $first $first] cmp_n [dict get $::capstan::comparators::design pulldown_count] cmp_x {0 0 0 0}]

    # largest replica whose Q = 0 trip point stays below the window at every corner
    set low 1
    set high [expr {$first - 1}]
    if {[lindex [probe_base $spec $sizes $currents $workers $low] 0] > $limit} {
        fail "one replica leaf already puts CMP0 within the margin of the window centre"
    }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex [probe_base $spec $sizes $currents $workers $middle] 0] <= $limit} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    set base $low

    set ratios [ratios $spec [sizes_with $sizes $base [weights 5 1]] $currents $workers]
    set fine [fine_bits $ratios]
    set counts [dict filter [sizes_with {} $base [weights $fine 1]] key tpm_*]
    dict create sizes $counts ratios $ratios fine_bits $fine
}

# The range at every corner on the sized quantizer; a failure stops the tool
proc ::capstan::tpm::check_range {spec sized sizes currents workers} {
    set table [range_table $spec $sizes $currents $workers]
    set problems [judge $spec $table]
    if {[llength $problems] > 0} {
        fail [join $problems "; "]
    }
    dict set sized sizes $sizes
    dict set sized table $table
}

# Control lines of the Q search for one comparator output: from the top bit
# down, a bit stays while the comparator still trips below VOUT
proc ::capstan::tpm::search_lines {output vdd} {
    variable design
    set lines [list [code_lines 0 $vdd]]
    for {set bit [expr {[dict get $design bits] - 1}]} {$bit >= 0} {incr bit -1} {
        lappend lines "alter vq$bit dc=$vdd" "op" "let above = v($output) - v(half)" \
            "if above <= 0" "alter vq$bit dc=0" "end"
    }
    join $lines \n
}

# The TPM in groups with its VSS and code sources, for a deck whose ground is node 0
proc ::capstan::tpm::deck_lines {spec sizes} {
    set text "[compact_lines $sizes]vvss vss 0 0\nvref varef 0 [dict get $spec varef]\n"
    foreach bit [::capstan::netlist::bits] {
        append text "vq$bit q$bit 0 0\n"
    }
    return $text
}

# Q range table; codes holds the centring codes of the trips bench, place -> state -> code
proc ::capstan::tpm::report {spec sized codes} {
    set centre [expr {([dict get $spec vdref_l] + [dict get $spec vdref_h]) / 2.0}]
    set sizes [dict get $sized sizes]
    set fine [dict get $sized fine_bits]
    set top [top_code]
    set text "# TPM: replica [dict get $sizes tpm_base] cmp_p, pull-down [dict get $sizes tpm_pulldown] cmp_n, VTBN diode [dict get $sizes tpm_diode] cmp_n\n"
    append text "# Q bits 0 to [expr {$fine - 1}]: 1, 2, 4 ... tpm_fine legs; bits $fine to 11: 1, 2, 4 ... tpm_leg legs\n"
    lassign [::capstan::corners::worst [dict get $sized ratios] min] least where
    append text [format "# one tpm_leg carries %.1f tpm_fine legs or more (%s), %d fine legs sum to at most %.3f of it\n" \
        $least $where [expr {(1 << $fine) - 1}] [expr {((1 << $fine) - 1) / $least}]]
    append text "# Shifts are trip points less the window centre: CMP0 in code state 0 at Q = 0, CMP3 in code state 3 at Q = $top.\n"
    append text "# LSB effects are CMP0's trip-point moves from Q = 0 to 1 (largest) and from Q = [expr {$top - 1}] to $top (smallest).\n"
    append text "# lsb_vtb_mV is VTB's own move from Q = 0 to 1, from an operating point.\n"
    append text [format "%-12s %10s %10s %12s %10s %10s %10s %7s %7s %7s %7s\n" corner shift_0_mV shift_top_mV carry_vtb_mV lsb_max_mV lsb_min_mV lsb_vtb_mV Q0 Q1 Q2 Q3]
    set largest {}
    set smallest {}
    set carry_code [expr {1 << $fine}]
    dict for {corner values} [dict get $sized table] {
        set carry [expr {[dict get $values vtb_$carry_code] - [dict get $values vtb_[expr {$carry_code - 1}]]}]
        set most [expr {[dict get $values low_next] - [dict get $values low]}]
        set least [expr {[dict get $values high] - [dict get $values high_last]}]
        dict set largest $corner [expr {$most * 1e3}]
        dict set smallest $corner [expr {$least * 1e3}]
        set row [format "%-12s %10.2f %10.2f %12.3f %10.4f %10.4f %10.4f" $corner \
            [expr {([dict get $values low] - $centre) * 1e3}] [expr {([dict get $values top] - $centre) * 1e3}] \
            [expr {$carry * 1e3}] [expr {$most * 1e3}] [expr {$least * 1e3}] \
            [expr {([dict get $values vtb_1] - [dict get $values vtb_0]) * 1e3}]]
        foreach state {0 1 2 3} {
            if {[dict exists $codes $corner $state]} {
                append row [format " %7d" [dict get $codes $corner $state]]
            } else {
                append row [format " %7s" -]
            }
        }
        append text "$row\n"
    }
    lassign [::capstan::corners::worst $largest max] value corner
    append text [format "largest lsb_mv %.4f at %s\n" $value $corner]
    lassign [::capstan::corners::worst $smallest min] value corner
    append text [format "smallest lsb_mv %.4f at %s\n" $value $corner]
}
