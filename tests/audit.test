# Tests of the open-items audit

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root capstan audit.tcl]
cd $root

set scratch build/test/audit
set tree $scratch/root
set pending $scratch/pending
set invariants $scratch/invariants.txt

proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list ok $message]
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc audit {} {
    ::capstan::audit::run $::tree $::pending $::invariants
}

# Exactly one problem that matches, or the problems as they came
proc one {problems pattern} {
    if {[llength $problems] == 1 && [string match $pattern [lindex $problems 0]]} {
        return ok
    }
    return $problems
}

# Report of make droop with the verdict of ss_cold
proc droop_table {verdict} {
    return "# Written by capstan droop
corner         dI_mA  T_R_ns  C_O_pF  estimate_mV  simulated_mV  ratio  verdict
tt              8.00   3.110   200.0       124.40        111.42  0.896  pass
ss_cold         8.00   4.282   180.0       190.31        181.55  0.954  $verdict
worst ss_cold: ratio 0.954
"
}

# A tree in which every item is met, and a pending list with no capstan rows
proc fresh {} {
    global scratch tree pending invariants
    file delete -force $scratch

    foreach step {power comparators tpm db_controller transient_detector drivers output_cap assist bias} {
        write $tree/capstan/$step.tcl "namespace eval ::capstan::$step {}\n\nproc ::capstan::${step}::size {spec workers} {\n    return {}\n}\n"
    }
    write $tree/capstan/droop.tcl "namespace eval ::capstan::droop {}\n"
    write $tree/build/ldo/droop.txt [droop_table pass]

    write $tree/signoff/ldo.toml {include = "signoff/ldo.limits.toml"

[library]
cells = ["punit_slice", "cmp_p"]

[[fault]]
name = "swap_cmp12_invariant"
patch = "tests/faults/swap_cmp12.patch"
command = "tclsh capstan/capstan.tcl check tests/cases/ldo.tcl"

[[fault]]
# the same patch, caught by the ripple row
name = "swap_cmp12_ripple"
patch = "tests/faults/swap_cmp12.patch"
fails = "spec:ripple"

[[fault]]
patch = "tests/faults/halve_co.patch"
fails = "spec:droop"

[[bench]]
name = "trips"
deck = "benches/trips.sp"
}
    write $tree/signoff/layout.toml {[[fault]]
patch = "tests/faults/open_vo_strap.patch"
fails = "lvs:quantizer"

[[fault]]
patch = "tests/faults/cut_punit_spacing.patch"   # spacing in the power unit
fails = "drc"

[[fault]]
name = "corner_search_best"
patch = "tests/faults/corner_search_best.patch"
}

    write $tree/views/ldo/ldo.va "`include \"disciplines.vams\"\n"
    write $tree/views/ldo/ldo.sym "v {xschem version=3.4.5}\n"
    write $tree/doc/datasheets/ldo.md "# ldo\n"
    write $tree/doc/crossings.md "# Crossings\n\n## ldo\n\nAll blocks pass.\n\n## bias  \n\nAll blocks pass.\n"
    set review ".. list-table::\n   :header-rows: 1\n\n   * - Case\n     - Finding\n"
    for {set number 1} {$number <= 11} {incr number} {
        append review "   * - DR-$number\n     - finding $number\n"
    }
    write $tree/doc/design_review.rst $review
    write $tree/doc/studies/droop_vs_co.md "# Droop against C_O\n"
    write $tree/tests/cases/ldo_vin_0v9.tcl "dict create name ldo_vin_0v9\n"
    write $tree/tests/cases/ldo_six_units.tcl "dict create name ldo_six_units\n"

    write $pending "# Open items\n"
    write $invariants "# invariants of ldo\n\nmonotonic_trips pass all corners\nassist_peak pass\nidentical_units pass 4 units\ndref_below_varef pass\ndb_window pass top 3.1 mV below VOUT\n"
}

proc add_rows {text} {
    set channel [open $::pending a]
    puts $channel $text
    close $channel
}

proc set_status {name status} {
    set channel [open $::invariants r]
    set text [read $channel]
    close $channel
    regsub -line "^$name pass.*$" $text "$name $status" text
    write $::invariants $text
}

# a tree with everything met
test audit-1.1 {everything met and no rows} -setup fresh -body {
    audit
} -result {}

