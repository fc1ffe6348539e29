# Tests of the droop estimate

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec ngspice corners droop} {
    source [file join $root capstan $part.tcl]
}
cd $root
set cases tests/cases
set scratch build/test/droop

proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list ok $message]
}

proc brief {result} {
    list [format %.4f [dict get $result ratio]] [dict get $result verdict]
}

proc margins {ratios} {
    set margins {}
    dict for {corner ratio} $ratios {
        dict set margins $corner [dict get [::capstan::droop::judge $ratio 1.0] margin]
    }
    return $margins
}

# Lays out FOLDER/CORNER/run.log as signoff does, from fixture logs
proc runs {folder args} {
    file delete -force $folder
    foreach {corner fixture} $args {
        file mkdir [file join $folder $corner]
        file copy [file join $::cases $fixture] [file join $folder $corner run.log]
    }
    return $folder
}

proc good_runs {folder} {
    runs $folder tt droop_tt.txt ss_cold droop_ss_cold.txt ff_hot droop_ff_hot.txt
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set spec [::capstan::spec::read $cases/ldo.tcl]

# hand calculation
test droop-1.1 {8 mA for 3.0 ns into 180 pF gives 133.3 mV} {
    format "%.1f mV" [expr {[::capstan::droop::estimate 8e-3 3.0e-9 180e-12] * 1e3}]
} {133.3 mV}

test droop-1.2 {the estimate scales with dI and T_R and falls with C_O} {
    set base [::capstan::droop::estimate 8e-3 3.0e-9 180e-12]
    list [format %.3f [expr {[::capstan::droop::estimate 16e-3 3.0e-9 180e-12] / $base}]] \
        [format %.3f [expr {[::capstan::droop::estimate 8e-3 6.0e-9 180e-12] / $base}]] \
        [format %.3f [expr {[::capstan::droop::estimate 8e-3 3.0e-9 360e-12] / $base}]]
} {2.000 2.000 0.500}

test droop-1.3 {a zero C_O fails} {
    error_of {::capstan::droop::estimate 8e-3 3.0e-9 0}
} {CAPSTAN {droop: C_O 0 must be above 0}}

test droop-1.4 {a garbled T_R fails} {
    error_of {::capstan::droop::estimate 8e-3 3.O-9 180e-12}
} {CAPSTAN {droop: T_R "3.O-9" is not a number}}

# bounds, against the 133.3 mV estimate
set estimate [::capstan::droop::estimate 8e-3 3.0e-9 180e-12]

test droop-2.1 {just below 0.4 times the estimate fails} {
    brief [::capstan::droop::judge 53.2e-3 $estimate]
} {0.3990 fail}

test droop-2.2 {just above 0.4 times the estimate passes} {
    brief [::capstan::droop::judge 53.5e-3 $estimate]
} {0.4012 pass}

test droop-2.3 {just below the estimate passes} {
    brief [::capstan::droop::judge 133.2e-3 $estimate]
} {0.9990 pass}

test droop-2.4 {just above the estimate fails} {
    brief [::capstan::droop::judge 133.5e-3 $estimate]
} {1.0012 fail}

test droop-2.5 {both bounds themselves pass} {
    list [dict get [::capstan::droop::judge 0.4 1.0] verdict] [dict get [::capstan::droop::judge 1.0 1.0] verdict]
} {pass pass}

test droop-2.6 {a garbled simulated droop fails} {
    error_of {::capstan::droop::judge 84.6mV $estimate}
} {CAPSTAN {droop: simulated droop "84.6mV" is not a number}}

# least margin, unequal ratios in both orders
test droop-3.1 {upper bound nearer, nearest corner first} {
    lindex [::capstan::droop::worst [margins {ss_cold 0.93 tt 0.72}]] 1
} ss_cold

test droop-3.2 {upper bound nearer, nearest corner second} {
    lindex [::capstan::droop::worst [margins {tt 0.72 ss_cold 0.93}]] 1
} ss_cold

test droop-3.3 {lower bound nearer, nearest corner first} {
    lindex [::capstan::droop::worst [margins {ff_hot 0.45 tt 0.90}]] 1
} ff_hot

test droop-3.4 {lower bound nearer, nearest corner second} {
    lindex [::capstan::droop::worst [margins {tt 0.90 ff_hot 0.45}]] 1
} ff_hot

test droop-3.5 {a failing corner is the worst} {
    lindex [::capstan::droop::worst [margins {tt 0.70 ss_cold 1.05 ff_hot 0.41}]] 1
} ss_cold

# run logs
test droop-4.1 {a run log gives the three figures} {
    ::capstan::droop::read_run $cases/droop_tt.txt
} {response_ns 2.950000e+00 droop_mv 8.460000e+01 step_ma 8}

test droop-4.2 {a missing run log fails} {
    error_of {::capstan::droop::read_run $scratch/none/run.log}
} {CAPSTAN {droop: no run log build/test/droop/none/run.log}}

test droop-4.3 {a log without response_ns fails} {
    error_of {::capstan::droop::read_run $cases/droop_no_response.txt}
} {CAPSTAN {droop: tests/cases/droop_no_response.txt: no response_ns}}

test droop-4.4 {a garbled droop fails} {
    error_of {::capstan::droop::read_run $cases/droop_garbled.txt}
} {CAPSTAN {droop: tests/cases/droop_garbled.txt:7: droop_mv "8.46O000e+01" is not a number}}

test droop-4.5 {a droop printed twice fails} {
    error_of {::capstan::droop::read_run $cases/droop_twice.txt}
} {CAPSTAN {droop: tests/cases/droop_twice.txt:9: droop_mv printed twice}}

test droop-4.6 {a zero load step fails} -setup {
    set path $scratch/zero_step.txt
    write_file $path "droop_mv = 84.6\nresponse_ns = 2.95\nstep_ma = 0\n"
} -body {
    error_of {::capstan::droop::read_run $path}
} -result {CAPSTAN {droop: build/test/droop/zero_step.txt: step_ma 0 must be above 0}}

# C_O corner factor from the kit. cornerCAP.lib gives cap_carea as
# 0.9*1.5E-15 in cap_bcs, 1.5E-15 in cap_typ and 1.1*1.5E-15 in cap_wcs.
test droop-5.1 {cap_bcs gives 180 pF of the nominal 200 pF} {
    set factor [::capstan::droop::cap_factor $spec ss_cold]
    list [expr {abs($factor - 180.0 / 200.0) < 0.01}] \
        [format "%.1f pF" [expr {[dict get $spec c_out] * $factor * 1e12}]]
} {1 {180.0 pF}}

test droop-5.2 {cap_typ gives 1 and cap_wcs 1.1} {
    list [format %.3f [::capstan::droop::cap_factor $spec tt]] \
        [format %.3f [::capstan::droop::cap_factor $spec ff_hot]]
} {1.000 1.100}

test droop-5.3 {an unknown corner fails} {
    error_of {::capstan::droop::cap_factor $spec sf_cold}
} {CAPSTAN {droop: sf_cold is not a corner of the spec}}

test droop-5.4 {a garbled cap_carea in the kit fails} -setup {
    set saved $::env(PDK_ROOT)
    set kit [file join $root $scratch pdk]
    write_file $kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib \
        ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n\n.LIB cap_bcs\n.param cap_carea = 0.9*cap_typ_area\n.ENDL cap_bcs\n"
    set ::env(PDK_ROOT) $kit
} -body {
    error_of {::capstan::droop::cap_factor $spec ss_cold}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {CAPSTAN {droop: cornerCAP.lib:6: cap_carea "0.9*cap_typ_area" is not a product of numbers}}

test droop-5.5 {a kit section without cap_carea fails} -setup {
    set saved $::env(PDK_ROOT)
    set kit [file join $root $scratch pdk]
    write_file $kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib \
        ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n\n.LIB cap_bcs\n.param cap_cpara = 0.9\n.ENDL cap_bcs\n"
    set ::env(PDK_ROOT) $kit
} -body {
    error_of {::capstan::droop::cap_factor $spec ss_cold}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {CAPSTAN {droop: cornerCAP.lib has no cap_carea in section cap_bcs}}

test droop-5.6 {a kit without cornerCAP.lib fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $root $scratch empty]
} -body {
    lindex [error_of {::capstan::droop::cap_factor $spec ss_cold}] 0
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result CAPSTAN

test droop-5.7 {PDK_ROOT unset fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    error_of {::capstan::droop::cap_factor $spec ss_cold}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {CAPSTAN {droop: PDK_ROOT is not set, so the cap corners cannot be read}}

# report over the corners
test droop-6.1 {three good corners pass, ff_hot has the least margin} {
    set result [::capstan::droop::report $spec $cases/ldo.tcl [good_runs $scratch/runs]]
    list [dict get $result failed] [dict get $result worst] \
        [lmap corner {tt ss_cold ff_hot} {format %.3f [dict get $result rows $corner ratio]}]
} {{} ff_hot {0.717 0.743 0.760}}

test droop-6.2 {the table row of ss_cold uses 180 pF} {
    set result [::capstan::droop::report $spec $cases/ldo.tcl [good_runs $scratch/runs]]
    regexp -line -inline {^ss_cold .*$} [dict get $result text]
} {{ss_cold         8.00   3.400   180.0       151.11        112.30  0.743  pass}}

test droop-6.3 {a missing sign-off log fails} {
    set folder [runs $scratch/runs tt droop_tt.txt ff_hot droop_ff_hot.txt]
    error_of {::capstan::droop::report $spec $cases/ldo.tcl $folder}
} {CAPSTAN {droop: no run log for sign-off corner ss_cold (build/test/droop/runs/ss_cold/run.log)}}

test droop-6.4 {a garbled log fails the report} {
    set folder [runs $scratch/runs tt droop_tt.txt ss_cold droop_garbled.txt ff_hot droop_ff_hot.txt]
    lindex [error_of {::capstan::droop::report $spec $cases/ldo.tcl $folder}] 0
} CAPSTAN

test droop-6.5 {a droop above the estimate fails its corner and is the worst} -setup {
    set folder [good_runs $scratch/runs]
    write_file $folder/tt/run.log "droop_mv = 120.0\nresponse_ns = 2.95\nstep_ma = 8\n"
} -body {
    set result [::capstan::droop::report $spec $cases/ldo.tcl $folder]
    list [dict get $result failed] [dict get $result worst] [lindex [split [string trim [dict get $result text]] \n] end]
} -result {tt tt {worst tt: ratio 1.017, 0.017 past the upper bound}}

test droop-6.6 {the command writes the report and exits 1 with one line} -setup {
    set folder [good_runs $scratch/runs]
    write_file $folder/ss_cold/run.log "droop_mv = 50.0\nresponse_ns = 3.40\nstep_ma = 8\n"
    set changed $scratch/droop_spec.tcl
    write_file $changed [list dict create {*}[dict replace $spec name droop_test]]
    file delete -force build/droop_test
} -body {
    set status [catch {exec tclsh capstan/capstan.tcl droop $changed $folder 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status [lindex [split [string trim $output] \n] end] [file exists build/droop_test/droop.txt]
} -cleanup {
    file delete -force build/droop_test
} -result {1 {capstan: droop: simulated droop outside 0.4 to 1.0 times the estimate at ss_cold 0.331} 1}

test droop-6.7 {the command passes on three good corners} -setup {
    set folder [good_runs $scratch/runs]
    set changed $scratch/droop_spec.tcl
    write_file $changed [list dict create {*}[dict replace $spec name droop_test]]
} -body {
    set status [catch {exec tclsh capstan/capstan.tcl droop $changed $folder 2>@1} output]
    list $status [lindex [split [string trim $output] \n] end]
} -cleanup {
    file delete -force build/droop_test
} -result {0 {worst ff_hot: ratio 0.760, 0.240 inside the upper bound}}

cleanupTests
