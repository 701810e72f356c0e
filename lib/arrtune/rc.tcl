# RC netlist reduction
#
# Magic's resistance extraction (extresist) describes every wire as a mesh of
# tiles: the flat netlist of dsm_ota1 holds about 124,000 resistors on 76,000
# nodes, and ngspice spends minutes on one AC sweep of it. This file builds
# the project's RC netlist of a cell from two Magic extractions of its layout
# (layout/extract_rc.tcl) and reduces it so that it simulates in seconds:
#
#  1. Capacitance. Magic's resistance extraction gives each tile of a net a
#     capacitance to the substrate only. The wire capacitance between nets
#     comes instead from Magic's plain extraction of the same cell (the one
#     with no resistance), as in signoff's own RC netlist: each capacitor
#     between two nets is split into equal parts between the 'anchors' nodes
#     of each net that hold the most tile capacitance.
#  2. Kept nodes: every port, every device terminal and every node that
#     carries a capacitor (any capacitance above zero).
#  3. Resistors in parallel merge to their parallel value (exact).
#  4. A resistor under short_ohm joins its two ends, unless both ends are kept
#     nodes; the resistance between any two kept nodes falls by at most the
#     sum of the joined resistors on the path between them.
#  5. Every other node, with at most degree_max resistors, is eliminated in
#     order of fewest resistors first by the exact star-mesh transform: a
#     dangling resistor goes, a chain merges to its sum, a star of three
#     becomes a triangle.
#  6. A resistor that step 5 makes or grows is removed when a path of two
#     resistors between its ends is below path_fraction of its value; the
#     conductance between its ends falls by less than that fraction.
#
# A resistor network that joins two ports is refused: it is a short in the
# layout, not a parasitic.

namespace eval arrtune::rc {
    variable settings {
        short_ohm 1.0
        degree_max 20
        path_fraction 0.01
    }
    variable anchors 4
}

# Read a SPICE number with an optional scale suffix
proc arrtune::rc::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
            $lower -> mantissa suffix]} {
        error "arrtune: '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

# Read Magic's flat RC netlist of one subcircuit
# Returns a dict: name, ports, devices {name nodes rest}, resistors {a b ohm},
# capacitors {a b farad}.
proc arrtune::rc::read {path} {
    if {![file readable $path]} {
        error "arrtune: RC netlist $path is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    # Join continuation lines, keeping the number of each first line
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        # Drop an inline comment, such as Magic's '$ **FLOATING'
        set line [string trim [lindex [split $line \$] 0]]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "arrtune: $path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    # Sort each line into its kind
    set name ""
    set ports {}
    set devices {}
    set resistors {}
    set capacitors {}
    set state before
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        set kind [string index $head 0]
        if {$head eq ".subckt"} {
            if {$state ne "before" || [llength $words] < 2} {
                error "arrtune: $path:$number: unexpected .subckt"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            set state inside
            continue
        }
        if {$head eq ".ends"} {
            if {$state ne "inside"} {
                error "arrtune: $path:$number: .ends with no .subckt"
            }
            set state after
            continue
        }
        if {$state ne "inside"} {
            error "arrtune: $path:$number: line outside the subcircuit: $line"
        }
        switch -- $kind {
            r - c {
                if {[llength $words] != 4} {
                    error "arrtune: $path:$number: garbled line: $line"
                }
                lassign $words element a b text
                # A resistor must be positive; Magic writes some capacitors as 0
                if {[catch {number $text} value] || $value < 0 || ($kind eq "r" && $value == 0)} {
                    error "arrtune: $path:$number: garbled value '$text': $line"
                }
                if {$kind eq "r"} {
                    lappend resistors [list $a $b $value]
                } elseif {$value > 0} {
                    lappend capacitors [list $a $b $value]
                }
            }
            x {
                # Nodes run up to the model, the last word before the parameters
                set last [expr {[llength $words] - 1}]
                while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
                    incr last -1
                }
                if {$last < 2} {
                    error "arrtune: $path:$number: garbled line: $line"
                }
                lappend devices [list [lindex $words 0] [lrange $words 1 [expr {$last - 1}]] \
                    [lrange $words $last end]]
            }
            default {
                error "arrtune: $path:$number: garbled line: $line"
            }
        }
    }
    if {$state ne "after"} {
        error "arrtune: $path holds no complete subcircuit"
    }
    return [dict create name $name ports $ports devices $devices \
        resistors $resistors capacitors $capacitors]
}

# Find the representative of a node in a union-find array
proc arrtune::rc::Find {parentVar node} {
    upvar 1 $parentVar parent
    set root $node
    while {[info exists parent($root)]} {
        set root $parent($root)
    }
    # Shorten the path for the next search
    while {$node ne $root} {
        set next $parent($node)
        set parent($node) $root
        set node $next
    }
    return $root
}

# Refuse a resistor network that joins two ports
proc arrtune::rc::check_ports {netlist} {
    array set parent {}
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b
        set ra [Find parent $a]
        set rb [Find parent $b]
        if {$ra ne $rb} {
            set parent($ra) $rb
        }
    }
    array set owner {}
    foreach port [dict get $netlist ports] {
        set root [Find parent $port]
        if {[info exists owner($root)] && $owner($root) ne $port} {
            error "arrtune: resistors join ports $owner($root) and $port"
        }
        set owner($root) $port
    }
}

