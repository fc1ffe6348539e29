# SPICE views of the LDO cells, one file per cell

namespace eval ::capstan::netlist {
    variable leaves {
        punit_slice {
            ports {VIN VOUT G}
            body {XM VOUT G VIN VIN sg13_lv_pmos w=4u l=0.13u ng=2}
        }
        cmp_p {
            ports {VOUT VTB D}
            body {XM D VTB VOUT VOUT sg13_lv_pmos w=0.5u l=1u ng=1}
        }
        cmp_n {
            ports {D VTBN VSS}
            body {XM D VTBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1}
        }
        cmp_x {
            ports {D VTBN S VSS}
            body {XMX D VTBN X VSS sg13_lv_nmos w=1u l=2u ng=1
XMY X S VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1}
        }
        tpm_leg {
            ports {VAREF VTB Q VSS}
            body {XM X VTB VAREF VAREF sg13_lv_pmos w=0.5u l=2u ng=1
XS X Q VTB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1}
        }
        tpm_fine {
            ports {VAREF VTB Q VSS}
            body {XM X VTB VAREF VAREF sg13_lv_pmos w=0.5u l=80u ng=1
XS X Q VTB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1}
        }
        drv_p {
            ports {OUT IN VIN}
            body {XM OUT IN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1}
        }
        drv_n {
            ports {OUT IN VSS}
            body {XM OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1}
        }
        dbr_sw {
            ports {D G S VSS}
            body {XM D G S VSS sg13_lv_nmos w=1u l=0.13u ng=1}
        }
        cmim_unit {
            ports {VOUT VSS}
            body {XC VOUT VSS cap_cmim w=75u l=75u}
        }
    }
}

# Leaf devices, for the sizing decks
proc ::capstan::netlist::leaf_width {leaf} {
    variable leaves
    regexp {w=([0-9.]+)u} [dict get $leaves $leaf body] -> width
    return [expr {$width * 1e-6}]
}

proc ::capstan::netlist::subckt {name ports lines} {
    set text ".subckt $name [join $ports]\n"
    foreach line $lines {
        append text "$line\n"
    }
    append text ".ends $name\n"
}

# A leaf whose devices are multiplied by the parameter count. Parallel copies
# of one leaf share every node, so in a deck without mismatch one such group
# stands in exactly for count leaves.
proc ::capstan::netlist::group {name} {
    variable leaves
    set leaf [dict get $leaves $name]
    set lines [lmap line [split [dict get $leaf body] \n] {string cat $line " m={count}"}]
    set text ".subckt ${name}_group [join [dict get $leaf ports]] count=1\n"
    foreach line $lines {
        append text "$line\n"
    }
    append text ".ends ${name}_group\n"
}

proc ::capstan::netlist::leaf {name} {
    variable leaves
    set leaf [dict get $leaves $name]
    subckt $name [dict get $leaf ports] [split [dict get $leaf body] \n]
}

proc ::capstan::netlist::power_stage {sizes} {
    set slices [dict get $sizes power_slices]
    set lines {}
    for {set unit 0} {$unit < 4} {incr unit} {
        for {set slice 0} {$slice < $slices} {incr slice} {
            lappend lines "xu${unit}_$slice VIN VOUT VG$unit punit_slice"
        }
    }
    subckt power_stage {VIN VOUT VG0 VG1 VG2 VG3} $lines
}

proc ::capstan::netlist::quantizer {sizes} {
    set lines {}
    foreach index {0 1 2 3} {
        for {set j 0} {$j < [lindex [dict get $sizes cmp_p] $index]} {incr j} {
            lappend lines "xp${index}_$j VOUT VTB C$index cmp_p"
        }
        for {set j 0} {$j < [dict get $sizes cmp_n]} {incr j} {
            lappend lines "xn${index}_$j C$index VTBN VSS cmp_n"
        }
        for {set j 0} {$j < [lindex [dict get $sizes cmp_x] $index]} {incr j} {
            lappend lines "xx${index}_$j C$index VTBN S$index VSS cmp_x"
        }
    }
    lappend lines {*}[tpm $sizes]
    subckt quantizer [quantizer_ports] $lines
}

