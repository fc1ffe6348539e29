# Tests of the spec reader

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build test spec]
source [file join $root capstan spec.tcl]

proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list ok]
}

proc read_case {name} {
    error_of [list ::capstan::spec::read [file join $::cases spec_$name.tcl]]
}

# Writes ldo.tcl with some keys changed to a file of its own and reads it.
# A corner field is given as corners.NAME.FIELD.
proc read_changed {name args} {
    set spec [::capstan::spec::read [file join $::cases ldo.tcl]]
    foreach {key value} $args {
        set path [split $key .]
        if {[llength $path] == 3} {
            dict set spec {*}$path $value
        } else {
            dict set spec $key $value
        }
    }
    file mkdir $::scratch
    set file [file join $::scratch $name.tcl]
    set channel [open $file w]
    puts $channel [list dict create {*}$spec]
    close $channel
    error_of [list ::capstan::spec::read $file]
}

# the committed LDO spec
test spec-1.1 {ldo.tcl reads back with its corners} {
    set spec [::capstan::spec::read [file join $cases ldo.tcl]]
    list [dict get $spec name] [llength [::capstan::spec::corners $spec]] \
        [::capstan::spec::signoff_corners $spec]
} {ldo 10 {tt ss_cold ff_hot}}

test spec-1.2 {corners keep their order} {
    ::capstan::spec::corners [::capstan::spec::read [file join $cases ldo.tcl]]
} {tt ss_cold ff_hot ss_hot ff_cold ff_hot_low sf fs ss_passive ff_passive}

# one case per rejection
test spec-2.1 {missing key} {
    read_case missing_key
} {CAPSTAN {spec: vdref_l: missing}}

test spec-2.2 {missing corner field} {
    read_case missing_corner_field
} {CAPSTAN {spec: corners: ss_cold: temp: missing}}

test spec-2.3 {garbled number} {
    read_case garbled_number
} {CAPSTAN {spec: varef: "0.8O0" is not a number}}

test spec-2.4 {garbled corner number} {
    read_case garbled_corner
} {CAPSTAN {spec: corners: ss_cold: temp: "-4O" is not a number}}

test spec-2.5 {mc_runs that is not an integer} {
    read_case garbled_integer
} {CAPSTAN {spec: mc_runs: "30.5" is not an integer}}

test spec-2.6 {unknown MOS section} {
    read_case unknown_section
} {CAPSTAN {spec: corners: ss_cold: mos: "mos_sx" is not a section of cornerMOSlv.lib}}

test spec-2.7 {unknown resistor section} {
    read_case unknown_res
} {CAPSTAN {spec: corners: ss_cold: res: "res_worst" is not a section of cornerRES.lib}}

test spec-2.8 {unknown capacitor section} {
    read_case unknown_cap
} {CAPSTAN {spec: corners: ss_cold: cap: "cap_best" is not a section of cornerCAP.lib}}

test spec-2.9 {kit that is not installed} {
    read_case nokit
} {CAPSTAN {spec: kit: "nokit" is not installed under PDK_ROOT}}

test spec-2.10 {vdref_l equal to vdref_h} {
    read_case dref_order
} {CAPSTAN {spec: vdref_l: 0.796 must lie below vdref_h (0.796)}}

test spec-2.11 {vdref_h equal to varef} {
    read_case dref_above_varef
} {CAPSTAN {spec: vdref_h: 0.800 must lie below varef (0.800)}}

test spec-2.12 {five units} {
    read_case units
} {CAPSTAN {spec: units: 5 must be 4 or 6}}

test spec-2.13 {unknown key} {
    read_case unknown_key
} {CAPSTAN {spec: clk_duty: unknown key}}

test spec-2.14 {unknown corner field} {
    read_case unknown_corner_field
} {CAPSTAN {spec: corners: tt: sign_off: unknown field}}

test spec-2.15 {signoff flag that is not 0 or 1} {
    read_case signoff_flag
} {CAPSTAN {spec: corners: tt: signoff: "yes" must be 0 or 1}}

test spec-2.16 {name that cannot be a folder} {
    read_case name
} {CAPSTAN {spec: name: "ldo v2" must be a plain word, it names the build folder}}

test spec-2.17 {zero output capacitor} {
    read_case not_positive
} {CAPSTAN {spec: c_out: 0 must be above 0}}

test spec-2.18 {no mismatch samples} {
    read_case mc_runs_zero
} {CAPSTAN {spec: mc_runs: 0 must be at least 1}}

test spec-2.19 {empty corner list} {
    read_case no_corners
} {CAPSTAN {spec: corners: no corner given}}

test spec-2.20 {the same corner twice} {
    read_case twice
} {CAPSTAN {spec: corners: tt: given twice}}

test spec-2.21 {a spec may not run programs} {
    lindex [read_case unsafe] 0
} CAPSTAN

test spec-2.22 {a spec must return a dict} -body {
    lindex [read_case not_dict] 1
} -match glob -result {spec: *spec_not_dict.tcl: the script does not return a dict}

test spec-2.23 {PDK_ROOT unset} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    error_of {::capstan::spec::read [file join $cases ldo.tcl]}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {CAPSTAN {spec: kit: PDK_ROOT is not set, so ihp-sg13g2 cannot be found}}