# a row under which nothing is open
foreach {number key} {
    2 capstan:sizing:power
    3 capstan:invariants:db_window
    4 capstan:faults:open_vo_strap
    5 capstan:droop_estimate:ldo
    6 capstan:views:datasheet
    7 capstan:crossings:bias
    8 capstan:review:design_review_table
    9 capstan:study:droop_vs_co
    10 capstan:variant:six_units
} {
    test audit-1.$number "stale row $key" -setup fresh -body {
        add_rows "$key   not built yet"
        one [audit] "remove the row $key, *"
    } -result ok
}

test audit-1.11 {stale fault row names the entry} -setup fresh -body {
    add_rows "capstan:faults:open_vo_strap   the planted fault is not built yet"
    audit
} -result {{remove the row capstan:faults:open_vo_strap, it has a [[fault]] entry}}

# an open item with no row, then with its row
foreach {number key opening} {
    1 capstan:sizing:drivers {write $tree/capstan/drivers.tcl "proc ::capstan::drivers::sized {} {}\n# proc ::capstan::drivers::size\n"}
    2 capstan:sizing:assist {file delete $tree/capstan/assist.tcl}
    3 capstan:invariants:db_window {set_status db_window "fail top 0.4 mV below VOUT at ff_hot"}
    4 capstan:invariants:assist_peak {set_status assist_peak not_built}
    5 capstan:faults:halve_co {write $tree/signoff/ldo.toml "\[\[fault\]\]\nname = \"swap_cmp12_invariant\"\n\[\[fault\]\]\nname = \"swap_cmp12_ripple\"\n\[\[bench\]\]\nname = \"halve_co\"\n"}
    6 capstan:droop_estimate:ldo {file delete $tree/capstan/droop.tcl}
    12 capstan:droop_estimate:ldo {write $tree/build/ldo/droop.txt [droop_table fail]}
    13 capstan:droop_estimate:ldo {file delete $tree/build/ldo/droop.txt}
    14 capstan:droop_estimate:ldo {write $tree/build/ldo/droop.txt [droop_table maybe]}
    7 capstan:views:symbol {file delete $tree/views/ldo/ldo.sym}
    8 capstan:crossings:bias {write $tree/doc/crossings.md "## ldo\n\n## bias results\n"}
    9 capstan:review:design_review_table {write $tree/doc/design_review.rst "   * - DR-10\n   * - DR-11\n   * - DR-1 and DR-2\n"}
    10 capstan:study:droop_vs_co {file delete $tree/doc/studies/droop_vs_co.md}
    11 capstan:variant:vin_0v9 {file delete $tree/tests/cases/ldo_vin_0v9.tcl}
} {
    test audit-2.$number "open $key" -setup fresh -body [string map [list KEY $key OPENING $opening] {
        OPENING
        set without [one [audit] "KEY is open (*) and has no row in signoff/pending"]
        add_rows "KEY   not built yet"
        list $without [audit]
    }] -result {ok {}}
}

test audit-2.12 {the reason of an open item is given} -setup fresh -body {
    set_status db_window "fail top 0.4 mV below VOUT"
    audit
} -result {{capstan:invariants:db_window is open (the invariant fails, top 0.4 mV below VOUT) and has no row in signoff/pending}}

# rows with a *
test audit-3.1 {a * row covers open items} -setup fresh -body {
    file delete $tree/capstan/drivers.tcl $tree/capstan/output_cap.tcl
    add_rows "capstan:sizing:*   the drivers and C_O are not built yet"
    audit
} -result {}

test audit-3.2 {a * row that matches no item} -setup fresh -body {
    add_rows "capstan:views:pdf*   not written yet"
    audit
} -result {{the row capstan:views:pdf* names no item of views}}

test audit-3.3 {a * row under which nothing is open} -setup fresh -body {
    add_rows "capstan:faults:swap_*   not built yet"
    audit
} -result {{remove the row capstan:faults:swap_*, nothing under it is open}}

test audit-3.4 {a * row with one open item of two} -setup fresh -body {
    file delete $tree/tests/cases/ldo_six_units.tcl
    add_rows "capstan:variant:*   the six-unit variant is not built yet"
    audit
} -result {}

# rows the audit cannot decide
test audit-4.1 {unknown category} -setup fresh -body {
    add_rows "capstan:layout:tiles   not drawn yet"
    audit
} -result {{the row capstan:layout:tiles names an unknown category layout}}

