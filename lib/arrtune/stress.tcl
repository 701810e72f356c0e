# Device voltage stress

namespace eval arrtune::stress {
    variable transistors {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
    variable passives {sky130_fd_pr__cap_mim_m3_1}
    variable grounds {0 gnd}
    variable pairs {gs {1 2} gd {1 0} ds {0 2}}
}

# Read every subcircuit of a SPICE netlist
# Returns a dict of lowercase cell name to a dict of ports and lines, each
# line being its first line number and its words.
proc arrtune::stress::read_netlist {path} {
    if {![file readable $path]} {
        error "stress: netlist $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines and drop comments
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index [string trimleft $line] 0] eq "*"} {
            continue
        }
        regsub {(^|\s)\$.*$} $line {} line
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "stress: $path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } elseif {$line ne ""} {
            lappend lines [list $number $line]
        }
    }

    # Sort the lines into their subcircuits
    set cells {}
    set cell ""
    foreach entry $lines {
        lassign $entry number line
        set words [Words $line]
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .subckt {
                if {$cell ne ""} {
                    error "stress: $path:$number: .subckt inside $cell"
                }
                set cell [string tolower [lindex $words 1]]
                if {$cell eq ""} {
                    error "stress: $path:$number: .subckt with no name"
                }
                if {[dict exists $cells $cell]} {
                    error "stress: $path:$number: subcircuit $cell is defined twice"
                }
                set ports [lmap port [lrange $words 2 end] {Node $port}]
                dict set cells $cell [dict create ports $ports lines {}]
                set body($cell) {}
            }
            .ends {
                if {$cell eq ""} {
                    error "stress: $path:$number: .ends with no .subckt"
                }
                set cell ""
            }
            .include - .inc - .lib - .global {
                # Refuse lines that would change the flat names or add cells unseen
                error "stress: $path:$number: $head is not read: $line"
            }
            .* {
                if {$cell ne "" && $head ne ".param"} {
                    error "stress: $path:$number: $head inside $cell is not read: $line"
                }
            }
            default {
                if {$cell eq ""} {
                    error "stress: $path:$number: line outside a subcircuit: $line"
                }
                lappend body($cell) [list $number $words]
            }
        }
    }
    if {$cell ne ""} {
        error "stress: $path: subcircuit $cell has no .ends"
    }
    if {[dict size $cells] == 0} {
        error "stress: $path holds no subcircuit"
    }
    foreach cell [dict keys $cells] {
        dict set cells $cell lines $body($cell)
    }
    return [dict create path $path cells $cells]
}

# Split a line into its name, nodes and model, leaving out the parameters
# The text from the first '=' on is parameters, and the word before it is the
# name of the first one, so braced expressions with spaces never get split.
proc arrtune::stress::Words {line} {
    set equals [string first = $line]
    if {$equals < 0} {
        set words [regexp -all -inline {\S+} $line]
    } else {
        set words [lrange [regexp -all -inline {\S+} [string range $line 0 $equals-1]] 0 end-1]
    }
    if {[string tolower [lindex $words end]] eq "params:"} {
        set words [lrange $words 0 end-1]
    }
    return $words
}

# Give the flat name of a node, ground being 0
proc arrtune::stress::Node {name} {
    variable grounds
    set name [string tolower $name]
    if {$name in $grounds} {
        return 0
    }
    return $name
}

# Flatten a cell of a read netlist under an instance path
# Returns a list of devices, each a list of its flat name and its drain, gate,
# source and bulk nodes.
proc arrtune::stress::flatten {netlist cell instance nodes} {
    set cell [string tolower $cell]
    if {![dict exists $netlist cells $cell]} {
        error "stress: [dict get $netlist path] holds no subcircuit $cell"
    }
    set ports [dict get $netlist cells $cell ports]
    if {[llength $nodes] != [llength $ports]} {
        error "stress: $cell has [llength $ports] ports, but [llength $nodes] nodes were given"
    }
    set devices {}
    Descend $netlist $cell [string tolower $instance] [lmap node $nodes {Node $node}] {} devices
    if {[llength $devices] == 0} {
        error "stress: $cell holds no transistor"
    }
    return $devices
}

