# Front-end noise at the corners

namespace eval arrtune::noise {
    variable bench benches/noise.sp
    variable limits signoff/dsm.limits.toml
    variable rc_netlist build/rc/dsm_frontend.spice
    variable output build/noise
    # Figures read from the bench, each greater than zero
    variable printed {white_p1_uv white_p2_uv white_inband_uv flicker_uv flicker_k input_noise_uv}
    # Figures of a written file
    variable written {white_p1_v white_p2_v white_v flicker_k_v2 white_inband_uv flicker_uv input_noise_uv}
    variable keys {name process vdd temp}
}

# Tell a decimal number from a word, NaN, infinity or a hexadecimal
proc arrtune::noise::Finite {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Read the corners of a limits file
# Returns a list of dicts with name, process, vdd and temp, in the file's order.
# Only [[corner]] tables are read; every corner must give all four keys.
proc arrtune::noise::corners {path} {
    variable keys
    if {![file readable $path]} {
        error "noise: limits file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set corners {}
    set corner ""
    set number 0
    foreach line [split $text \n] {
        incr number
        # Drop a comment outside quotes
        set line [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $line {\1}]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$corner ne ""} {
                lappend corners [Complete $path $corner]
            }
            set corner ""
            if {$line eq "\[\[corner\]\]"} {
                set corner [dict create line $number]
            }
            continue
        }
        if {$corner eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "noise: $path:$number: unread line in a corner: $line"
        }
        if {$key ni $keys} {
            continue
        }
        if {$key in {vdd temp}} {
            if {![Finite $value]} {
                error "noise: $path:$number: $key = $value is not a number"
            }
        } elseif {![regexp {^"([A-Za-z0-9_]+)"$} $value -> value]} {
            error "noise: $path:$number: $key = $value is not a quoted word"
        }
        if {[dict exists $corner $key]} {
            error "noise: $path:$number: $key is given twice in one corner"
        }
        dict set corner $key $value
    }
    if {$corner ne ""} {
        lappend corners [Complete $path $corner]
    }
    if {[llength $corners] == 0} {
        error "noise: $path has no \[\[corner\]\]"
    }
    return $corners
}