test audit-4.2 {unknown item} -setup fresh -body {
    add_rows "capstan:sizing:clock   not built yet"
    audit
} -result {{the row capstan:sizing:clock names no item of sizing}}

test audit-4.3 {row with no reason} -setup fresh -body {
    file delete $tree/capstan/drivers.tcl
    add_rows "capstan:sizing:drivers"
    audit
} -result {{the row capstan:sizing:drivers gives no reason}}

test audit-4.4 {malformed keys} -setup fresh -body {
    add_rows "capstan:sizing   not built yet\ncapstan:sizing:tpm:pullup   not built yet\ncapstan::tpm   not built yet"
    audit
} -result {{the row capstan:sizing is malformed, a key reads capstan:CATEGORY:ITEM} {the row capstan:sizing:tpm:pullup is malformed, a key reads capstan:CATEGORY:ITEM} {the row capstan::tpm is malformed, a key reads capstan:CATEGORY:ITEM}}

test audit-4.5 {a row given twice} -setup fresh -body {
    file delete $tree/capstan/drivers.tcl
    add_rows "capstan:sizing:drivers   not built yet\ncapstan:sizing:drivers   not built yet"
    audit
} -result {{the row capstan:sizing:drivers is given twice}}

test audit-4.6 {ldo, bias and capstan:tests rows are left alone} -setup fresh -body {
    add_rows "ldo:spec:droop   the droop bench is not built yet\nbias:drc   the layout is not finished\ncapstan:tests:power-3.1   ngspice is slow\ncapstan:tests:*"
    audit
} -result {}

# missing or garbled inputs
test audit-5.1 {missing pending file} -setup fresh -body {
    file delete $pending
    error_of audit
} -match glob -result {CAPSTAN {audit: build/test/audit/pending cannot be read (*)}}

test audit-5.2 {missing invariants report} -setup fresh -body {
    file delete $invariants
    error_of audit
} -result {CAPSTAN {audit: build/test/audit/invariants.txt cannot be read, run make first to write the invariants report}}

test audit-5.3 {garbled invariant status} -setup fresh -body {
    set_status identical_units passed
    error_of audit
} -result {CAPSTAN {audit: build/test/audit/invariants.txt line 5: status "passed" of identical_units is not pass, fail, not_built or partial}}

test audit-5.4 {an invariant given twice} -setup fresh -body {
    set channel [open $invariants a]
    puts $channel "monotonic_trips fail at ss_cold"
    close $channel
    error_of audit
} -result {CAPSTAN {audit: build/test/audit/invariants.txt line 8: monotonic_trips is given twice}}

test audit-5.5 {a catalogue invariant missing from the report} -setup fresh -body {
    write $invariants "monotonic_trips pass\nassist_peak pass\nidentical_units pass\ndref_below_varef pass\n"
    error_of audit
} -result {CAPSTAN {audit: build/test/audit/invariants.txt has no line for db_window}}

test audit-5.6 {an invariant outside the catalogue} -setup fresh -body {
    set channel [open $invariants a]
    puts $channel "ripple_bound pass"
    close $channel
    error_of audit
} -result {CAPSTAN {audit: build/test/audit/invariants.txt line 8: ripple_bound is not an invariant of the catalogue}}

test audit-5.7 {an invariant with no status} -setup fresh -body {
    set_status db_window ""
    error_of audit
} -result {CAPSTAN {audit: build/test/audit/invariants.txt line 7: db_window has no status}}

test audit-5.8 {a garbled line inside a fault table} -setup fresh -body {
    write $tree/signoff/extra.toml "\[\[fault\]\]\nname = \"halve_co\"\nfails = spec:droop\n"
    error_of audit
} -result {CAPSTAN {audit: signoff/extra.toml line 3: a [[fault]] line must read key = "string"}}

test audit-5.9 {a garbled line outside the fault tables is not read} -setup fresh -body {
    write $tree/signoff/extra.toml "\[library\]\ncells = \[\"a\",\n  \"b\"\]\n\[\[fault\]\]\nname = \"halve_co\"\n\[options\]\nlimit = 3\n"
    audit
} -result {}

# the real repository, which holds a row for every open item
test audit-real {signoff/pending lists exactly the open capstan items} -body {
    ::capstan::audit::run $root signoff/pending build/ldo/invariants.txt
} -result {}

cleanupTests