# Collect the devices of one subcircuit instance and of everything it places
proc arrtune::stress::Descend {netlist cell prefix nodes stack devicesVar} {
    variable transistors
    variable passives
    upvar 1 $devicesVar devices
    set path [dict get $netlist path]
    if {$cell in $stack} {
        error "stress: $path: subcircuit $cell contains itself"
    }
    lappend stack $cell

    # Map the ports to the nodes of the instance
    set map {}
    foreach port [dict get $netlist cells $cell ports] node $nodes {
        dict set map $port $node
    }

    foreach entry [dict get $netlist cells $cell lines] {
        lassign $entry number words
        set name [string tolower [lindex $words 0]]
        set flat [Join $prefix $name]

        # Name the nodes of this line in the flat circuit
        set local {}
        foreach word [lrange $words 1 end] {
            set node [Node $word]
            if {[dict exists $map $node]} {
                lappend local [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend local 0
            } else {
                lappend local [Join $prefix $node]
            }
        }

        switch -- [string index $name 0] {
            r - c {}
            m {
                if {[llength $words] < 6} {
                    error "stress: $path:$number: transistor with fewer than four nodes: [lindex $words 0]"
                }
                lappend devices [list $flat {*}[lrange $local 0 3]]
            }
            x {
                set model [string tolower [lindex $words end]]
                set count [expr {[llength $words] - 2}]
                if {$model in $transistors} {
                    if {$count != 4} {
                        error "stress: $path:$number: $model with $count nodes: [lindex $words 0]"
                    }
                    lappend devices [list $flat {*}[lrange $local 0 3]]
                } elseif {[dict exists $netlist cells $model]} {
                    set ports [dict get $netlist cells $model ports]
                    if {$count != [llength $ports]} {
                        error "stress: $path:$number: $model has [llength $ports] ports, [lindex $words 0] gives $count"
                    }
                    Descend $netlist $model $flat [lrange $local 0 end-1] $stack devices
                } elseif {$model ni $passives} {
                    error "stress: $path:$number: unknown subcircuit $model in [lindex $words 0]"
                }
            }
            default {
                error "stress: $path:$number: element [lindex $words 0] is not read"
            }
        }
    }
}

# Prefix a name with its instance path
proc arrtune::stress::Join {prefix name} {
    if {$prefix eq ""} {
        return $name
    }
    return $prefix.$name
}

# Flatten the devices of a cell from a netlist file
proc arrtune::stress::devices {netlist cell instance nodes} {
    return [flatten [read_netlist $netlist] $cell $instance $nodes]
}

# List the node vectors that the check reads, for the bench's wrdata line
proc arrtune::stress::vectors {netlist cell instance nodes} {
    set names {}
    foreach device [devices $netlist $cell $instance $nodes] {
        foreach node [lrange $device 1 end] {
            if {$node ne "0"} {
                lappend names $node
            }
        }
    }
    return [lmap node [lsort -unique $names] {string cat v( $node )}]
}

# Read the header of a wrdata table
# Names are lowercased and a voltage v(node) stands for its node, so both
# forms that wrdata writes match.
proc arrtune::stress::Header {path channel} {
    if {[gets $channel line] < 0 || [string trim $line] eq ""} {
        error "stress: $path:1: empty, no header line"
    }
    if {[catch {llength $line}]} {
        error "stress: $path:1: garbled header"
    }
    set names {}
    foreach word $line {
        set name [string tolower $word]
        regexp {^v\(([^,()]+)\)$} $name -> name
        if {$name in $names} {
            error "stress: $path:1: column $name appears twice; set wr_singlescale before wrdata"
        }
        lappend names $name
    }
    if {[lindex $names 0] ne "time"} {
        error "stress: $path:1: the first column is [lindex $names 0], not time"
    }
    return $names
}

# Find the largest voltage between each pair of nodes over a wrdata table
# Returns one {volts time} a pair, in the order of the pairs, which are
# lists {node node} with ground as 0. The table is read a row at a time, so a
# long transient never sits in memory. The last row must reach the stop time
# of the transient to within one output step.
proc arrtune::stress::peaks {path pairs stop step} {
    foreach {name value} [list "stop time" $stop "output step" $step] {
        if {![string is double -strict $value] || $value <= 0} {
            error "stress: $name '$value' is not a positive time"
        }
    }
    if {![file readable $path]} {
        error "stress: waveform $path is missing"
    }
    set channel [open $path r]
    try {
        set names [Header $path $channel]
        set count [llength $names]

        # Look up the columns, ground reading from a zero past the last
        set firsts {}
        set seconds {}
        set missing {}
        foreach pair $pairs {
            foreach node $pair list {firsts seconds} {
                if {$node eq "0"} {
                    lappend $list $count
                } else {
                    set column [lsearch -exact $names $node]
                    if {$column < 1} {
                        lappend missing $node
                    }
                    lappend $list $column
                }
            }
        }
        if {[llength $missing] > 0} {
            error "stress: $path:1: no column of node [join [lsort -unique $missing] {, }]"
        }

        # Scan the rows
        set number 1
        set rows 0
        set peaks [lrepeat [llength $pairs] -1.0]
        set times [lrepeat [llength $pairs] 0.0]
        set numeric {^\s*(?:[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?\s+)*[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?\s*$}
        while {[gets $channel line] >= 0} {
            incr number
            if {![regexp $numeric $line]} {
                error "stress: $path:$number: [Garble $line]"
            }
            if {[llength $line] != $count} {
                error "stress: $path:$number: [llength $line] fields, the header names $count"
            }
            set fields $line
            lappend fields 0.0
            set time [lindex $fields 0]
            set index 0
            foreach first $firsts second $seconds {
                set volts [expr {abs([lindex $fields $first] - [lindex $fields $second])}]
                if {$volts > [lindex $peaks $index]} {
                    lset peaks $index $volts
                    lset times $index $time
                }
                incr index
            }
            incr rows
        }
    } finally {
        close $channel
    }
    if {$rows == 0} {
        error "stress: $path:2: no rows after the header"
    }

    # Refuse a table cut short of the window's end
    if {$time < $stop - $step} {
        set text "the table ends at %.3f ns, more than a step of %.3f ns short of the stop time %.3f ns"
        error [format "stress: %s:%d: $text" $path $number \
            [expr {1e9 * $time}] [expr {1e9 * $step}] [expr {1e9 * $stop}]]
    }
    return [lmap volts $peaks time $times {list [expr {double($volts)}] [expr {double($time)}]}]
}

# Say what is wrong with a row that is not all numbers
proc arrtune::stress::Garble {line} {
    if {[string trim $line] eq ""} {
        return "empty row"
    }
    foreach word [regexp -all -inline {\S+} $line] {
        if {![string is double -strict $word] || [regexp -nocase {nan|inf|x} $word]} {
            return "'$word' is not a number"
        }
    }
    return "garbled row"
}

# Find the worst voltage across every device of a cell over a transient
# The transient ran to stop at an output step of step, both in seconds.
# Returns a dict of the worst device, its terminal pair, time and volts, the
# limit, the number of devices, and under "over" every device above the
# limit, worst first.
proc arrtune::stress::check {netlist cell instance nodes waveform stop step {limit 1.32}} {
    variable pairs
    if {![string is double -strict $limit] || $limit <= 0} {
        error "stress: limit '$limit' is not a positive voltage"
    }
    set devices [devices $netlist $cell $instance $nodes]

    # Gather the distinct node pairs of every device
    set index {}
    set list {}
    foreach device $devices {
        set terminals [lrange $device 1 3]
        dict for {label order} $pairs {
            set pair [lsort [lmap position $order {lindex $terminals $position}]]
            if {![dict exists $index $pair]} {
                dict set index $pair [llength $list]
                lappend list $pair
            }
        }
    }
    set peaks [peaks $waveform $list $stop $step]

    # Take the worst pair of each device, gs before gd before ds on a tie
    set results {}
    foreach device $devices {
        set terminals [lrange $device 1 3]
        set worst {}
        dict for {label order} $pairs {
            set pair [lsort [lmap position $order {lindex $terminals $position}]]
            lassign [lindex $peaks [dict get $index $pair]] volts time
            if {$worst eq "" || $volts > [dict get $worst volts]} {
                set worst [dict create device [lindex $device 0] pair $label time $time volts $volts]
            }
        }
        lappend results $worst
    }
    set results [lsort -command arrtune::stress::Worse $results]

    set over {}
    foreach result $results {
        if {[dict get $result volts] > $limit} {
            lappend over $result
        }
    }
    return [dict merge [lindex $results 0] \
        [dict create limit [expr {double($limit)}] devices [llength $devices] over $over]]
}

# Order two device results, higher voltage first, then by name
proc arrtune::stress::Worse {a b} {
    set difference [expr {[dict get $b volts] - [dict get $a volts]}]
    if {$difference != 0} {
        return [expr {$difference > 0 ? 1 : -1}]
    }
    return [string compare [dict get $a device] [dict get $b device]]
}

# Print the devices over the limit and the worst one, failing if any is over
proc arrtune::stress::report {result} {
    foreach entry [dict get $result over] {
        arrtune::say "stress: over [format %.2f [dict get $result limit]] V: [Line $entry]"
    }
    arrtune::say "stress: worst of [dict get $result devices] devices: [Line $result]"
    set count [llength [dict get $result over]]
    if {$count > 0} {
        error "stress: $count device(s) over [format %.2f [dict get $result limit]] V, worst [Line $result]"
    }
}

# Read the output step and stop time of the one transient of a deck
# Returns {stop step} in seconds.
proc arrtune::stress::window {text source} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.?tran\s+(\S+)\s+(\S+)} $line -> step stop]} {
            lappend found [list [string trim $line] $step $stop]
        }
    }
    if {[llength $found] != 1} {
        error "stress: $source has [llength $found] tran lines in the window that is run, one is needed"
    }
    lassign [lindex $found 0] line step stop
    if {[catch {list [arrtune::rc::number $stop] [arrtune::rc::number $step]} values]} {
        error "stress: $source: '$line' does not read: $values"
    }
    lassign $values stop step
    if {$stop <= 0 || $step <= 0} {
        error "stress: $source: '$line' needs a positive step and stop time"
    }
    return [list $stop $step]
}

