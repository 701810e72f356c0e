# Predicted against simulated figures

namespace eval arrtune::check {
    variable limit 0.15
}

# Relative difference of a prediction, as a share of the simulated value
proc arrtune::check::relative {predicted simulated} {
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value]} {
            error "check: '$value' is not a number"
        }
    }
    if {$simulated == 0} {
        error "check: the simulated value is zero"
    }
    return [expr {abs($predicted - $simulated) / abs($simulated)}]
}

# Hold a prediction against a simulation
proc arrtune::check::agrees {predicted simulated {share ""}} {
    variable limit
    if {$share eq ""} {
        set share $limit
    }
    return [expr {[relative $predicted $simulated] <= $share}]
}

# Read the figures that an ngspice log prints as name = number
proc arrtune::check::figures {text names} {
    set found {}
    foreach name $names {
        if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "check: the simulation printed no value of $name"
        }
        dict set found $name $value
    }
    return $found
}

# Simulate OTA1's input-pair gm and the AC bench on the schematic netlist
proc arrtune::check::simulate_ota1 {folder corner temperature vdd} {
    set library [arrtune::model_library]
    set netlist [file normalize build/netlist/dsm_ota1.spice]
    set channel [open benches/ota1_ac.sp r]
    set bench [read $channel]
    close $channel
    if {![file readable $netlist]} {
        error "check: $netlist is missing; run arrtune netlist first"
    }

    # Add the operating point of the input device to the bench
    set probe "let gm_us = 1e6 * @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt\[gm\]\nprint gm_us\nrusage time"
    set bench [string map [list "rusage time" $probe] [join [lrange [split $bench \n] 1 end] \n]]
    file mkdir $folder
    set deck [file join $folder ota1.sp]
    set channel [open $deck w]
    puts $channel "* ota1 agreement run at $corner, $temperature C"
    puts $channel ".lib $library $corner"
    puts $channel ".temp $temperature"
    puts $channel ".param vdd=$vdd"
    puts $channel ".include $netlist"
    puts $channel [string map {".control" ".control\nset num_threads=1"} $bench]
    puts $channel ".end"
    close $channel
    # Read the kit's models as sign-off does, with ngspice's HSPICE compatibility
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    if {[catch {exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b ota1.sp" 2>@1} text]} {
        if {![regexp {dc_gain_db} $text]} {
            error "check: ngspice failed on $deck"
        }
    }
    return [figures $text {dc_gain_db gm_us}]
}
