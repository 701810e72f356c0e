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
#     nodes; one under join_ohm joins them even then. The resistance between
#     any two kept nodes falls by at most the sum of the joined resistors on
#     the path between them.
#  5. Every other node, with at most degree_max resistors, is eliminated in
#     order of fewest resistors first by the exact star-mesh transform: a
#     dangling resistor goes, a chain merges to its sum, a star of three
#     becomes a triangle.
#  6. A resistor that step 5 makes or grows is removed when a path of two
#     resistors between its ends is below path_fraction of its value; the
#     conductance between its ends falls by less than that fraction.
#  7. With merge on, the fingers of a transistor that end on the same four
#     nodes become one instance at one finger's width with m=N mult=N.
#
# A resistor network that joins two ports is refused: it is a short in the
# layout, not a parasitic.

namespace eval arrtune::rc {
    variable settings {
        short_ohm 1.0
        join_ohm 0
        degree_max 20
        path_fraction 0.01
        merge 1
        keep_nets {}
    }
    variable anchors 4

    # Settings of each cell over the defaults
    # Each join was chosen by the cell's benches against the unreduced network
    # at tt, 27 C and at the cell's slowest point. At 1000 ohm every resistor of
    # dsm_ota1 is joined. dsm_frontend keeps the wiring of its sampling path,
    # because with every resistor joined the noise bench read 7 % less white
    # noise in p1 at tt, 27 C. The comparator keeps the defaults: a join of
    # 300 ohm moved its delay by 3.7 %.
    variable cells {
        dsm_ota1 {join_ohm 1000}
        dsm_frontend {join_ohm 1000 keep_nets {INP INN AP AN SP SN VCMI}}
    }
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
# surviving nodes (their fingers merged with merge on), and a dict of figures
# under "stats".
proc arrtune::rc::reduce {netlist args} {
    variable settings
    set options [dict merge $settings $args]
    foreach key [dict keys $options] {
        if {![dict exists $settings $key]} {
            error "arrtune: unknown reduction setting '$key'"
        }
    }
    set short [dict get $options short_ohm]
    set join [dict get $options join_ohm]
    set degree_max [dict get $options degree_max]
    set fraction [dict get $options path_fraction]
    set merge [dict get $options merge]
    if {[catch {llength [dict get $options keep_nets]}]} {
        error "arrtune: reduction setting keep_nets is '[dict get $options keep_nets]', not a list of nets"
    }
    array set held {}
    foreach net [dict get $options keep_nets] {
        set held($net) 1
    }
    foreach key {short_ohm join_ohm degree_max path_fraction} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || $value < 0} {
            error "arrtune: reduction setting $key is '$value', not a number of zero or more"
        }
    }
    if {![string is boolean -strict $merge]} {
        error "arrtune: reduction setting merge is '$merge', not on or off"
    }

    check_ports $netlist

    # Keep every port, device terminal and node with a capacitor
    array set keep {}
    array set port {}
    foreach name [dict get $netlist ports] {
        set keep($name) 1
        set port($name) 1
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

    # Join the ends of short resistors
    # Under short_ohm two kept nodes stay apart, under join_ohm they join too.
    # A port always stays the representative, so that it keeps its name;
    # check_ports has refused every network in which two ports could meet.
    array set parent {}
    set joined 0
    set bound [expr {max($short, $join)}]
    foreach resistor [lsort -real -index 2 [dict get $netlist resistors]] {
        lassign $resistor a b ohm
        if {$ohm >= $bound} {
            break
        }
        set ra [Find parent $a]
        set rb [Find parent $b]
        if {$ra eq $rb} {
            continue
        }
        if {[info exists keep($ra)] && [info exists keep($rb)] && $ohm >= $join} {
            continue
        }
        # A net of keep_nets keeps its wiring above short_ohm
        if {$ohm >= $short && ([info exists held([lindex [split $a .] 0])] || [info exists held([lindex [split $b .] 0])])} {
            continue
        }
        if {[info exists port($rb)] || (![info exists port($ra)] && ![info exists keep($ra)])} {
            lassign [list $ra $rb] rb ra
        }
        set parent($rb) $ra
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
        set node [Find parent $node]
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
    if {$merge} {
        set devices [merge $devices]
    }

    # Move the capacitors onto the joined nodes, merging those in parallel
    set merged [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b value
        set a [Find parent $a]
        set b [Find parent $b]
        if {$a eq $b} {
            error "arrtune: the join shorts a capacitor between [lindex $capacitor 0] and [lindex $capacitor 1]"
        }
        set pair [lsort [list $a $b]]
        if {[dict exists $merged $pair]} {
            lassign [dict get $merged $pair] a b sum
            set value [expr {$sum + $value}]
        }
        dict set merged $pair [list $a $b $value]
    }
    set capacitors [dict values $merged]

    set before [dict create]
    foreach resistor [dict get $netlist resistors] {
        dict set before [lindex $resistor 0] 1
        dict set before [lindex $resistor 1] 1
    }
    set stats [dict create \
        resistors_in [llength [dict get $netlist resistors]] \
        resistors_out [llength $resistors] \
        nodes_in [dict size $before] nodes_out $nodes \
        devices_in [llength [dict get $netlist devices]] devices_out [llength $devices] \
        joined $joined eliminated $eliminated removed $removed]
    if {[dict exists $netlist stats]} {
        set stats [dict merge [dict get $netlist stats] $stats]
    }
    set used {}
    foreach key {short_ohm join_ohm degree_max path_fraction merge keep_nets} {
        dict set used $key [dict get $options $key]
    }
    set reduced [dict create name [dict get $netlist name] ports [dict get $netlist ports] \
        devices $devices resistors $resistors capacitors $capacitors \
        stats $stats settings $used]
    if {[dict exists $netlist labels]} {
        dict set reduced labels [dict get $netlist labels]
    }
    return $reduced
}

# Merge the fingers of each transistor that end on the same nodes
# Fingers merge when they have the same model, l, width per finger, other
# parameters and nodes, with drain and source in either order. The merged
# instance takes the name and orientation of the finger whose name sorts first,
# one finger's width, the mean of ad, as, pd and ps over the fingers, and
# m=N mult=N for its N fingers. A device of other than four pins, such as a
# MIM capacitor, is left as it is.
proc arrtune::rc::merge {devices} {
    set summed {w nf ad as pd ps}
    set opposite {ad as as ad pd ps ps pd}
    set order {}
    array set members {}
    foreach device $devices {
        lassign $device name pins rest
        if {[llength $pins] != 4} {
            lappend order [list single $device]
            continue
        }

        # Read the parameters
        set model [lindex $rest 0]
        set values [dict create]
        set others {}
        foreach word [lrange $rest 1 end] {
            if {![regexp {^([^=]+)=(.*)$} $word -> key text]} {
                error "arrtune: device $name has a garbled parameter '$word'"
            }
            set key [string tolower $key]
            if {$key in {m mult}} {
                error "arrtune: device $name has $key=, which the finger merge cannot sum"
            }
            if {$key in $summed || $key eq "l"} {
                if {[catch {number $text} value] || $value < 0} {
                    error "arrtune: device $name has a garbled $key: '$text'"
                }
                dict set values $key $value
            } else {
                lappend others $key=$text
            }
        }
        foreach key {w l} {
            if {![dict exists $values $key] || [dict get $values $key] == 0} {
                error "arrtune: device $name has no $key"
            }
        }
        if {![dict exists $values nf]} {
            dict set values nf 1
        }

        # Group by model, l, width per finger, other parameters and nodes
        lassign $pins drain gate source bulk
        set key [list $model [format %.6g [dict get $values l]] \
            [format %.6g [expr {[dict get $values w] / [dict get $values nf]}]] \
            [lsort $others] [lsort [list $drain $source]] $gate $bulk \
            [lsort [dict keys $values]]]
        if {![info exists members($key)]} {
            lappend order [list group $key]
        }
        lappend members($key) [list $name $pins $rest $values]
    }

    set merged {}
    foreach entry $order {
        lassign $entry kind item
        if {$kind eq "single"} {
            lappend merged $item
            continue
        }
        set fingers [lsort -dictionary -index 0 $members($item)]
        if {[llength $fingers] == 1} {
            lappend merged [lrange [lindex $fingers 0] 0 2]
            continue
        }

        # Sum the fingers onto the orientation of the first
        # A finger with drain and source swapped brings its ad to as and its
        # pd to ps.
        lassign [lindex $fingers 0] name pins rest
        set drain [lindex $pins 0]
        set total [dict create]
        foreach finger $fingers {
            lassign $finger - own - values
            set swapped [expr {[lindex $own 0] ne $drain}]
            foreach key $summed {
                if {![dict exists $values $key]} {
                    continue
                }
                set value [dict get $values $key]
                if {$swapped && [dict exists $opposite $key]} {
                    set key [dict get $opposite $key]
                }
                if {[dict exists $total $key]} {
                    set value [expr {[dict get $total $key] + $value}]
                }
                dict set total $key $value
            }
        }

        # Write one finger's width and areas, with m and mult of the count
        # m multiplies the device and mult divides its mismatch, so the
        # instance keeps the corner shift and the mismatch of its fingers.
        set count [dict get $total nf]
        set width [expr {[dict get [lindex $fingers 0 3] w] / [dict get [lindex $fingers 0 3] nf]}]
        set words [list [lindex $rest 0]]
        foreach word [lrange $rest 1 end] {
            regexp {^([^=]+)=} $word -> key
            set key [string tolower $key]
            switch -- $key {
                nf { continue }
                w { set word w=[format %.6g $width] }
                ad - as - pd - ps { set word $key=[format %.6g [expr {[dict get $total $key] / $count}]] }
            }
            lappend words $word
        }
        lappend words m=[format %.6g $count] mult=[format %.6g $count]
        lappend merged [list $name $pins $words]
    }
    return $merged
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

    # Note the nets that carry a label, whose names Magic did not make up
    set labels [dict create]
    set names [dict get $wiring ports]
    foreach device [dict get $wiring devices] {
        lappend names {*}[lindex $device 1]
    }
    foreach capacitor [dict get $wiring capacitors] {
        lappend names {*}[lrange $capacitor 0 1]
    }
    foreach name $names {
        if {[string index $name end] ne "#"} {
            dict set labels $name 1
        }
    }
    dict set netlist labels [lsort [dict keys $labels]]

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

# Give every node of a netlist its written name
# The node of each labelled net that holds the most capacitance is written
# with the net's plain name, so that a testbench can reach it as xdut.NET.
# Returns a dict of node to name; two nodes of one name fail.
proc arrtune::rc::names {netlist} {
    set ports [dict get $netlist ports]

    # Add up the capacitance on each node
    set farad [dict create]
    foreach port $ports {
        dict set farad $port 0.0
    }
    foreach device [dict get $netlist devices] {
        foreach node [lindex $device 1] {
            dict set farad $node 0.0
        }
    }
    foreach resistor [dict get $netlist resistors] {
        foreach node [lrange $resistor 0 1] {
            dict set farad $node 0.0
        }
    }
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b value
        foreach node [list $a $b] {
            set sum $value
            if {[dict exists $farad $node]} {
                set sum [expr {[dict get $farad $node] + $value}]
            }
            dict set farad $node $sum
        }
    }

    # Name every node, then the most loaded node of each labelled net
    set names [dict create]
    array set members {}
    foreach node [lsort [dict keys $farad]] {
        dict set names $node [node_name $node]
        lappend members([lindex [split $node .] 0]) [list $node [dict get $farad $node]]
    }
    if {[dict exists $netlist labels]} {
        foreach net [dict get $netlist labels] {
            if {$net in $ports || ![info exists members($net)]} {
                continue
            }
            set heaviest [lindex [lsort -real -decreasing -index 1 $members($net)] 0 0]
            dict set names $heaviest $net
        }
    }

    # Refuse two nodes of one name
    set owner [dict create]
    dict for {node name} $names {
        if {[dict exists $owner $name]} {
            error "arrtune: nodes [dict get $owner $name] and $node would both be written as $name"
        }
        dict set owner $name $node
    }
    return $names
}

# Write a reduced netlist under the cell's name with the schematic's ports
proc arrtune::rc::write {netlist path cell ports source} {
    set have [dict get $netlist ports]
    foreach port $ports {
        if {$port ni $have} {
            error "arrtune: port $port of $cell is not in the extracted netlist"
        }
    }
    # A label inside the cell is a port of Magic's flat netlist, since the
    # extraction makes every label a port; it stays an inner node of its name.
    set inner {}
    foreach port $have {
        if {$port ni $ports} {
            lappend inner $port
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
    if {[llength $inner] > 0} {
        lappend lines "* labelled inner nets: [join $inner]"
    }
    set names [names $netlist]
    lappend lines ".subckt $cell [join $ports]"
    foreach device [dict get $netlist devices] {
        lassign $device name pins rest
        set mapped {}
        foreach pin $pins {
            lappend mapped [dict get $names $pin]
        }
        lappend lines "$name [join $mapped] [join $rest]"
    }
    set index 0
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b ohm
        lappend lines [format "R%d %s %s %.6g" $index [dict get $names $a] [dict get $names $b] $ohm]
        incr index
    }
    set index 0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farad
        lappend lines [format "C%d %s %s %.6g" $index [dict get $names $a] [dict get $names $b] $farad]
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

# Give the reduction settings of a cell: its own over the defaults
proc arrtune::rc::cell_settings {cell} {
    variable cells
    if {[dict exists $cells $cell]} {
        return [dict get $cells $cell]
    }
    return {}
}

# Reduce the extracted netlists of the cells given
proc arrtune::rc::run {names} {
    if {[llength $names] == 0} {
        error "usage: arrtune rc CELL ..."
    }
    foreach cell $names {
        set source [file join build rc $cell full.spice]
        set wiring [file join build rc $cell cap.spice]
        set target [file join build rc $cell.spice]
        set started [clock milliseconds]
        arrtune::say "reducing $source"
        set ports [schematic_ports [file join build netlist $cell.spice] $cell]
        set placed [place [read $source] [read $wiring]]
        write $placed [file join build rc $cell unreduced.spice] $cell $ports "$source and $wiring"
        set netlist [reduce $placed {*}[cell_settings $cell]]
        write $netlist $target $cell $ports "$source and $wiring"
        set stats [dict get $netlist stats]
        arrtune::say [format "%s: %d resistors on %d nodes to %d on %d, %d devices to %d;\
            %.1f of %.1f fF of wiring capacitance placed; %.1f s" \
            $cell [dict get $stats resistors_in] [dict get $stats nodes_in] \
            [dict get $stats resistors_out] [dict get $stats nodes_out] \
            [dict get $stats devices_in] [dict get $stats devices_out] \
            [expr {[dict get $stats farad_out] * 1e15}] [expr {[dict get $stats farad_in] * 1e15}] \
            [expr {([clock milliseconds] - $started) / 1000.0}]]
        arrtune::say "wrote $target"
    }
}