# Format one device result
proc arrtune::stress::Line {entry} {
    format "%s %s %.4f V at %.3f ns" [dict get $entry device] [dict get $entry pair] \
        [dict get $entry volts] [expr {1e9 * [dict get $entry time]}]
}

# Run the settling bench's short window at the nine points and check each
# The deck stops after the short window, which holds the largest plate step,
# and writes every device terminal of the cell.
proc arrtune::stress::run {netlist folder {bench benches/settling.sp} {limit 1.32}} {
    set nodes {VDD VSS INP INN P1 P1B P1E P1EB P2 P2B P2E P2EB VCM VCMI IBIAS CAL D DB OUTP OUTN}
    set vectors [vectors $netlist dsm_frontend xdut $nodes]
    set jobs {}
    dict for {name point} $arrtune::size::points {
        lassign $point corner temperature vdd
        set place [file join $folder $name]
        file delete -force $place
        set deck [arrtune::check::bench_deck $bench $netlist $place $corner $temperature $vdd]
        set channel [open $deck r]
        set text [read $channel]
        close $channel
        set text [arrtune::check::short_window $text $bench stress]
        lassign [window $text $bench] stop step
        set text "${text}set wr_vecnames\nset wr_singlescale\nwrdata stress.txt [join $vectors]\nrusage time\n.endc\n.end\n"
        set channel [open $deck w]
        puts -nonewline $channel $text
        close $channel
        lappend jobs [list $place "ngspice -b [file tail $deck] > run.log 2>&1"]
    }
    arrtune::say "stress: running the settling bench at [dict size $arrtune::size::points] points on $netlist"
    arrtune::run_parallel $jobs

    # Check every point, then name the worst
    set worst {}
    set failed {}
    dict for {name point} $arrtune::size::points {
        set result [check $netlist dsm_frontend xdut $nodes [file join $folder $name stress.txt] \
            $stop $step $limit]
        arrtune::say [format "stress: %-7s worst %s %s %.3f V at %.2f ns, %d over %.2f V" $name \
            [dict get $result device] [dict get $result pair] [dict get $result volts] \
            [expr {[dict get $result time] * 1e9}] [llength [dict get $result over]] $limit]
        if {[llength [dict get $result over]] > 0} {
            lappend failed $name
            foreach entry [dict get $result over] {
                arrtune::say "stress: $name over: [Line $entry]"
            }
        }
        if {$worst eq "" || [dict get $result volts] > [dict get $worst volts]} {
            set worst [dict replace $result point $name]
        }
    }
    arrtune::say [format "stress: largest device voltage %.3f V (%s %s at %s)" [dict get $worst volts] \
        [dict get $worst device] [dict get $worst pair] [dict get $worst point]]
    if {[llength $failed] > 0} {
        error "stress: devices over [format %.2f $limit] V at [join $failed {, }]"
    }
    return $worst
}