# Reduce a netlist read by rc::read
# Options override the settings. Returns the netlist with the reduced
# resistors, its capacitors on the surviving nodes, the devices on the
# surviving nodes, and a dict of figures under "stats".
proc arrtune::rc::reduce {netlist args} {
    variable settings
    set options [dict merge $settings $args]
    foreach key [dict keys $options] {
        if {![dict exists $settings $key]} {
            error "arrtune: unknown reduction setting '$key'"
        }
    }
    set short [dict get $options short_ohm]
    set degree_max [dict get $options degree_max]
    set fraction [dict get $options path_fraction]

    check_ports $netlist

    # Keep every port, device terminal and node with a capacitor
    array set keep {}
    foreach port [dict get $netlist ports] {
        set keep($port) 1
    }
    foreach device [dict get $netlist devices] {
        foreach node [lindex $device 1] {
            set keep($node) 1
        }
    }
    foreach capacitor [dict get $netlist capacitors] {
        set keep([lindex $capacitor 0]) 1
        set keep([lindex $capacitor 1]) 1
    }

    # Join the ends of short resistors, never two kept nodes
    array set parent {}
    set joined 0
    foreach resistor [lsort -real -index 2 [dict get $netlist resistors]] {
        lassign $resistor a b ohm
        if {$ohm >= $short} {
            break
        }
        set ra [Find parent $a]
        set rb [Find parent $b]
        if {$ra eq $rb || ([info exists keep($ra)] && [info exists keep($rb)])} {
            continue
        }
        if {[info exists keep($ra)]} {
            set parent($rb) $ra
        } else {
            set parent($ra) $rb
        }
        incr joined
    }

    # Merge parallel resistors into conductances between representatives
    array set adj {}
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b ohm
        set a [Find parent $a]
        set b [Find parent $b]
        if {$a eq $b} {
            continue
        }
        AddConductance adj $a $b [expr {1.0 / $ohm}]
    }
    foreach node [array names keep] {
        if {![info exists adj($node)]} {
            set adj($node) {}
        }
    }

    # Eliminate the free nodes, fewest resistors first
    set eliminated 0
    set removed 0
    array set bucket {}
    foreach node [array names adj] {
        if {![info exists keep($node)]} {
            lappend bucket([dict size $adj($node)]) $node
        }
    }
    for {set degree 0} {$degree <= $degree_max} {incr degree} {
        while {[info exists bucket($degree)] && [llength $bucket($degree)] > 0} {
            set node [lindex $bucket($degree) end]
            set bucket($degree) [lreplace $bucket($degree) end end]
            # Skip a stale entry: gone, or its degree has changed
            if {![info exists adj($node)] || [dict size $adj($node)] != $degree} {
                continue
            }
            set neighbours $adj($node)
            incr removed [Eliminate adj $node $fraction]
            incr eliminated
            # Queue the neighbours again at their new degree
            set lowest $degree
            foreach other [dict keys $neighbours] {
                if {[info exists keep($other)] || ![info exists adj($other)]} {
                    continue
                }
                set size [dict size $adj($other)]
                lappend bucket($size) $other
                if {$size < $lowest} {
                    set lowest $size
                }
            }
            if {$lowest < $degree} {
                set degree [expr {$lowest - 1}]
                break
            }
        }
    }

    # Collect the reduced elements
    set resistors {}
    set nodes 0
    foreach node [lsort [array names adj]] {
        incr nodes
        dict for {other g} $adj($node) {
            if {$node < $other} {
                lappend resistors [list $node $other [expr {1.0 / $g}]]
            }
        }
    }
    set devices {}
    foreach device [dict get $netlist devices] {
        lassign $device name pins rest
        set mapped {}
        foreach pin $pins {
            lappend mapped [Find parent $pin]
        }
        lappend devices [list $name $mapped $rest]
    }

    set before [dict create]
    foreach resistor [dict get $netlist resistors] {
        dict set before [lindex $resistor 0] 1
        dict set before [lindex $resistor 1] 1
    }
    set stats [dict create \
        resistors_in [llength [dict get $netlist resistors]] \
        resistors_out [llength $resistors] \
        nodes_in [dict size $before] nodes_out $nodes \
        joined $joined eliminated $eliminated removed $removed]
    if {[dict exists $netlist stats]} {
        set stats [dict merge [dict get $netlist stats] $stats]
    }
    set used {}
    foreach key {short_ohm degree_max path_fraction} {
        dict set used $key [dict get $options $key]
    }
    return [dict create name [dict get $netlist name] ports [dict get $netlist ports] \
        devices $devices resistors $resistors capacitors [dict get $netlist capacitors] \
        stats $stats settings $used]
}

