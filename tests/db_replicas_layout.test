# Tests of the db_replicas tiling, on the counts of build/ldo/sizes.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root capstan netlist.tcl]
cd $root

set scratch build/test/db_replicas_layout
file mkdir $scratch
set sizes [source build/ldo/sizes.tcl]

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

proc tile_replicas {folder sizes} {
    global env
    file delete -force $folder
    write_text [file join $folder sizes.tcl] "[list dict create {*}$sizes]\n"
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set saved [array get env BUILD]
    set env(BUILD) $folder
    try {
        set status [catch {exec magic -dnull -noconsole -rcfile $rc layout/db_replicas.tcl < /dev/null 2>@1} output]
    } finally {
        unset -nocomplain env(BUILD)
        array set env $saved
    }
    list $status $output
}

proc message {output} {
    regexp -inline -line {^tile: .*$} $output
}

proc uses {path} {
    set counts {}
    foreach {-> leaf} [regexp -all -inline -line {^use (\S+) } [read_text $path]] {
        dict incr counts $leaf
    }
    dict map {leaf count} [lsort -stride 2 $counts] {set count}
}

proc ports {path} {
    set found {}
    foreach {-> name index} [regexp -all -inline {rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)\nport (\d+) } [read_text $path]] {
        lappend found [list $index $name]
    }
    lmap pair [lsort -integer -index 0 $found] {lindex $pair 1}
}

# Leaves of the schematic, by leaf
proc instances {sizes} {
    set counts {}
    foreach line [lrange [split [::capstan::netlist::db_replicas $sizes] \n] 1 end-2] {
        dict incr counts [lindex $line end]
    }
    dict map {leaf count} [lsort -stride 2 $counts] {set count}
}

set base [file join $scratch base]
lassign [tile_replicas $base $sizes] status output

test db_replicas_layout-1.1 {every leaf of the eight replicas is placed} {
    set sum [expr {[tcl::mathop::+ {*}[dict get $sizes cmp_p]]}]
    set steps [expr {[tcl::mathop::+ {*}[dict get $sizes cmp_x]]}]
    set expected [dict create cmp_n [expr {8 * [dict get $sizes cmp_n]}] cmp_p [expr {2 * $sum}]]
    if {$steps > 0} {
        dict set expected cmp_x [expr {2 * $steps}]
    }
    set copies [dict get $sizes dbr_buffer]
    dict set expected dbr_sw [expr {8 * ([dict get $sizes dbr_switch] + $copies)}]
    dict set expected drv_n [expr {8 * ($copies + 1)}]
    dict set expected drv_p [expr {8 * ($copies + 2)}]
    list $status [expr {[uses [file join $base mag db_replicas.mag]] eq [lsort -stride 2 $expected]}]
} {0 1}

test db_replicas_layout-1.2 {the same leaves as the schematic} {
    expr {[uses [file join $base mag db_replicas.mag]] eq [instances $sizes]}
} 1

test db_replicas_layout-1.3 {ports in the order of the netlist} {
    expr {[ports [file join $base mag db_replicas.mag]] eq [::capstan::netlist::db_replicas_ports]}
} 1

test db_replicas_layout-1.4 {the same leaves as the schematic with two buffer copies} {
    set folder [file join $scratch two]
    set two [dict replace $sizes dbr_buffer 2]
    lassign [tile_replicas $folder $two] status output
    list $status [expr {[uses [file join $folder mag db_replicas.mag]] eq [instances $two]}]
} {0 1}

test db_replicas_layout-2.1 {a missing switch count stops the tiling} {
    set folder [file join $scratch missing]
    lassign [tile_replicas $folder [dict remove $sizes dbr_switch]] status output
    list $status [message $output] [file exists [file join $folder mag db_replicas.mag]]
} {1 {{tile: sizes.tcl has no dbr_switch}} 0}

test db_replicas_layout-2.2 {three sense counts stop the tiling} {
    set folder [file join $scratch three]
    lassign [tile_replicas $folder [dict replace $sizes cmp_p {12 14 17}]] status output
    list $status [message $output] [file exists [file join $folder mag db_replicas.mag]]
} {1 {{tile: sizes.tcl: cmp_p needs 4 counts, not '12 14 17'}} 0}

test db_replicas_layout-2.3 {a pull-down count of zero stops the tiling} {
    set folder [file join $scratch zero]
    lassign [tile_replicas $folder [dict replace $sizes cmp_n 0]] status output
    list $status [message $output]
} {1 {{tile: sizes.tcl: cmp_n holds '0', not an integer of at least 1}}}

test db_replicas_layout-2.4 {a step count that is no integer stops the tiling} {
    set folder [file join $scratch word]
    lassign [tile_replicas $folder [dict replace $sizes cmp_x {1 1 one 1}]] status output
    list $status [message $output]
} {1 {{tile: sizes.tcl: cmp_x holds 'one', not an integer of at least 0}}}

test db_replicas_layout-2.5 {a missing buffer count stops the tiling} {
    set folder [file join $scratch no_buffer]
    lassign [tile_replicas $folder [dict remove $sizes dbr_buffer]] status output
    list $status [message $output] [file exists [file join $folder mag db_replicas.mag]]
} {1 {{tile: sizes.tcl has no dbr_buffer}} 0}

test db_replicas_layout-2.6 {a buffer count of zero stops the tiling} {
    set folder [file join $scratch no_copies]
    lassign [tile_replicas $folder [dict replace $sizes dbr_buffer 0]] status output
    list $status [message $output] [file exists [file join $folder mag db_replicas.mag]]
} {1 {{tile: sizes.tcl: dbr_buffer holds '0', not an integer of at least 1}} 0}

test db_replicas_layout-2.7 {a buffer count that is no integer stops the tiling} {
    set folder [file join $scratch half]
    lassign [tile_replicas $folder [dict replace $sizes dbr_buffer 2.5]] status output
    list $status [message $output]
} {1 {{tile: sizes.tcl: dbr_buffer holds '2.5', not an integer of at least 1}}}

cleanupTests
