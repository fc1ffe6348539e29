# Tests of the read-back check of the power units

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ngspice units} {
    source [file join $root capstan $part.tcl]
}
cd $root

set cases tests/cases
set scratch build/test/units
set leaf cells/punit_slice.mag
file mkdir $scratch

proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list ok $message]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc compare_case {name} {
    ::capstan::units::compare [file join $::cases units_$name.mag] $::leaf
}

# Writes units_same.mag with its text changed by map, as a case of its own.
# A map that changes nothing is a broken test, not a pass.
proc variant {name map} {
    set text [read_text [file join $::cases units_same.mag]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "variant $name changes nothing"
    }
    set path [file join $::scratch $name.mag]
    write_text $path $changed
    return $path
}

# The same case in half units, as Magic writes it under magscale 1 2
proc halved {source name} {
    set lines {}
    foreach line [split [read_text $source] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            tech {
                lappend lines $line "magscale 1 2"
                continue
            }
            rect - box {
                set numbers {}
                foreach value [lrange $words 1 end] {
                    lappend numbers [expr {2 * $value}]
                }
                set line "[lindex $words 0] [join $numbers]"
            }
            transform {
                lassign [lrange $words 1 end] a b c d e f
                set line "transform $a $b [expr {2 * $c}] $d $e [expr {2 * $f}]"
            }
        }
        lappend lines $line
    }
    set path [file join $::scratch $name.mag]
    write_text $path [join $lines \n]
    return $path
}

# Runs a Magic script from the repository root with BUILD set to build
proc magic_run {build script} {
    global env
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set saved [array get env BUILD]
    set env(BUILD) $build
    try {
        exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1
    } finally {
        unset -nocomplain env(BUILD)
        array set env $saved
    }
}

# Tiles a 2-slice power stage into folder with layout/tile.tcl
proc tile_two {folder} {
    file delete -force $folder
    write_text [file join $folder sizes.tcl] \
        "dict create power_slices 2 cmp_p {2 3 4 5} cmp_n 2 cmp_x {1 1 1 1}\
        tpm_base 1 tpm_pulldown 1 tpm_diode 1 tpm_bits {[lrepeat 12 {tpm_leg 1}]}\n"
    magic_run $folder layout/tile.tcl
    file join $folder mag power_stage.mag
}

# hand-written stages
test units-1.1 {four alike units pass} {
    compare_case same
} {ok 1 units 4 slices 2 detail {4 units of 2 punit_slice slices alike}}

test units-1.2 {strips split as Magic stores them, buses under via3} {
    compare_case split
} {ok 1 units 4 slices 2 detail {4 units of 2 punit_slice slices alike}}

test units-1.3 {a moved VOUT strap names its unit} {
    compare_case moved_strap
} {ok 0 units 4 slices 2 detail {unit 2 differs from unit 0 in metal3 at y 0.15 to 0.25 um of its row}}

test units-1.4 {a moved strap in unit 0 is caught and unit 0 is named} {
    compare_case moved_strap_first
} {ok 0 units 4 slices 2 detail {unit 0 differs from unit 1 in metal3 at y 0.15 to 0.25 um of its row}}

test units-1.5 {a mirrored slice fails} {
    compare_case flipped
} {ok 0 units 4 slices 2 detail {unit 1 differs from unit 0 in the orientation of slice 1 (1 0 0 -1 against 1 0 0 1)}}

test units-1.6 {a slice of another cell fails} {
    compare_case other_leaf
} {ok 0 units 4 slices 2 detail {unit 3 slice 1 uses cell punit_wide, not punit_slice}}

test units-1.7 {a slice out of place fails} {
    set path [variant units_shifted {{transform 1 0 260 0 1 1440} {transform 1 0 270 0 1 1440}}]
    ::capstan::units::compare $path $leaf
} {ok 0 units 4 slices 2 detail {unit 3 differs from unit 0 in the place of slice 1 (1.70 0.00 um from its slice 0 against 1.60 0.00 um)}}

test units-1.8 {a gate line of another length fails} {
    set path [variant units_gate {{rect -20 834 100 856} {rect -30 834 100 856}}]
    ::capstan::units::compare $path $leaf
} {ok 0 units 4 slices 2 detail {unit 1 differs from unit 0 in metal1 at y 3.54 to 3.76 um of its row}}

test units-1.9 {a stage in half units reads the same} {
    ::capstan::units::compare [halved [file join $cases units_same.mag] units_half] $leaf
} {ok 1 units 4 slices 2 detail {4 units of 2 punit_slice slices alike}}

test units-1.10 {a moved strap in half units is given in um} {
    ::capstan::units::compare [halved [file join $cases units_moved_strap.mag] units_half_moved] $leaf
} {ok 0 units 4 slices 2 detail {unit 2 differs from unit 0 in metal3 at y 0.15 to 0.25 um of its row}}

test units-1.11 {the leaf name can be given} {
    dict get [::capstan::units::compare [file join $cases units_same.mag] $leaf punit_wide] detail
} {unit 0 slice 0 uses cell punit_slice, not punit_wide}

# files that cannot be judged
test units-2.1 {a rect line with three numbers} {
    error_of {compare_case garbled}
} {CAPSTAN {units: tests/cases/units_garbled.mag line 15: cannot parse "rect 60 735 100"}}

test units-2.2 {a unit with a slice missing} {
    error_of {compare_case missing_slice}
} {CAPSTAN {units: tests/cases/units_missing_slice.mag: unit 2 holds 1 of the 2 slices of unit 0}}