# Add a conductance between two nodes of the adjacency array
proc arrtune::rc::AddConductance {adjVar a b g} {
    upvar 1 $adjVar adj
    if {[info exists adj($a)] && [dict exists $adj($a) $b]} {
        set g [expr {[dict get $adj($a) $b] + $g}]
    }
    dict set adj($a) $b $g
    dict set adj($b) $a $g
}

# Eliminate one node that carries no capacitor by the star-mesh transform
# Returns the number of resistors removed as shadowed by a shorter path.
proc arrtune::rc::Eliminate {adjVar node fraction} {
    upvar 1 $adjVar adj
    set neighbours $adj($node)
    unset adj($node)
    set conductance 0.0
    dict for {other g} $neighbours {
        dict unset adj($other) $node
        set conductance [expr {$conductance + $g}]
    }

    # Join every pair of neighbours
    set names [dict keys $neighbours]
    set count [llength $names]
    set pairs {}
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $names $i]
        set ga [dict get $neighbours $a]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $names $j]
            AddConductance adj $a $b [expr {$ga * [dict get $neighbours $b] / $conductance}]
            lappend pairs $a $b
        }
    }

    # Remove a joined resistor that a path of two others shadows
    set removed 0
    if {$count > 2} {
        foreach {a b} $pairs {
            if {![dict exists $adj($a) $b]} {
                continue
            }
            set limit [expr {$fraction / [dict get $adj($a) $b]}]
            if {[dict size $adj($a)] > [dict size $adj($b)]} {
                lassign [list $a $b] b a
            }
            set far $adj($b)
            dict for {middle g} $adj($a) {
                if {$middle eq $b || 1.0 / $g >= $limit || ![dict exists $far $middle]} {
                    continue
                }
                if {1.0 / $g + 1.0 / [dict get $far $middle] < $limit} {
                    dict unset adj($a) $b
                    dict unset adj($b) $a
                    incr removed
                    break
                }
            }
        }
    }
    return $removed
}