# Check that a corner gives every key, and drop its line number
proc arrtune::noise::Complete {path corner} {
    variable keys
    set missing {}
    foreach key $keys {
        if {![dict exists $corner $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing] > 0} {
        error "noise: $path:[dict get $corner line]: the corner gives no [join $missing {, }]"
    }
    return [dict remove $corner line]
}

# Read the figures that one run printed
# Every figure must be a finite number above zero, and an ngspice error fails
# the run, as it voids it in sign-off.
proc arrtune::noise::figures {text} {
    variable printed
    foreach line [split $text \n] {
        if {[regexp {^\s*Error\M} $line]} {
            error "noise: ngspice reported: [string trim $line]"
        }
    }
    set found {}
    foreach name $printed {
        set values [regexp -all -inline -line -nocase "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $values] == 0} {
            error "noise: the run printed no $name"
        }
        if {[llength $values] > 2} {
            error "noise: the run printed $name more than once"
        }
        set value [lindex $values 1]
        if {![Finite $value]} {
            error "noise: $name = $value is not a number"
        }
        if {$value <= 0} {
            error "noise: $name = $value is not above zero"
        }
        dict set found $name [expr {double($value)}]
    }
    return $found
}

# Turn a run's figures into those of a corner file
proc arrtune::noise::convert {figures} {
    set p1 [expr {[dict get $figures white_p1_uv] * 1e-6}]
    set p2 [expr {[dict get $figures white_p2_uv] * 1e-6}]
    dict create \
        white_p1_v $p1 \
        white_p2_v $p2 \
        white_v [expr {sqrt($p1 * $p1 + $p2 * $p2)}] \
        flicker_k_v2 [dict get $figures flicker_k] \
        white_inband_uv [dict get $figures white_inband_uv] \
        flicker_uv [dict get $figures flicker_uv] \
        input_noise_uv [dict get $figures input_noise_uv]
}

# Write the figures of one corner as Tcl set lines
proc arrtune::noise::write {path corner netlist values} {
    variable written
    set lines [list "# dsm_frontend noise at [dict get $corner name],\
        [dict get $corner vdd] V, [dict get $corner temp] C, written by arrtune noise"]
    lappend lines [list set noise(netlist) $netlist]
    foreach key {name process vdd temp} {
        lappend lines [list set noise(corner.$key) [dict get $corner $key]]
    }
    foreach name $written {
        lappend lines [list set noise($name) [format %.6g [dict get $values $name]]]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read a corner file that arrtune noise wrote
# Returns a dict of its figures and netlist; a missing or garbled figure fails.
proc arrtune::noise::read_figures {path} {
    variable written
    if {![file readable $path]} {
        error "noise: figures file $path is missing; run arrtune noise first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "noise: $path does not read: $message"
    }
    set values [$reader eval {array get noise}]
    interp delete $reader
    set values [dict create {*}$values]

    set found {}
    if {![dict exists $values netlist] || [string trim [dict get $values netlist]] eq ""} {
        error "noise: $path names no netlist"
    }
    dict set found netlist [dict get $values netlist]
    foreach name $written {
        if {![dict exists $values $name]} {
            error "noise: $path has no $name"
        }
        set value [dict get $values $name]
        if {![Finite $value]} {
            error "noise: $path: $name '$value' is not a number"
        }
        if {$value <= 0} {
            error "noise: $path: $name $value is not above zero"
        }
        dict set found $name [expr {double($value)}]
    }
    return $found
}

# Simulate the noise bench at every corner of the specification
# Each corner runs in its own folder on one thread, and writes folder/CORNER.tcl.
# Returns a dict of corner name to the figures of its file.
proc arrtune::noise::run {{netlist ""} {folder ""}} {
    variable bench
    variable limits
    variable rc_netlist
    variable output
    if {$netlist eq ""} {
        set netlist $rc_netlist
    }
    if {$folder eq ""} {
        set folder $output
    }
    if {![file readable $netlist]} {
        error "noise: netlist $netlist is missing"
    }
    set corners [corners $limits]

    # Write one deck a corner, removing the files of an earlier run
    set jobs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set run [file normalize [file join $folder run $name]]
        file delete -force $run [file join $folder $name.tcl]
        arrtune::check::bench_deck $bench $netlist $run [dict get $corner process] \
            [dict get $corner temp] [dict get $corner vdd]
        lappend jobs [list $run "OMP_NUM_THREADS=1 ngspice -b noise.sp >run.log 2>&1"]
    }
    arrtune::say "noise: [llength $jobs] corners of $netlist on [arrtune::workers] workers"
    set started [clock milliseconds]
    arrtune::run_parallel $jobs

    # Read every run before writing any file
    set results {}
    foreach corner $corners {
        set name [dict get $corner name]
        set log [file join $folder run $name run.log]
        if {![file readable $log]} {
            error "noise: $name: $log is missing"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[catch {figures $text} values]} {
            error "noise: $name: $values (see $log)"
        }
        dict set results $name [convert $values]
    }
    foreach corner $corners {
        set name [dict get $corner name]
        set values [dict get $results $name]
        set path [file join $folder $name.tcl]
        write $path $corner $netlist $values
        arrtune::say [format "noise: %s: %.1f uV in band, white %.1f and %.1f uV a sample, flicker %.1f uV, K %.3g V2" \
            $name [dict get $values input_noise_uv] [expr {1e6 * [dict get $values white_p1_v]}] \
            [expr {1e6 * [dict get $values white_p2_v]}] [dict get $values flicker_uv] \
            [dict get $values flicker_k_v2]]
        arrtune::say "noise: wrote $path"
    }
    arrtune::say [format "noise: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $results
}