test spec-2.24 {kit without cornerCAP.lib} -setup {
    set saved $::env(PDK_ROOT)
    set partial [file join $scratch pdk_partial]
    set models [file join $partial ihp-sg13g2 libs.tech ngspice models]
    file delete -force $partial
    file mkdir $models
    foreach lib {cornerMOSlv.lib cornerRES.lib} {
        file copy [file join $saved ihp-sg13g2 libs.tech ngspice models $lib] $models
    }
    set ::env(PDK_ROOT) $partial
} -body {
    error_of {::capstan::spec::read [file join $cases ldo.tcl]}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {CAPSTAN {spec: kit: ihp-sg13g2 has no cornerCAP.lib under libs.tech/ngspice/models}}

test spec-2.25 {missing spec file} {
    lindex [error_of {::capstan::spec::read [file join $cases spec_none.tcl]}] 0
} CAPSTAN

test spec-2.26 {a spec that never ends is stopped by its command count} {
    read_case loops
} [list CAPSTAN "spec: [file join $cases spec_loops.tcl]: the spec did not finish within 100000 commands"]

test spec-2.27 {a spec may not wait} -setup {
    file mkdir $scratch
    set file [file join $scratch sleeps.tcl]
    set channel [open $file w]
    puts $channel {after 100000}
    close $channel
} -body {
    lindex [error_of {::capstan::spec::read $file}] 1
} -match glob -result {spec: *sleeps.tcl: invalid command name "after"}

test spec-2.28 {loops that end still work, with break and continue} -setup {
    file mkdir $scratch
    set file [file join $scratch counted.tcl]
    set channel [open [file join $cases ldo.tcl] r]
    set text [read $channel]
    close $channel
    set channel [open $file w]
    puts $channel {set runs 0}
    puts $channel {for {set i 0} {$i < 20} {incr i} {if {$i % 2} continue; if {$i >= 16} break; incr runs}}
    puts $channel {while 1 {incr runs; if {$runs == 12} break}}
    puts $channel [string map {{mc_runs 30} {mc_runs $runs}} $text]
    close $channel
} -body {
    dict get [::capstan::spec::read $file] mc_runs
} -result 12

# more keys past their limits
test spec-3.1 {every number key must be above 0} {
    set messages {}
    foreach key {vin vout load_max step_vref step_other varef vdref_h vdref_l c_out clock} {
        lappend messages [lindex [read_changed zero_$key $key 0] 1]
    }
    set messages
} [list \
    {spec: vin: 0 must be above 0} {spec: vout: 0 must be above 0} \
    {spec: load_max: 0 must be above 0} {spec: step_vref: 0 must be above 0} \
    {spec: step_other: 0 must be above 0} {spec: varef: 0 must be above 0} \
    {spec: vdref_h: 0 must be above 0} {spec: vdref_l: 0 must be above 0} \
    {spec: c_out: 0 must be above 0} {spec: clock: 0 must be above 0}]

test spec-3.2 {mc_seed of 0} {
    read_changed mc_seed_zero mc_seed 0
} {CAPSTAN {spec: mc_seed: 0 must be at least 1}}

test spec-3.3 {garbled mc_seed and units} {
    list [lindex [read_changed mc_seed_text mc_seed 1x] 1] \
        [lindex [read_changed units_real units 4.0] 1]
} {{spec: mc_seed: "1x" is not an integer} {spec: units: "4.0" is not an integer}}

test spec-3.4 {octal-looking number} {
    read_changed runs_octal mc_runs 010
} {CAPSTAN {spec: mc_runs: "010" is not an integer}}

test spec-3.5 {corner vin of 0} {
    read_changed corner_vin_zero corners.ss_hot.vin 0
} {CAPSTAN {spec: corners: ss_hot: vin: 0 must be above 0}}

test spec-3.6 {vdref_h above varef} {
    read_changed dref_high vdref_h 0.8001
} {CAPSTAN {spec: vdref_h: 0.8001 must lie below varef (0.800)}}

test spec-3.7 {vdref_l above vdref_h} {
    read_changed dref_crossed vdref_l 0.7892
} {CAPSTAN {spec: vdref_l: 0.7892 must lie below vdref_h (0.7891)}}

test spec-3.8 {units 3 and 8} {
    list [lindex [read_changed units_3 units 3] 1] [lindex [read_changed units_8 units 8] 1]
} {{spec: units: 3 must be 4 or 6} {spec: units: 8 must be 4 or 6}}

# just inside the limits
test spec-4.1 {vdref_h just below varef} {
    read_changed dref_h_inside vdref_h 0.7999
} ok

test spec-4.2 {vdref_l just below vdref_h} {
    read_changed dref_l_inside vdref_l 0.7890
} ok

test spec-4.3 {six units} {
    read_changed units_6 units 6
} ok

test spec-4.4 {one mismatch sample, seed 1} {
    read_changed one_run mc_runs 1 mc_seed 1
} ok

test spec-4.5 {small positive numbers} {
    read_changed tiny c_out 1e-15 load_max 1e-6 corners.tt.vin 0.01
} ok

test spec-4.6 {every section the kit defines is taken, in any case} {
    read_changed sections corners.tt.mos MOS_TT_MISMATCH corners.tt.res res_bcs \
        corners.tt.cap cap_wcs corners.sf.mos mos_fs
} ok

test spec-4.7 {signoff 0 leaves a corner out of the signoff list} {
    set spec [::capstan::spec::read [file join $cases ldo.tcl]]
    dict set spec corners tt signoff 0
    ::capstan::spec::signoff_corners $spec
} {ss_cold ff_hot}

cleanupTests