# Place the capacitors between nets on the nodes of Magic's RC netlist
# The RC netlist's own capacitors (Magic's tile capacitance) only choose the
# anchors of each net and are then replaced. Net names of the plain
# extraction end in '#' where Magic made them up; node names of the resistance
# extraction are NET.tN or NET.nN, or the net's own name.
proc arrtune::rc::place {netlist wiring} {
    variable anchors
    set count $anchors

    # Weigh every node by its tile capacitance
    array set weight {}
    array set members {}
    foreach device [dict get $netlist devices] {
        foreach node [lindex $device 1] {
            set weight($node) 0.0
        }
    }
    foreach resistor [dict get $netlist resistors] {
        foreach node [lrange $resistor 0 1] {
            set weight($node) 0.0
        }
    }
    foreach port [dict get $netlist ports] {
        set weight($port) 0.0
    }
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farad
        foreach node [list $a $b] {
            if {[info exists weight($node)]} {
                set weight($node) [expr {$weight($node) + $farad}]
            }
        }
    }
    foreach node [array names weight] {
        lappend members([lindex [split $node .] 0]) $node
    }

    # Choose each net's anchors: most tile capacitance first, then by name
    array set anchor {}
    foreach net [array names members] {
        set ranked {}
        foreach node [lsort $members($net)] {
            lappend ranked [list $node $weight($node)]
        }
        set ranked [lsort -real -decreasing -index 1 $ranked]
        foreach entry [lrange $ranked 0 [expr {$count - 1}]] {
            lappend anchor($net) [lindex $entry 0]
        }
    }

    # Split each capacitor between two nets over their anchors
    set capacitors {}
    set farad_in 0.0
    set farad_out 0.0
    foreach capacitor [dict get $wiring capacitors] {
        lassign $capacitor a b farad
        set farad_in [expr {$farad_in + $farad}]
        set a [string trimright $a #]
        set b [string trimright $b #]
        foreach net [list $a $b] {
            if {![info exists anchor($net)]} {
                error "arrtune: net $net of the capacitance extraction is not in the RC netlist"
            }
        }
        if {$a eq $b} {
            error "arrtune: capacitor from net $a to itself in the capacitance extraction"
        }
        set pieces [expr {max([llength $anchor($a)], [llength $anchor($b)])}]
        for {set piece 0} {$piece < $pieces} {incr piece} {
            set na [lindex $anchor($a) [expr {$piece % [llength $anchor($a)]}]]
            set nb [lindex $anchor($b) [expr {$piece % [llength $anchor($b)]}]]
            lappend capacitors [list $na $nb [expr {$farad / $pieces}]]
            set farad_out [expr {$farad_out + $farad / $pieces}]
        }
    }
    dict set netlist capacitors $capacitors
    dict set netlist stats capacitors_in [llength [dict get $wiring capacitors]]
    dict set netlist stats capacitors_out [llength $capacitors]
    dict set netlist stats farad_in $farad_in
    dict set netlist stats farad_out $farad_out
    return $netlist
}

# Name a node for the written netlist: Magic's NET.tN becomes NET__tN
proc arrtune::rc::node_name {node} {
    return [string map {. __} $node]
}

# Write a reduced netlist under the cell's name with the schematic's ports
proc arrtune::rc::write {netlist path cell ports source} {
    set have [dict get $netlist ports]
    foreach port $ports {
        if {$port ni $have} {
            error "arrtune: port $port of $cell is not in the extracted netlist"
        }
    }
    foreach port $have {
        if {$port ni $ports} {
            error "arrtune: the extracted netlist has port $port, which $cell does not"
        }
    }
    set lines {}
    if {[dict exists $netlist settings]} {
        lappend lines "* $cell: RC netlist reduced by arrtune from Magic's extraction"
    } else {
        lappend lines "* $cell: RC netlist of Magic's extraction, not reduced"
    }
    lappend lines "* Generated by bin/arrtune rc (lib/arrtune/rc.tcl) from $source; do not edit."
    set nodes [dict create]
    foreach resistor [dict get $netlist resistors] {
        dict set nodes [lindex $resistor 0] 1
        dict set nodes [lindex $resistor 1] 1
    }
    lappend lines [format "* %d resistors on %d nodes, %d capacitors" \
        [llength [dict get $netlist resistors]] [dict size $nodes] \
        [llength [dict get $netlist capacitors]]]
    if {[dict exists $netlist settings]} {
        set words {}
        dict for {key value} [dict get $netlist settings] {
            lappend words $key=$value
        }
        lappend lines "* settings: [join $words]"
    }
    lappend lines ".subckt $cell [join $ports]"
    foreach device [dict get $netlist devices] {
        lassign $device name pins rest
        set mapped {}
        foreach pin $pins {
            lappend mapped [node_name $pin]
        }
        lappend lines "$name [join $mapped] [join $rest]"
    }
    set index 0
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b ohm
        lappend lines [format "R%d %s %s %.6g" $index [node_name $a] [node_name $b] $ohm]
        incr index
    }
    set index 0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farad
        lappend lines [format "C%d %s %s %.6g" $index [node_name $a] [node_name $b] $farad]
        incr index
    }
    lappend lines ".ends $cell"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read the ports of a cell from its schematic netlist
proc arrtune::rc::schematic_ports {path cell} {
    if {![file readable $path]} {
        error "arrtune: schematic $path is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    # Join continuation lines
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "arrtune: $path has no subcircuit $cell"
}

# Reduce the extracted netlists of the cells given
proc arrtune::rc::run {cells} {
    if {[llength $cells] == 0} {
        error "usage: arrtune rc CELL ..."
    }
    foreach cell $cells {
        set source [file join build rc $cell full.spice]
        set wiring [file join build rc $cell cap.spice]
        set target [file join build rc $cell.spice]
        set started [clock milliseconds]
        arrtune::say "reducing $source"
        set ports [schematic_ports [file join build netlist $cell.spice] $cell]
        set placed [place [read $source] [read $wiring]]
        write $placed [file join build rc $cell unreduced.spice] $cell $ports "$source and $wiring"
        set netlist [reduce $placed]
        write $netlist $target $cell $ports "$source and $wiring"
        set stats [dict get $netlist stats]
        arrtune::say [format "%s: %d resistors on %d nodes to %d on %d;\
            %.1f of %.1f fF of wiring capacitance placed; %.1f s" \
            $cell [dict get $stats resistors_in] [dict get $stats nodes_in] \
            [dict get $stats resistors_out] [dict get $stats nodes_out] \
            [expr {[dict get $stats farad_out] * 1e15}] [expr {[dict get $stats farad_in] * 1e15}] \
            [expr {([clock milliseconds] - $started) / 1000.0}]]
        arrtune::say "wrote $target"
    }
}