proc ::capstan::netlist::quantizer_ports {} {
    concat {VOUT VAREF VTB VTBN VSS} [lmap bit [bits] {string cat Q $bit}] {S0 S1 S2 S3 C0 C1 C2 C3}
}

proc ::capstan::netlist::bits {} {
    list 0 1 2 3 4 5 6 7 8 9 10 11
}

# Trip-point modulator: the replica on VAREF, its pull-down, the VTBN
# diode that takes the bias current, and the switched legs of Q
proc ::capstan::netlist::tpm {sizes} {
    set lines {}
    for {set j 0} {$j < [dict get $sizes tpm_base]} {incr j} {
        lappend lines "xr_$j VAREF VTB VTB cmp_p"
    }
    for {set j 0} {$j < [dict get $sizes tpm_pulldown]} {incr j} {
        lappend lines "xrn_$j VTB VTBN VSS cmp_n"
    }
    for {set j 0} {$j < [dict get $sizes tpm_diode]} {incr j} {
        lappend lines "xd_$j VTBN VTBN VSS cmp_n"
    }
    foreach bit [bits] weight [dict get $sizes tpm_bits] {
        lassign $weight leaf count
        for {set j 0} {$j < $count} {incr j} {
            lappend lines "xq${bit}_$j VAREF VTB Q$bit VSS $leaf"
        }
    }
    return $lines
}

# Stage nets of driver i: Ci in, then Ai, Bi, Si (step leg) and VGi
proc ::capstan::netlist::stage_nets {index} {
    list C$index A$index B$index S$index VG$index
}

proc ::capstan::netlist::drivers_ports {} {
    concat {VIN VSS} [lmap index {0 1 2 3} {string cat C $index}] \
        [lmap index {0 1 2 3} {string cat S $index}] [lmap index {0 1 2 3} {string cat VG $index}]
}

# Four identical drivers; stage k of each has its counts of drv_p and drv_n
proc ::capstan::netlist::drivers {sizes} {
    set stages [dict get $sizes drv_stages]
    set lines {}
    foreach index {0 1 2 3} {
        set nets [stage_nets $index]
        set stage 0
        foreach counts $stages {
            lassign $counts pull_up pull_down
            set in [lindex $nets $stage]
            set out [lindex $nets [incr stage]]
            for {set j 0} {$j < $pull_up} {incr j} {
                lappend lines "xp${index}_${stage}_$j $out $in VIN drv_p"
            }
            for {set j 0} {$j < $pull_down} {incr j} {
                lappend lines "xn${index}_${stage}_$j $out $in VSS drv_n"
            }
        }
    }
    subckt drivers [drivers_ports] $lines
}

proc ::capstan::netlist::db_replicas_ports {} {
    concat {VIN VSS VTB VTBN VDREF_H VDREF_L EN} [lmap index {0 1 2 3} {string cat RH $index}] \
        [lmap index {0 1 2 3} {string cat RL $index}]
}

# One replica pair per comparator, each replica made of that comparator's
# own leaves with the step leg off and the source on VDREF_H or VDREF_L.
# EN closes dbr_switch parallel switches between the sense drain and the
# pull-downs, so with EN low no current flows. The pull-downs must keep
# their sources on VSS, so the switch is on the drain side. Its drop lowers
# the pull-downs' drain voltage against the comparator's own at the trip
# point, which offsets the replica by about 4 mV for one switch at tt, so
# the switch is made wide. A NAND with EN buffers the output to VIN levels,
# so that with EN low, when the output floats up to VDREF, the buffer draws
# no current. Its input devices are dbr_buffer copies of the driver's first
# stage, NMOS source on VSS with the EN device above it, so its threshold
# stays close to the driver's. The copies average the mismatch of these
# short devices, which at ff_hot spread the two replicas of a pair by 3.2 mV
# (one sigma) with one copy and 2.2 mV with four. RHi and RLi are high
# while that DREF lies above the replica's trip point.
proc ::capstan::netlist::db_replicas {sizes} {
    set lines {}
    foreach side {H L} {
        foreach index {0 1 2 3} {
            set name $side$index
            for {set j 0} {$j < [lindex [dict get $sizes cmp_p] $index]} {incr j} {
                lappend lines "xp${name}_$j VDREF_$side VTB O$name cmp_p"
            }
            for {set j 0} {$j < [dict get $sizes dbr_switch]} {incr j} {
                lappend lines "xe${name}_$j O$name EN D$name VSS dbr_sw"
            }
            for {set j 0} {$j < [dict get $sizes cmp_n]} {incr j} {
                lappend lines "xn${name}_$j D$name VTBN VSS cmp_n"
            }
            for {set j 0} {$j < [lindex [dict get $sizes cmp_x] $index]} {incr j} {
                lappend lines "xx${name}_$j D$name VTBN VSS VSS cmp_x"
            }
            for {set j 0} {$j < [dict get $sizes dbr_buffer]} {incr j} {
                lappend lines "xba${name}_$j X$name O$name VIN drv_p" "xbc${name}_$j X$name EN M$name VSS dbr_sw" \
                    "xbd${name}_$j M$name O$name VSS drv_n"
            }
            lappend lines "xbb$name X$name EN VIN drv_p" \
                "xbe$name R$side$index X$name VIN drv_p" "xbf$name R$side$index X$name VSS drv_n"
        }
    }
    subckt db_replicas [db_replicas_ports] $lines
}

