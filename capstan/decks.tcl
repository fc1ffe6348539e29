# Deck pieces shared by the sizing steps

namespace eval ::capstan::decks {}

# Kit models, temperature and supply of one corner
proc ::capstan::decks::header {spec corner {mismatch 0}} {
    set values [dict get $spec corners $corner]
    set end [expr {$mismatch ? "_mismatch" : ""}]
    set text ".lib cornerMOSlv.lib [dict get $values mos]$end\n"
    append text ".lib cornerRES.lib [dict get $values res]$end\n"
    append text ".lib cornerCAP.lib [dict get $values cap]$end\n"
    append text ".temp [dict get $values temp]\n"
    append text ".param vdd=[dict get $values vin]\n"
    # KLU halves the run time of the trips bench on the whole quantizer
    append text ".option klu\n"
    # Iteration counts that bound every analysis. They are ngspice's defaults,
    # written out so that no .spiceinit can change them. A count of 1 for
    # gminsteps and srcsteps selects the adaptive stepping, which the bias
    # decks need to find their operating point.
    append text ".options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1\n"
}

# A deck with its title, header and body
proc ::capstan::decks::deck {title spec corner body {mismatch 0}} {
    return "* $title at $corner\n[header $spec $corner $mismatch]$body\n.end\n"
}

# Run folder of one deck
proc ::capstan::decks::folder {spec args} {
    file join build [dict get $spec name] run {*}$args
}

# One deck for each corner, run in parallel, returned as corner -> values.
# The deck command gets the corner as its last argument, and each run goes
# to the folder run/PLACE/PREFIXCORNER.
proc ::capstan::decks::run_corners {spec place corners deck expect workers {prefix ""}} {
    set jobs {}
    foreach corner $corners {
        lappend jobs [dict create \
            folder [folder $spec {*}$place $prefix$corner] \
            deck [{*}$deck $corner] \
            expect $expect seed [dict get $spec mc_seed]]
    }
    set table {}
    foreach corner $corners result [::capstan::ngspice::run_all $jobs $workers] {
        dict set table $corner $result
    }
    return $table
}
