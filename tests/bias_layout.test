# Tests of the bias generator tiling

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set scratch build/test/bias_layout
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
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

proc sizes {args} {
    dict merge {
        bias_pair 2 bias_ratio 8 bias_mirror 10 bias_rs 13 bias_rc 36
        bias_amp 2 bias_tpm 4 bias_dbc 4 bias_pull 4
    } $args
}

# Tiles bias into folder with these sizes; returns Magic's output and its exit
proc tile {folder sizes} {
    global env
    file delete -force $folder
    write_text [file join $folder sizes.tcl] "[list dict create {*}$sizes]\n"
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set saved [array get env BUILD]
    set env(BUILD) $folder
    try {
        set status [catch {exec magic -dnull -noconsole -rcfile $rc layout/bias.tcl < /dev/null 2>@1} output]
    } finally {
        unset -nocomplain env(BUILD)
        array set env $saved
    }
    list $status $output
}

# Leaf instances of the tiled block, by leaf
proc uses {folder} {
    set counts {}
    foreach {-> leaf} [regexp -all -inline -line {^use (\S+) } [read_text [file join $folder mag bias.mag]]] {
        dict incr counts $leaf
    }
    dict map {leaf count} [lsort -stride 2 $counts] {set count}
}

test bias_layout-1.1 {every segment of both chains is placed} {
    set folder [file join $scratch base]
    lassign [tile $folder [sizes]] status output
    list $status [uses $folder]
} {0 {bias_n 26 bias_p 36 bias_pu 4 bias_r 49 bias_sn 4 bias_sp 2}}

test bias_layout-1.2 {two more Rc segments give two more bias_r} {
    set folder [file join $scratch longer]
    lassign [tile $folder [sizes bias_rc 38]] status output
    list $status [dict get [uses $folder] bias_r]
} {0 51}

# A chain that fills its row exactly turns into the next one
test bias_layout-1.3 {Rs ending a full row} {
    set folder [file join $scratch turn]
    lassign [tile $folder [sizes bias_rs 28 bias_rc 30]] status output
    list $status [dict get [uses $folder] bias_r]
} {0 58}

# 111/0 as a GDS LAYER record, which comes only from the mask hint of bias_r
test bias_layout-1.4 {the GDS holds EXTBlock} {
    set gds [read_text [file join $scratch base gds bias.gds]]
    expr {[string first [binary format H* 00060d02006f] $gds] >= 0}
} 1

test bias_layout-2.1 {a missing count stops the tiling} {
    set folder [file join $scratch missing]
    lassign [tile $folder [dict remove [sizes] bias_rc]] status output
    list $status [regexp -inline -line {^tile: .*$} $output] [file exists [file join $folder mag bias.mag]]
} {1 {{tile: bias: sizes: bias_rc: missing}} 0}

test bias_layout-2.2 {a count of zero stops the tiling} {
    set folder [file join $scratch zero]
    lassign [tile $folder [sizes bias_rs 0]] status output
    list $status [regexp -inline -line {^tile: .*$} $output]
} {1 {{tile: bias: sizes: bias_rs: "0" is not a count of at least 1}}}

cleanupTests