proc ::capstan::netlist::fast_loop_ports {} {
    concat {VIN VOUT VSS VTB VTBN VAREF} [lmap bit [bits] {string cat Q $bit}]
}

# Quantizer, drivers, power stage and C_O
proc ::capstan::netlist::fast_loop {} {
    set codes [lmap bit [bits] {string cat Q $bit}]
    set states {S0 S1 S2 S3}
    set outputs {C0 C1 C2 C3}
    set gates {VG0 VG1 VG2 VG3}
    set lines [list \
        "xq VOUT VAREF VTB VTBN VSS [join $codes] [join $states] [join $outputs] quantizer" \
        "xd VIN VSS [join $outputs] [join $states] [join $gates] drivers" \
        "xp VIN VOUT [join $gates] power_stage" \
        "xc VOUT VSS output_cap"]
    subckt fast_loop [fast_loop_ports] $lines
}

# One file per cell; a block file carries its leaves too, so it reads alone
proc ::capstan::netlist::write {sizes folder source} {
    file mkdir $folder
    set header "* Written by capstan from $source; do not edit\n"
    set blocks [dict create \
        power_stage [list punit_slice [power_stage $sizes]] \
        quantizer [list {cmp_p cmp_n cmp_x tpm_leg tpm_fine} [quantizer $sizes]] \
        drivers [list {drv_p drv_n} [drivers $sizes]] \
        db_replicas [list {cmp_p cmp_n cmp_x drv_p drv_n dbr_sw} [db_replicas $sizes]]]
    foreach name {punit_slice cmp_p cmp_n cmp_x tpm_leg tpm_fine drv_p drv_n dbr_sw} {
        write_file [file join $folder $name.spice] "$header[leaf $name]"
    }
    dict for {name block} $blocks {
        lassign $block used text
        set all $header
        foreach leaf $used {
            append all [leaf $leaf]
        }
        write_file [file join $folder $name.spice] "$all$text"
    }
    return [concat {punit_slice cmp_p cmp_n cmp_x tpm_leg tpm_fine drv_p drv_n dbr_sw} [dict keys $blocks]]
}

proc ::capstan::netlist::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Counts for the tiling scripts
proc ::capstan::netlist::write_sizes {sizes path source} {
    set text "# Written by capstan from $source; read by layout/tile.tcl\ndict create"
    dict for {key value} $sizes {
        append text " \\\n    $key [list $value]"
    }
    write_file $path "$text\n"
}

# The fast loop carries the block files it uses, each with its own leaves
proc ::capstan::netlist::write_fast_loop {folder source} {
    set text "* Written by capstan from $source; do not edit\n"
    foreach block {quantizer drivers power_stage output_cap} {
        set path [file join $folder $block.spice]
        if {[catch {
            set channel [open $path]
            set lines [split [read $channel] \n]
            close $channel
        }]} {
            return -code error -errorcode CAPSTAN "netlist: no $path for the fast loop"
        }
        append text [join [lrange $lines 1 end] \n]
    }
    append text [fast_loop]
    write_file [file join $folder fast_loop.spice] $text
}