test units-2.3 {missing stage file} -body {
    error_of {::capstan::units::compare build/test/units/no_such_stage.mag $leaf}
} -match glob -result {CAPSTAN {units: cannot read build/test/units/no_such_stage.mag (*}}

test units-2.4 {missing leaf file} -body {
    error_of {::capstan::units::compare [file join $cases units_same.mag] build/test/units/no_such_leaf.mag}
} -match glob -result {CAPSTAN {units: cannot read build/test/units/no_such_leaf.mag (*}}

test units-2.5 {a leaf without FIXED_BBOX} {
    error_of {::capstan::units::compare [file join $cases units_same.mag] [file join $cases units_leaf_nobox.mag]}
} {CAPSTAN {units: tests/cases/units_leaf_nobox.mag has no FIXED_BBOX property}}

test units-2.6 {a triangle in a paint section} {
    set path [variant units_triangle {{rect 60 735 100 945} {tri 60 735 100 945 se}}]
    error_of {::capstan::units::compare $path $leaf}
} {CAPSTAN {units: build/test/units/units_triangle.mag line 15: cannot parse "tri 60 735 100 945 se"}}

test units-2.7 {an arrayed instance} {
    set path [variant units_array {"use punit_slice  xu0_0\n" "use punit_slice  xu0_0\narray 0 1 160 0 0 480\n"}]
    error_of {::capstan::units::compare $path $leaf}
} {CAPSTAN {units: build/test/units/units_array.mag line 22: instance xu0_0 is an array}}

test units-2.8 {an instance of another name} {
    set path [variant units_name {xu3_1 xunit3_1}]
    error_of {::capstan::units::compare $path $leaf}
} {CAPSTAN {units: build/test/units/units_name.mag line 50: instance "xunit3_1" is not named xu<unit>_<slice>}}

test units-2.9 {a gap in the unit numbers} {
    set path [variant units_unit_gap {xu3_ xu4_}]
    error_of {::capstan::units::compare $path $leaf}
} {CAPSTAN {units: build/test/units/units_unit_gap.mag has no unit 3, but 4 is the highest}}

test units-2.10 {a gap in the slice numbers} {
    set path [variant units_slice_gap {xu1_1 xu1_2}]
    error_of {::capstan::units::compare $path $leaf}
} {CAPSTAN {units: build/test/units/units_slice_gap.mag: unit 1 has no slice 1}}

test units-2.11 {no unit instances} {
    set text [read_text [file join $cases units_same.mag]]
    regsub -all {use [^\n]*\ntimestamp [^\n]*\ntransform [^\n]*\nbox [^\n]*\n} $text {} text
    write_text [file join $scratch units_empty.mag] $text
    error_of {::capstan::units::compare [file join $scratch units_empty.mag] $leaf}
} {CAPSTAN {units: build/test/units/units_empty.mag has no unit instances}}

test units-2.12 {an instance placed twice} {
    set path [variant units_twice {xu3_1 xu3_0}]
    error_of {::capstan::units::compare $path $leaf}
} {CAPSTAN {units: build/test/units/units_twice.mag line 50: instance xu3_0 is placed twice}}

test units-2.13 {rows that overlap} {
    set path [variant units_overlap {{0 1 480} {0 1 240}}]
    error_of {::capstan::units::compare $path $leaf}
} {CAPSTAN {units: build/test/units/units_overlap.mag: the rows of unit 0 and unit 1 overlap}}

test units-2.14 {a file cut short} {
    set path [variant units_short {"<< end >>\n" ""}]
    error_of {::capstan::units::compare $path $leaf}
} {CAPSTAN {units: build/test/units/units_short.mag has no << end >> line}}

test units-2.15 {another technology} {
    set path [variant units_tech {{tech ihp-sg13g2} {tech sky130A}}]
    error_of {::capstan::units::compare $path $leaf}
} {CAPSTAN {units: build/test/units/units_tech.mag: tech sky130A is not known}}

test units-2.16 {a use cut short before its box} {
    set text [read_text [file join $cases units_same.mag]]
    regsub {box -17 15 177 472\n<< labels >>} $text {<< labels >>} text
    write_text [file join $scratch units_no_box.mag] $text
    error_of {::capstan::units::compare [file join $scratch units_no_box.mag] $leaf}
} {CAPSTAN {units: build/test/units/units_no_box.mag line 53: cannot parse "<< labels >>" in the use of xu3_1}}

# stages tiled by Magic
test units-3.1 {a 2-slice power stage tiled by Magic reads back alike} {
    ::capstan::units::compare [tile_two [file join $scratch tile]] $leaf
} {ok 1 units 4 slices 2 detail {4 units of 2 punit_slice slices alike}}

# Magic itself widens the strap, so the strips are Magic's own
test units-3.2 {a VOUT strap widened by Magic fails} {
    set folder [file join $scratch widened]
    set stage [file root [tile_two $folder]]
    set script [file join $folder widen.tcl]
    write_text $script [join [list \
        "drc off" "snap internal" "units microns" "addpath cells" \
        "load $stage" "box 11.2um 11.85um 13.2um 11.95um" "paint metal3" \
        "save $stage" "quit -noprompt" ""] \n]
    magic_run $folder $script
    ::capstan::units::compare $stage.mag $leaf
} {ok 0 units 4 slices 2 detail {unit 2 differs from unit 0 in metal3 at y 2.25 to 2.35 um of its row}}

cleanupTests
