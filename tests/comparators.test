# Tests of the comparator sizing and the SPICE views

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice corners decks netlist comparators tpm} {
    source [file join $root capstan $part.tcl]
}
cd $root

# probe with a known step per count: 2 mV a unit above 10 units
proc linear_probe {count} {
    list [expr {($count - 10) * 2e-3}] tt
}

# probe whose worst corner changes with the count
proc corner_probe {count} {
    ::capstan::corners::worst [dict create tt [expr {$count * 1.5e-3}] ss_cold [expr {$count * 1.0e-3}]] min
}

test comparators-1.1 {bisection finds the smallest count meeting the target} {
    ::capstan::comparators::bisect 11 40 10e-3 linear_probe
} {15 {0.01 tt}}

test comparators-1.2 {a target just past a count's step takes the next count} {
    lindex [::capstan::comparators::bisect 11 40 10.001e-3 linear_probe] 0
} 16

test comparators-1.3 {the worst corner decides} {
    ::capstan::comparators::bisect 1 64 20e-3 corner_probe
} {20 {0.02 ss_cold}}

# SPICE views
set sizes {power_slices 3 cmp_p {2 3 4 5} cmp_n 2 cmp_x {1 0 2 1} tpm_base 3 tpm_pulldown 2 tpm_diode 2
    tpm_bits {{tpm_fine 1} {tpm_fine 2} {tpm_leg 1} {tpm_leg 2} {tpm_leg 4} {tpm_leg 8} {tpm_leg 16} {tpm_leg 32} {tpm_leg 64} {tpm_leg 128} {tpm_leg 256} {tpm_leg 512}}}

test comparators-2.1 {leaf counts of each comparator} {
    set text [::capstan::netlist::quantizer $sizes]
    lmap index {0 1 2 3} {
        list [regexp -all "\nxp${index}_\[0-9\]+ VOUT VTB C$index cmp_p" $text] \
            [regexp -all "\nxn${index}_\[0-9\]+ C$index VTBN VSS cmp_n" $text] \
            [regexp -all "\nxx${index}_\[0-9\]+ C$index VTBN S$index VSS cmp_x" $text]
    }
} {{2 2 1} {3 2 0} {4 2 2} {5 2 1}}

test comparators-2.4 {TPM replica, pull-down, diode and the legs of every bit} {
    set text [::capstan::netlist::quantizer $sizes]
    list [regexp -all "\nxr_\[0-9\]+ VAREF VTB VTB cmp_p" $text] \
        [regexp -all "\nxrn_\[0-9\]+ VTB VTBN VSS cmp_n" $text] \
        [regexp -all "\nxd_\[0-9\]+ VTBN VTBN VSS cmp_n" $text] \
        [regexp -all "\nxq0_\[0-9\]+ VAREF VTB Q0 VSS tpm_fine" $text] \
        [regexp -all "\nxq2_\[0-9\]+ VAREF VTB Q2 VSS tpm_leg" $text] \
        [regexp -all "\nxq11_\[0-9\]+ VAREF VTB Q11 VSS tpm_leg" $text]
} {3 2 2 1 1 512}

test comparators-2.2 {power stage has four identical units} {
    set text [::capstan::netlist::power_stage $sizes]
    lmap unit {0 1 2 3} {regexp -all "\nxu${unit}_\[0-9\]+ VIN VOUT VG$unit punit_slice" $text}
} {3 3 3 3}

test comparators-2.3 {port order of the blocks} {
    list [lindex [split [::capstan::netlist::quantizer $sizes] \n] 0] \
        [lindex [split [::capstan::netlist::power_stage $sizes] \n] 0]
} {{.subckt quantizer VOUT VAREF VTB VTBN VSS Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 S0 S1 S2 S3 C0 C1 C2 C3} {.subckt power_stage VIN VOUT VG0 VG1 VG2 VG3}}

# DC trip points against a slow ramp of VOUT on the same netlist, code state 2
# at tt with Q held at 500
test comparators-3.1 {DC sweep and 10 mV/us ramp agree within 1 mV} -body {
    set spec [::capstan::spec::read tests/cases/ldo.tcl]
    set sizes [::capstan::tpm::sizes_with {power_slices 18 drv_stages {{1 1} {1 3} {4 1} {6 11}} cmp_p {12 15 19 24} cmp_n 4 cmp_x {1 1 1 1} dbr_switch 8 dbr_buffer 4} 8 [::capstan::tpm::weights 5 1]]
    ::capstan::netlist::write $sizes build/test/ramp/spice tests/cases/ldo.tcl
    set body ".include [file normalize build/test/ramp/spice/quantizer.spice]
xq vout varef vtb vtbn 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 s0 s1 s2 s3 c0 c1 c2 c3 quantizer
vout base 0 0.8
vramp vout base pwl(0 0 40u 0.4)
vref varef 0 0.8
ibias 0 vtbn 4u
[join [lmap bit {0 1 2 3 4 5 6 7 8 9 10 11} {string cat "vq$bit q$bit 0 " [expr {(500 >> $bit) & 1 ? "{vdd}" : 0}]}] \n]
vs0 s0 0 {vdd}
vs1 s1 0 {vdd}
vs2 s2 0 0
vs3 s3 0 0
ehalf half 0 vout 0 0.5
.control
dc vout 0.6 1.0 2m
meas dc dc0 when v(c0)=v(half) cross=1
meas dc dc1 when v(c1)=v(half) cross=1
meas dc dc2 when v(c2)=v(half) cross=1
meas dc dc3 when v(c3)=v(half) cross=1
alter vout dc=0.6
tran 10n 40u
meas tran ramp0 find v(vout) when v(c0)=v(half) rise=1
meas tran ramp1 find v(vout) when v(c1)=v(half) rise=1
meas tran ramp2 find v(vout) when v(c2)=v(half) rise=1
meas tran ramp3 find v(vout) when v(c3)=v(half) rise=1
.endc"
    set expect {dc0 dc1 dc2 dc3 ramp0 ramp1 ramp2 ramp3}
    set result [::capstan::ngspice::run build/test/ramp/run \
        [::capstan::decks::deck "trip points, DC and ramp" $spec tt $body] $expect]
    set worst 0
    foreach index {0 1 2 3} {
        set error [expr {abs([dict get $result dc$index] - [dict get $result ramp$index])}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-3 ? "ok" : "worst difference $worst V"}
} -result ok

cleanupTests
