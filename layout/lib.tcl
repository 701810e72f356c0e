# Analog row placement and routing

# Lengths are in Magic internal units of 5 nm unless a name ends in _um.
namespace eval arr {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build layout]
    variable per_um 200
    variable strip_gap 84
    variable ring_side 114
    variable ring_gate 102
    variable ring_far 96
    variable track_pitch 140
    variable track_width 66
    variable track_space 150
    variable segment_min 76
    variable trunk_pitch 140
    variable trunk_width 60
    variable vertical_width 52
    variable row_gap_same 120
    variable row_gap_mixed 240
    variable row_gap_well 380
    variable well_margin 54
    variable cells {}
}

proc arr::to_um {value} {
    variable per_um
    return [format %.3f [expr {double($value) / $per_um}]]
}

proc arr::even {value} {
    return [expr {$value - ($value % 2)}]
}

proc arr::say {text} {
    puts stdout "arrtune: $text"
    flush stdout
}

# Netlist

# Read a cell's netlist from the build and keep its devices
proc arr::read_cell {cell} {
    variable root
    variable devices
    set devices [arr::read_netlist [file join $root build netlist $cell.spice]]
    arr::say "read [dict size $devices] devices"
    return $devices
}

proc arr::device {name} {
    variable devices
    return [dict get $devices $name]
}

proc arr::devices {args} {
    return [lmap name $args {arr::device $name}]
}

# Read the X lines of a SPICE subcircuit as name -> {d g s b model w l nf}.
proc arr::read_netlist {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text

    set devices [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![string match -nocase {x*} $line]} { continue }
        set device [arr::parse_device [regexp -all -inline {\S+} $line]]
        dict set devices [dict get $device name] $device
    }
    return $devices
}

# Turn the words of a transistor line into {name d g s b model w l nf}.
proc arr::parse_device {words} {
    set name [lindex $words 0]
    set device [dict create name $name \
        d [lindex $words 1] g [lindex $words 2] \
        s [lindex $words 3] b [lindex $words 4] \
        model [lindex $words 5] nf 1]
    foreach word [lrange $words 6 end] {
        if {[regexp {^([A-Za-z]+)=(.+)$} $word -> key value]} {
            dict set device [string tolower $key] [arr::spice_value $value]
        }
    }
    foreach key {w l} {
        if {![dict exists $device $key]} {
            error "arrtune: $name has no $key"
        }
    }

    # Draw m fingers of one finger's width
    # The netlist writes a device of N fingers as w of one finger with
    # m=N mult=N; the layout works on the total width and nf.
    if {[dict exists $device m] || [dict exists $device mult]} {
        set count [expr {[dict exists $device m] ? [dict get $device m] : 1}]
        if {![dict exists $device mult] || [dict get $device mult] != $count || [dict get $device nf] != 1} {
            error "arrtune: $name needs m and mult equal and no nf"
        }
        dict set device w [expr {[dict get $device w] * $count}]
        dict set device nf $count
        dict unset device m
        dict unset device mult
    }
    dict set device nf [expr {int(round([dict get $device nf]))}]
    return $device
}

# Read one subcircuit of a netlist that also holds the cells it calls.
# Returns {ports transistors capacitors instances}: transistors as
# read_netlist gives them, capacitors as name -> {top bottom model w l}, and
# instances of other subcircuits as name -> {cell nets}.
proc arr::read_subckt {path cell} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text

    set transistors [dict create]
    set capacitors [dict create]
    set instances [dict create]
    set inside 0
    set found 0
    set ports {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string trim $line]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                set ports [lrange $words 2 end]
                incr found
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match {x*} $first]} { continue }

        # Sort the line by the model or cell it calls
        set name [lindex $words 0]
        set fields [lsearch -all -inline -regexp [lrange $words 1 end] {^[^=]+$}]
        set model [lindex $fields end]
        if {[string match *fet* $model]} {
            dict set transistors $name [arr::parse_device $words]
        } elseif {[string match *cap_mim* $model]} {
            set capacitor [dict create top [lindex $words 1] bottom [lindex $words 2] model $model]
            foreach word [lrange $words 4 end] {
                if {[regexp {^([A-Za-z]+)=(.+)$} $word -> key value]} {
                    dict set capacitor [string tolower $key] [arr::spice_value $value]
                }
            }
            dict set capacitors $name $capacitor
        } else {
            dict set instances $name [dict create cell $model nets [lrange $fields 0 end-1]]
        }
    }
    if {$found != 1} {
        error "arrtune: $path holds $found subcircuits named $cell"
    }
    return [list $ports $transistors $capacitors $instances]
}

proc arr::spice_value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?} $text -> number suffix]} {
        if {$suffix eq ""} { return [expr {double($number)}] }
        return [expr {$number * [dict get $scale [string tolower $suffix]]}]
    }
    error "arrtune: bad value $text"
}

# Device cells

proc arr::finger_width {device} {
    set width [expr {[dict get $device w] / [dict get $device nf]}]
    return [expr {round($width * 100.0) / 100.0}]
}

proc arr::cell_name {model width length fingers} {
    set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
    regsub {^sky130_fd_pr__[np]fet_01v8_?} $model "" flavour
    if {$flavour eq ""} { set flavour "svt" }
    set width [string map {. p} [format %.2f $width]]
    set length [string map {. p} [format %.2f $length]]
    return "arr_${kind}${flavour}_w${width}_l${length}_nf${fingers}"
}

# Draw one multi-finger device with the kit generator, gates contacted on top.
proc arr::device_cell {model width length fingers folder} {
    variable cells
    set name [arr::cell_name $model $width $length $fingers]
    if {[dict exists $cells $name]} { return $name }

    # The generator always draws at the origin, so each device gets a cell of its own.
    load $name
    cellname filepath $name [file normalize $folder]
    box values 0 0 0 0
    set params [dict merge [sky130::${model}_defaults] [dict create \
        w $width l $length nf $fingers m 1 guard 0 topc 1 botc 0 \
        diffcov 100 polycov 100 viasrc 100 viadrn 100 viagate 100 \
        full_metal 1]]
    sky130::${model}_draw $params
    save

    dict set cells $name [arr::measure_cell [file join $folder $name.mag] $fingers]
    return $name
}

# Read the strips and gate contacts back from the saved cell.
proc arr::measure_cell {path fingers} {
    set handle [open $path r]
    set layer ""
    set strips {}
    set gate_lo {}
    set gate_hi {}
    set diff_lo {}
    set diff_hi {}
    set poly_y {}
    # Magic writes lambda units unless the header scales them down.
    set scale 2
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            continue
        }
        foreach name {x1 y1 x2 y2} {
            set $name [expr {[set $name] * $scale}]
        }
        switch -- $layer {
            ndiffc - pdiffc {
                lappend strips [expr {($x1 + $x2) / 2}]
                lappend diff_lo $y1
                lappend diff_hi $y2
            }
            polycont {
                lappend gate_lo $x1
                lappend gate_hi $x2
                lappend poly_y [expr {($y1 + $y2) / 2}]
            }
        }
    }
    close $handle

    set strips [lsort -integer -unique $strips]
    if {[llength $strips] != $fingers + 1} {
        error "arrtune: $path has [llength $strips] strips for $fingers fingers"
    }
    # Contacts sit 0.06 um inside the diffusion and the strip metal.
    return [dict create strips $strips \
        diff_lo [expr {[tcl::mathfunc::min {*}$diff_lo] - 12}] \
        diff_hi [expr {[tcl::mathfunc::max {*}$diff_hi] + 12}] \
        gate_y [lindex $poly_y 0] \
        gate_left [expr {[tcl::mathfunc::min {*}$gate_lo] - 12}] \
        gate_right [expr {[tcl::mathfunc::max {*}$gate_hi] + 12}]]
}

# Units and groups

# A unit is one generator cell: some or all fingers of a device.
proc arr::unit {device fingers {nets {}} {flip 0}} {
    if {$nets eq ""} {
        set nets [dict create d [dict get $device d] g [dict get $device g] \
            s [dict get $device s]]
    }
    return [dict create name [dict get $device name] model [dict get $device model] \
        w [arr::finger_width $device] l [dict get $device l] nf $fingers nets $nets \
        flip $flip]
}

# Tie gate, source and drain to the rail so that LVS drops the dummy.
proc arr::dummy {device rail {flip 0}} {
    set unit [arr::unit $device 1 [dict create d $rail g $rail s $rail] $flip]
    dict set unit name "[dict get $device name]_dummy"
    return $unit
}

proc arr::whole {device {flip 0}} {
    return [list [arr::unit $device [dict get $device nf] {} $flip]]
}

# Place devices left to right, then their partners mirrored, as A B | B' A'.
proc arr::mirror {lefts rights} {
    set units {}
    foreach device $lefts {
        lappend units {*}[arr::whole $device]
    }
    foreach device [lreverse $rights] {
        lappend units {*}[arr::whole $device 1]
    }
    return $units
}

# Split a pair as A B B A in halves, with a dummy at each end; the right
# half is flipped so that both halves are wired as mirror images.
proc arr::interdigitate {first second rail {fingers ""}} {
    if {$fingers eq ""} {
        set fingers [dict get $first nf]
        if {$fingers != [dict get $second nf]} {
            error "arrtune: [dict get $first name] and [dict get $second name] differ in nf"
        }
    }
    set outer [expr {($fingers + 1) / 2}]
    set inner [expr {$fingers / 2}]
    set units [list [arr::dummy $first $rail] \
        [arr::unit $first $outer] [arr::unit $second $outer]]
    if {$inner > 0} {
        lappend units [arr::unit $second $inner {} 1] [arr::unit $first $inner {} 1]
    }
    lappend units [arr::dummy $first $rail 1]
    return $units
}

# Folding over rows

# Split a finger count into parts, keeping parts even where the count allows.
proc arr::divide {count parts} {
    set step [expr {$count % 2 == 0 && $count >= 2 * $parts ? 2 : 1}]
    set chunks [expr {$count / $step}]
    set result {}
    for {set index 0} {$index < $parts} {incr index} {
        set share [expr {$chunks / $parts + ($index < $chunks % $parts ? 1 : 0)}]
        lappend result [expr {$share * $step}]
    }
    return $result
}

proc arr::max_parts {devices} {
    return [tcl::mathfunc::min {*}[lmap device $devices {dict get $device nf}]]
}

# Estimate a row's width in internal units before drawing it.
proc arr::estimate_width {units} {
    variable per_um
    variable strip_gap
    variable ring_side
    set width [expr {2 * $ring_side}]
    foreach unit $units {
        set pitch [expr {[dict get $unit l] + 0.29}]
        set width [expr {$width + round([dict get $unit nf] * $pitch * $per_um) + 2 * $strip_gap}]
    }
    return $width
}

proc arr::fold_whole {device parts} {
    set parts [expr {min($parts, [dict get $device nf])}]
    return [lmap fingers [arr::divide [dict get $device nf] $parts] {
        list [arr::unit $device $fingers]
    }]
}

# Fold mirrored devices so that every row holds A B | B' A'.
proc arr::fold_mirror {lefts rights parts} {
    set parts [expr {min($parts, [arr::max_parts [concat $lefts $rights]])}]
    set rows [lrepeat $parts {}]
    foreach side {left right} devices [list $lefts [lreverse $rights]] {
        foreach device $devices {
            set index 0
            foreach fingers [arr::divide [dict get $device nf] $parts] {
                set row [lindex $rows $index]
                lappend row [arr::unit $device $fingers {} [expr {$side eq "right"}]]
                lset rows $index $row
                incr index
            }
        }
    }
    return $rows
}

proc arr::fold_pair {first second rail parts} {
    set parts [expr {min($parts, [arr::max_parts [list $first $second]])}]
    return [lmap fingers [arr::divide [dict get $first nf] $parts] {
        arr::interdigitate $first $second $rail $fingers
    }]
}

# Deal whole units to rows, widest first, each to the narrowest row.
proc arr::fold_list {units parts} {
    set parts [expr {max(1, min($parts, [llength $units]))}]
    set rows [lrepeat $parts {}]
    set widths [lrepeat $parts 0]
    set order [lsort -integer -decreasing -index 1 \
        [lmap unit $units {list $unit [arr::estimate_width [list $unit]]}]]
    foreach item $order {
        lassign $item unit width
        set index [lsearch -exact $widths [tcl::mathfunc::min {*}$widths]]
        lset rows $index [concat [lindex $rows $index] [list $unit]]
        lset widths $index [expr {[lindex $widths $index] + $width}]
    }
    return $rows
}

# Turn groups {name kind rail fold} into rows, where fold is a command prefix
# that takes a number of rows and returns unit lists; counts gives each group's rows.
proc arr::floorplan {groups counts} {
    set rows {}
    foreach group $groups count $counts {
        lassign $group name kind rail fold
        set index 0
        foreach units [{*}$fold $count] {
            if {[llength $units] == 0} { continue }
            lappend rows [list $name$index $kind $rail $units]
            incr index
        }
    }
    set widest [tcl::mathfunc::max {*}[lmap row $rows {arr::estimate_width [lindex $row 3]}]]

    # Merge neighbours of one kind that fit within the widest row
    set merged {}
    foreach row $rows {
        lassign $row name kind rail units
        if {[llength $merged] > 0} {
            lassign [lindex $merged end] last_name last_kind last_rail last_units
            set width [arr::estimate_width [concat $last_units $units]]
            if {$last_kind eq $kind && $last_rail eq $rail && $width <= $widest} {
                lset merged end [list $last_name $kind $rail [concat $last_units $units]]
                continue
            }
        }
        lappend merged $row
    }
    return $merged
}

# Count the rows each group needs to stay within a target width.
proc arr::counts_for {groups target} {
    return [lmap group $groups {
        set whole [lindex [{*}[lindex $group 3] 1] 0]
        expr {max(1, int(ceil(double([arr::estimate_width $whole]) / $target)))}
    }]
}

# Row geometry

# Lay out one row in its own frame: diffusion tops at y 0, ring left side at x 0.
proc arr::plan_row {name kind rail units folder} {
    variable cells
    variable strip_gap
    variable ring_side
    variable ring_gate
    variable ring_far

    set cursor $ring_side
    set previous ""
    set places {}
    set bars {}
    set terminals {}
    set diff_bottom 0
    set gate_y 0
    foreach unit $units {
        # Draw or reuse the device cell
        set cell [arr::device_cell [dict get $unit model] [dict get $unit w] \
            [dict get $unit l] [dict get $unit nf] $folder]
        set geometry [dict get $cells $cell]
        set strips [dict get $geometry strips]
        set gate_left [dict get $geometry gate_left]
        set gate_right [dict get $geometry gate_right]
        set flip [dict get $unit flip]
        if {$flip} {
            set strips [lreverse [lmap strip $strips {expr {-$strip}}]]
            set gate_left [expr {-[dict get $geometry gate_right]}]
            set gate_right [expr {-[dict get $geometry gate_left]}]
        }

        # A flipped unit taps its gate on the left, so that mirrored halves
        # mirror their gate wiring too. Two taps or two strips side by side
        # get one more gap.
        if {$previous ne "" && $previous != $flip} {
            incr cursor $strip_gap
        }
        set first $cursor
        if {$flip} {
            set first [expr {$cursor + $strip_gap}]
        }

        # Put the first strip at the cursor and the diffusion top at 0
        set x [expr {$first - [lindex $strips 0]}]
        set y [expr {-[dict get $geometry diff_hi]}]
        lappend places [list $cell $x $y $flip]

        set low [expr {[dict get $geometry diff_lo] + $y}]
        set diff_bottom [expr {min($diff_bottom, $low)}]
        set gate_y [expr {[dict get $geometry gate_y] + $y}]

        # Drains sit on the even strips as the generator draws them.
        set nets [dict get $unit nets]
        set index [expr {$flip ? [dict get $unit nf] : 0}]
        foreach strip $strips {
            set net [dict get $nets [expr {$index % 2 == 0 ? "d" : "s"}]]
            lappend terminals [list $net [expr {$strip + $x}] \
                [expr {$low + 26}] [expr {-26}]]
            incr index [expr {$flip ? -1 : 1}]
        }
        # Tap the gate bar past the end strip, where no strip metal2 runs.
        if {$flip} {
            set gate_x $cursor
            lappend bars [list $gate_x [expr {$gate_right + $x}] $gate_y]
            set cursor [expr {[lindex $strips end] + $x + $strip_gap}]
        } else {
            set gate_x [expr {[lindex $strips end] + $x + $strip_gap}]
            lappend bars [list [expr {$gate_left + $x}] $gate_x $gate_y]
            set cursor [expr {$gate_x + $strip_gap}]
        }
        lappend terminals [list [dict get $nets g] $gate_x $gate_y $gate_y]
        set previous $flip
    }

    # Close the ring on even coordinates, as the kit draws it from its centre
    set right [arr::even [expr {$cursor - $strip_gap + $ring_side + 1}]]
    set top [arr::even [expr {$gate_y + $ring_gate + 1}]]
    set bottom [arr::even [expr {$diff_bottom - $ring_far}]]
    # Tie the rail at both sides, so that its track spans the row evenly.
    # A via near the top stays 0.14 um below the ring's first metal there.
    lappend terminals [list $rail 0 [expr {$bottom + 40}] [expr {$top - 78}]]
    lappend terminals [list $rail $right [expr {$bottom + 40}] [expr {$top - 78}]]

    return [dict create name $name kind $kind rail $rail places $places bars $bars \
        terminals $terminals ring [list 0 $bottom $right $top]]
}

proc arr::shift_row {row dx dy} {
    set places {}
    foreach place [dict get $row places] {
        lassign $place cell x y flip
        lappend places [list $cell [expr {$x + $dx}] [expr {$y + $dy}] $flip]
    }
    set bars {}
    foreach bar [dict get $row bars] {
        lassign $bar left right y
        lappend bars [list [expr {$left + $dx}] [expr {$right + $dx}] [expr {$y + $dy}]]
    }
    set terminals {}
    foreach terminal [dict get $row terminals] {
        lassign $terminal net x low high
        lappend terminals [list $net [expr {$x + $dx}] [expr {$low + $dy}] [expr {$high + $dy}]]
    }
    lassign [dict get $row ring] x1 y1 x2 y2
    dict set row places $places
    dict set row bars $bars
    dict set row terminals $terminals
    dict set row ring [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
        [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    return $row
}

# Nets of a row, each with the x of its terminals.
proc arr::row_nets {row} {
    set nets [dict create]
    foreach terminal [dict get $row terminals] {
        dict lappend nets [lindex $terminal 0] [lindex $terminal 1]
    }
    return $nets
}

# Pack net spans onto tracks from the left edge; returns net -> track index.
# Each pair of mirrored nets shares a track where the two do not meet, and
# takes two neighbouring tracks where they do. Given tiers (net -> number,
# 0 by default), each tier's tracks lie above those of the tiers below it.
proc arr::pack_tracks {spans {pairs {}} {tiers {}}} {
    if {[dict size $tiers] > 0} {
        set groups [dict create]
        dict for {net span} $spans {
            set tier [expr {[dict exists $tiers $net] ? [dict get $tiers $net] : 0}]
            dict set groups $tier $net $span
        }
        set tracks [dict create]
        set base 0
        foreach tier [lsort -integer [dict keys $groups]] {
            lassign [arr::pack_tracks [dict get $groups $tier] $pairs] placed count
            dict for {net index} $placed {
                dict set tracks $net [expr {$base + $index}]
            }
            incr base $count
        }
        return [list $tracks $base]
    }
    variable track_space

    # Gather items as {low {{offset net low high} ...}}, a pair as one item
    set items {}
    set paired {}
    foreach pair $pairs {
        lassign $pair first second
        if {![dict exists $spans $first] || ![dict exists $spans $second]} { continue }
        if {[lindex [dict get $spans $second] 0] < [lindex [dict get $spans $first] 0]} {
            lassign [list $second $first] first second
        }
        lassign [dict get $spans $first] first_low first_high
        lassign [dict get $spans $second] second_low second_high
        set offset [expr {$first_high + $track_space <= $second_low ? 0 : 1}]
        lappend items [list $first_low [list [list 0 $first $first_low $first_high] \
            [list $offset $second $second_low $second_high]]]
        lappend paired $first $second
    }
    dict for {net span} $spans {
        if {$net in $paired} { continue }
        lassign $span low high
        lappend items [list $low [list [list 0 $net $low $high]]]
    }
    set items [lsort -integer -index 0 $items]

    # Put each item on the lowest tracks free over its spans
    set used {}
    set tracks [dict create]
    foreach item $items {
        set parts [lindex $item 1]
        for {set base 0} {1} {incr base} {
            set fits 1
            foreach part $parts {
                lassign $part offset net low high
                foreach interval [lindex $used [expr {$base + $offset}]] {
                    lassign $interval other_low other_high
                    if {$low < $other_high + $track_space && $other_low < $high + $track_space} {
                        set fits 0
                    }
                }
            }
            if {$fits} { break }
        }
        foreach part $parts {
            lassign $part offset net low high
            set index [expr {$base + $offset}]
            while {[llength $used] <= $index} {
                lappend used {}
            }
            lset used $index [concat [lindex $used $index] [list [list $low $high]]]
            dict set tracks $net $index
        }
    }
    return [list $tracks [llength $used]]
}

# Spread trunk positions of nets found in more than one row, and of the nets
# listed in exits. Given pairs of mirrored nets, place each pair symmetrically
# about x 0, a net listed alone on the axis, and the other nets outside the
# pairs, alternately left and right, since no more than one net can sit on the
# axis. With unpaired set to nearest, the other nets take instead the free
# places nearest their terminals once the pairs are placed.
proc arr::place_trunks {rows {pairs {}} {exits {}} {unpaired outside}} {
    variable trunk_pitch
    set seen [dict create]
    set sums [dict create]
    foreach row $rows {
        dict for {net xs} [arr::row_nets $row] {
            dict incr seen $net
            foreach x $xs {
                dict lappend sums $net $x
            }
        }
    }
    set means [dict create]
    dict for {net count} $seen {
        if {$count < 2 && $net ni $exits} { continue }
        set xs [dict get $sums $net]
        set mean [expr {double([tcl::mathop::+ {*}$xs]) / [llength $xs]}]
        dict set means $net $mean
    }
    set partners [dict create]
    set axis {}
    foreach pair $pairs {
        if {[llength $pair] == 1} {
            lappend axis [lindex $pair 0]
            continue
        }
        lassign $pair first second
        dict set partners $first $second
        dict set partners $second $first
    }

    # Round half away from zero, so that mirrored nets want mirrored places.
    set wanted {}
    set outside {}
    set reach 0
    dict for {net mean} $means {
        if {[dict exists $partners $net] && [dict exists $means [dict get $partners $net]]} {
            set other [dict get $means [dict get $partners $net]]
            set sign [expr {$mean < $other ? -1 : 1}]
            set mean [expr {$sign * abs($mean - $other) / 2}]
            set reach [expr {max($reach, abs($mean))}]
        } elseif {$net in $axis} {
            set mean 0
        } elseif {[llength $pairs] > 0} {
            lappend outside $net
            continue
        }
        lappend wanted [list $net [expr {2 * round($mean / 2)}]]
    }
    if {$unpaired eq "nearest"} {
        set loose $outside
        set outside {}
    }
    set index 0
    foreach net [lsort $outside] {
        set step [expr {($index / 2 + 1) * $trunk_pitch}]
        set side [expr {$index % 2 == 0 ? -1 : 1}]
        lappend wanted [list $net [expr {$side * (2 * round($reach / 2) + 2 * $step)}]]
        incr index
    }
    set wanted [lsort -integer -index 1 $wanted]

    # Pool neighbours that crowd each other into evenly spaced clusters, each
    # centred on what its nets want; a mirrored set comes out mirrored.
    set clusters {}
    set wanted_at [dict create]
    foreach item $wanted {
        lassign $item net x
        dict set wanted_at $net $x
        lappend clusters [list [list $net] $x]
        while {[llength $clusters] > 1} {
            lassign [lindex $clusters end-1] left_nets left_start
            lassign [lindex $clusters end] right_nets right_start
            set left_end [expr {$left_start + ([llength $left_nets] - 1) * $trunk_pitch}]
            if {$right_start >= $left_end + $trunk_pitch} { break }
            set nets [concat $left_nets $right_nets]
            set sum 0
            set index 0
            foreach name $nets {
                set sum [expr {$sum + [dict get $wanted_at $name] - $index * $trunk_pitch}]
                incr index
            }
            set start [expr {2 * round(double($sum) / [llength $nets] / 2)}]
            set clusters [lreplace $clusters end-1 end [list $nets $start]]
        }
    }
    set trunks [dict create]
    foreach cluster $clusters {
        lassign $cluster nets start
        foreach net $nets {
            dict set trunks $net $start
            incr start $trunk_pitch
        }
    }
    if {$unpaired eq "nearest"} {
        arr::place_loose trunks [lmap net $loose {
            list $net [dict get $means $net] [llength [dict get $sums $net]]
        }]
    }
    return $trunks
}

# Put each loose net's trunk at the free place nearest its mean, nets with
# the most terminals first. Each item of nets is {net mean terminals}.
proc arr::place_loose {trunks_name nets} {
    upvar 1 $trunks_name trunks
    variable trunk_pitch
    set order [lsort -command {apply {{a b} {
        expr {[lindex $a 2] != [lindex $b 2] ? [lindex $b 2] - [lindex $a 2] :
            [string compare [lindex $a 0] [lindex $b 0]]}
    }}} $nets]
    foreach item $order {
        lassign $item net mean
        set centre [expr {2 * round($mean / 2)}]
        for {set step 0} {1} {incr step 2} {
            set found ""
            foreach x [list [expr {$centre - $step}] [expr {$centre + $step}]] {
                set free 1
                foreach taken [dict values $trunks] {
                    if {abs($x - $taken) < $trunk_pitch} { set free 0; break }
                }
                if {$free} { set found $x; break }
            }
            if {$found ne ""} { break }
        }
        dict set trunks $net $found
    }
}

# Stack rows bottom to top, centred on x 0, and give each its tracks.
# Options: exits, nets that get a trunk even in one row, tiers, the track
# tier of each net (see pack_tracks), row_tiers, tiers that replace those in
# the rows named, and unpaired, where the trunks of nets outside the pairs go
# (see place_trunks).
proc arr::stack_rows {rows {pairs {}} {options {}}} {
    variable segment_min
    variable track_pitch
    variable row_gap_same
    variable row_gap_mixed
    variable row_gap_well
    set options [dict merge {exits {} tiers {} row_tiers {} unpaired outside} $options]

    # Centre each row
    set centred {}
    foreach row $rows {
        lassign [dict get $row ring] x1 y1 x2 y2
        lappend centred [arr::shift_row $row [arr::even [expr {-($x1 + $x2) / 2}]] 0]
    }
    set trunks [arr::place_trunks $centred $pairs [dict get $options exits] \
        [dict get $options unpaired]]

    set placed {}
    set previous ""
    foreach row $centred {
        # Span each net over its terminals and its trunk
        set spans [dict create]
        dict for {net xs} [arr::row_nets $row] {
            if {[dict exists $trunks $net]} {
                lappend xs [dict get $trunks $net]
            }
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            # Stretch a lone via to a segment that meets the metal3 minimum area.
            if {$high - $low < $segment_min} {
                set middle [arr::even [expr {($low + $high) / 2}]]
                set low [expr {$middle - $segment_min / 2}]
                set high [expr {$middle + $segment_min / 2}]
            }
            dict set spans $net [list $low $high]
        }

        # Give mirrored nets mirrored spans, lengthening the shorter track
        foreach pair $pairs {
            lassign $pair first second
            if {![dict exists $spans $first] || ![dict exists $spans $second]} { continue }
            lassign [dict get $spans $first] first_low first_high
            lassign [dict get $spans $second] second_low second_high
            set low [expr {min($first_low, -$second_high)}]
            set high [expr {max($first_high, -$second_low)}]
            dict set spans $first [list $low $high]
            dict set spans $second [list [expr {-$high}] [expr {-$low}]]
        }
        set tiers [dict get $options tiers]
        if {[dict exists $options row_tiers [dict get $row name]]} {
            set tiers [dict get $options row_tiers [dict get $row name]]
        }
        lassign [arr::pack_tracks $spans $pairs $tiers] tracks count

        # Clear the row below and its tracks
        lassign [dict get $row ring] x1 y1 x2 y2
        set bottom 0
        if {$previous ne ""} {
            lassign [dict get $previous ring] px1 py1 px2 py2
            set gap [expr {[dict get $previous kind] eq [dict get $row kind] ? $row_gap_same : $row_gap_mixed}]
            # PMOS rows on different wells keep their n-wells apart
            if {[dict get $row kind] eq "p" && [dict get $previous kind] eq "p" &&
                    [dict get $previous rail] ne [dict get $row rail]} {
                set gap $row_gap_well
            }
            set bottom [expr {max($py2 + $gap, [dict get $previous track_top] + $track_pitch - 30)}]
        }
        # Lay the tracks over the row from its ring bottom up
        set row [arr::shift_row $row 0 [expr {$bottom - $y1}]]
        set first [expr {$bottom + 30}]
        set levels [dict create]
        dict for {net index} $tracks {
            dict set levels $net [expr {$first + $index * $track_pitch}]
        }
        dict set row spans $spans
        dict set row levels $levels
        dict set row track_top [expr {$first + ($count - 1) * $track_pitch}]
        lappend placed $row
        set previous $row
    }
    return [list $placed $trunks]
}

# Painting

# Vias are drawn as the kit's helpers draw them, with metal widened on two sides.
proc arr::paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc arr::via1 {x y} {
    arr::paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    arr::paint_box m1 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
    arr::paint_box m2 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
}

proc arr::via2 {x y} {
    arr::paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    arr::paint_box m2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    arr::paint_box m3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
}

proc arr::via3 {x y} {
    arr::paint_box via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    arr::paint_box m3 [expr {$x - 42}] [expr {$y - 32}] [expr {$x + 42}] [expr {$y + 32}]
    arr::paint_box m4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
}

# Draw a closed tap ring with the kit, then a closed first-metal ring over it.
proc arr::draw_ring {row} {
    lassign [dict get $row ring] x1 y1 x2 y2
    if {[dict get $row kind] eq "p"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set params [dict merge $sky130::ruleset $types {full_metal 1}]
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    box values $x $y $x $y
    sky130::guard_ring [arr::to_um [expr {$x2 - $x1}]] [arr::to_um [expr {$y2 - $y1}]] $params

    # Stop the mcon strips short of the corners; the kit's own via option overlaps them there.
    arr::paint_box mcon [expr {$x1 - 17}] [expr {$y1 + 60}] [expr {$x1 + 17}] [expr {$y2 - 60}]
    arr::paint_box mcon [expr {$x2 - 17}] [expr {$y1 + 60}] [expr {$x2 + 17}] [expr {$y2 - 60}]
    arr::paint_box mcon [expr {$x1 + 60}] [expr {$y1 - 17}] [expr {$x2 - 60}] [expr {$y1 + 17}]
    arr::paint_box mcon [expr {$x1 + 60}] [expr {$y2 - 17}] [expr {$x2 - 60}] [expr {$y2 + 17}]
    arr::paint_box m1 [expr {$x1 - 23}] [expr {$y1 - 23}] [expr {$x1 + 23}] [expr {$y2 + 23}]
    arr::paint_box m1 [expr {$x2 - 23}] [expr {$y1 - 23}] [expr {$x2 + 23}] [expr {$y2 + 23}]
    arr::paint_box m1 [expr {$x1 - 23}] [expr {$y1 - 23}] [expr {$x2 + 23}] [expr {$y1 + 23}]
    arr::paint_box m1 [expr {$x1 - 23}] [expr {$y2 - 23}] [expr {$x2 + 23}] [expr {$y2 + 23}]
}

proc arr::draw_row {row} {
    variable vertical_width
    variable track_width
    set half [expr {$vertical_width / 2}]
    set track_half [expr {$track_width / 2}]

    # Place the device cells
    foreach place [dict get $row places] {
        lassign $place cell x y flip
        box values $x $y $x $y
        if {$flip} {
            getcell $cell h child 0 0
        } else {
            getcell $cell child 0 0
        }
    }
    arr::draw_ring $row

    # Join the gate contacts, as tall as the generator's gate metal
    foreach bar [dict get $row bars] {
        lassign $bar left right y
        arr::paint_box m1 $left [expr {$y - 23}] $right [expr {$y + 23}]
    }

    # Bring each terminal to its net's track.
    set levels [dict get $row levels]
    foreach terminal [dict get $row terminals] {
        lassign $terminal net x low high
        set level [dict get $levels $net]
        if {$low > $high} {
            set at [expr {($low + $high) / 2}]
        } else {
            set at [expr {min(max($level, $low), $high)}]
        }
        arr::via1 $x $at
        arr::paint_box m2 [expr {$x - $half}] [expr {min($at, $level)}] \
            [expr {$x + $half}] [expr {max($at, $level)}]
        arr::via2 $x $level
    }

    # Draw the track segments
    dict for {net span} [dict get $row spans] {
        lassign $span low high
        set level [dict get $levels $net]
        arr::paint_box m3 [expr {$low - 42}] [expr {$level - $track_half}] \
            [expr {$high + 42}] [expr {$level + $track_half}]
    }
}

# Cover each run of adjacent PMOS rows on one rail with one n-well.
proc arr::draw_wells {rows} {
    variable well_margin
    set run {}
    set rail ""
    foreach row [concat $rows [list {kind end rail {}}]] {
        if {[dict get $row kind] eq "p" && ([llength $run] == 0 || [dict get $row rail] eq $rail)} {
            lappend run [dict get $row ring]
            set rail [dict get $row rail]
            continue
        }
        if {[llength $run] > 0} {
            set x1 [tcl::mathfunc::min {*}[lmap ring $run {lindex $ring 0}]]
            set y1 [tcl::mathfunc::min {*}[lmap ring $run {lindex $ring 1}]]
            set x2 [tcl::mathfunc::max {*}[lmap ring $run {lindex $ring 2}]]
            set y2 [tcl::mathfunc::max {*}[lmap ring $run {lindex $ring 3}]]
            arr::paint_box nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
                [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
        }
        set run {}
        if {[dict get $row kind] eq "p"} {
            lappend run [dict get $row ring]
            set rail [dict get $row rail]
        }
    }
}

# Join the tracks of a net in several rows with a metal4 trunk.
proc arr::draw_trunks {rows trunks} {
    variable trunk_width
    set half [expr {$trunk_width / 2}]
    dict for {net x} $trunks {
        set levels {}
        foreach row $rows {
            if {[dict exists [dict get $row levels] $net]} {
                set level [dict get [dict get $row levels] $net]
                lappend levels $level
                arr::via3 $x $level
            }
        }
        arr::paint_box m4 [expr {$x - $half}] [tcl::mathfunc::min {*}$levels] \
            [expr {$x + $half}] [tcl::mathfunc::max {*}$levels]
    }
}

# Label each pin on the first track that carries it.
proc arr::draw_pins {rows pins} {
    set uses [dict create]
    foreach row $rows {
        dict set uses [dict get $row rail] [expr {[dict get $row kind] eq "p" ? "power" : "ground"}]
    }
    set index 1
    foreach pin $pins {
        set found 0
        foreach row $rows {
            if {![dict exists [dict get $row levels] $pin]} { continue }
            set level [dict get [dict get $row levels] $pin]
            set low [lindex [dict get [dict get $row spans] $pin] 0]
            box values [expr {$low - 30}] [expr {$level - 24}] [expr {$low + 30}] [expr {$level + 24}]
            label $pin c metal3
            port make $index
            if {[dict exists $uses $pin]} { port use [dict get $uses $pin] }
            set found 1
            break
        }
        if {!$found} {
            error "arrtune: pin $pin has no track"
        }
        incr index
    }
}

# Capacitor arrays

# A unit is a square MIM plate on its own metal3 bottom plate, or on a metal3
# strip shared by its column. Each column reaches at most two top-plate nets,
# on metal4 stripes in the gaps to its left and right. A column whose bottom
# plates differ taps each plate down to a metal2 track of its net under the
# column. Units of different bottom nets stay 1.2 um apart (capm.2b), and a
# tab holding a via stays 1.34 um from the next plate (capm.11), which sets
# the gaps.
#
# The top plate is contacted by a small metal4 pad in its middle. Magic's
# extraction counts metal4 over metal3 as wiring capacitance even where the
# top plate lies between them, which a pad over the whole plate turns into
# 2.2 fF per unit, 4 % of the unit, that is not there.

# Numbers of the arrays in internal units. In an array's own frame the
# bottom exit edge is at y 0 and the axis of the middle column at x 0.
proc arr::cap_numbers {} {
    return {size 1000 pitch_x 1300 pitch_y 1354 margin 300 bottom_rim 28
        contact 240 stripe_gap 50 stripe_width 60 stub_width 60
        tab_depth 85 via_y 52 track_width 56
        exit_via 60}
}

# Find what each column of an array carries.
# grid lists the inner rows top first, each a list of unit keys; kinds maps a
# key to {top bottom}; the key D is a dummy. The ring of dummies is added here.
# Right of the axis, a net listed in pairs faces the axis where its partner
# would on the left, so that a mirrored pair of columns mirrors its stripes.
proc arr::cap_columns {grid kinds dummy_net facing track_order {pairs {}}} {
    set partners [dict create]
    foreach pair $pairs {
        lassign $pair first second
        dict set partners $first $second
        dict set partners $second $first
    }
    set facing_right [lmap net $facing {
        expr {[dict exists $partners $net] ? [dict get $partners $net] : $net}
    }]
    set rows [llength $grid]
    set inner [llength [lindex $grid 0]]
    if {$inner % 2 == 0} {
        error "arrtune: a capacitor array needs an odd number of columns, not $inner"
    }
    set middle [expr {($inner + 1) / 2}]
    set columns {}
    for {set column 0} {$column < $inner + 2} {incr column} {
        # List the units bottom to top, ring rows and ring columns as dummies
        set units {}
        for {set row 0} {$row < $rows + 2} {incr row} {
            if {$column == 0 || $column == $inner + 1 || $row == 0 || $row == $rows + 1} {
                lappend units D
                continue
            }
            set key [lindex $grid [expr {$rows - $row}] [expr {$column - 1}]]
            if {$key ne "D" && ![dict exists $kinds $key]} {
                error "arrtune: unit key $key has no kind"
            }
            lappend units $key
        }

        # Gather the top and bottom nets
        set tops {}
        set bottoms {}
        foreach key $units {
            if {$key eq "D"} { continue }
            lassign [dict get $kinds $key] top bottom
            if {$top ni $tops} { lappend tops $top }
            if {$bottom ni $bottoms} { lappend bottoms $bottom }
        }
        if {[llength $tops] > 2} {
            error "arrtune: column $column reaches [llength $tops] top-plate nets ($tops)"
        }

        # Turn the net that faces the axis towards it
        set side [expr {$column < $middle ? "left" : ($column > $middle ? "right" : "axis")}]
        set order [expr {$side eq "right" ? $facing_right : $facing}]
        set tops [lsort -command [list arr::listed_order $order] $tops]
        if {[llength $tops] == 1} {
            set stripes [expr {$side eq "left" ? [list {} $tops] : [list $tops {}]}]
        } elseif {$side eq "left"} {
            set stripes [lreverse $tops]
        } else {
            set stripes $tops
        }

        # Share one strip where every bottom plate is on one net
        if {[llength $bottoms] <= 1} {
            set strip [expr {[llength $bottoms] == 1 ? [lindex $bottoms 0] : $dummy_net}]
            set tracks {}
        } else {
            set strip ""
            set tracks [lsort -unique -command [list arr::listed_order $track_order] \
                [concat $bottoms [expr {"D" in $units ? [list $dummy_net] : {}}]]]
        }
        lappend columns [dict create units $units stripes $stripes strip $strip tracks $tracks]
    }
    return $columns
}

# Order nets as listed, the others after them by name.
proc arr::listed_order {listed first second} {
    set a [lsearch -exact $listed $first]
    set b [lsearch -exact $listed $second]
    if {$a < 0} { set a [llength $listed] }
    if {$b < 0} { set b [llength $listed] }
    if {$a != $b} { return [expr {$a - $b}] }
    return [string compare $first $second]
}

# Draw an array into its own cell and return its exits and size.
# exits lists {net side which}: side is bottom or top, and which is all,
# nearest, the stripe, strip or track of the net nearest the axis, or left or
# right, the one nearest the axis on that side. pairs lists mirrored
# top-plate nets (see cap_columns).
proc arr::cap_array {cell folder grid kinds dummy_net facing track_order exits {pairs {}}} {
    set columns [arr::cap_columns $grid $kinds $dummy_net $facing $track_order $pairs]
    set numbers [arr::cap_numbers]
    dict with numbers {}
    set count [llength $columns]
    set rows [llength [dict get [lindex $columns 0] units]]
    set top_edge [expr {2 * $margin + ($rows - 1) * $pitch_y + $size}]
    set half [expr {$stripe_width / 2}]
    set stub_low [expr {($size - $stub_width) / 2}]
    set stub_high [expr {($size + $stub_width) / 2}]

    load $cell
    cellname filepath $cell [file normalize $folder]
    snap internal

    # Place the columns about the axis and find their stripes and tracks
    for {set column 0} {$column < $count} {incr column} {
        set info [lindex $columns $column]
        set x0 [expr {($column - ($count - 1) / 2) * $pitch_x - $size / 2}]
        set places [dict create]
        lassign [dict get $info stripes] left right
        if {$left ne ""} {
            dict set places stripe_left [list $left [expr {$x0 - $stripe_gap - $half}]]
        }
        if {$right ne ""} {
            dict set places stripe_right [list $right [expr {$x0 + $size + $stripe_gap + $half}]]
        }
        set tracks [dict get $info tracks]
        set index 0
        foreach net $tracks {
            incr index
            dict set places track_$net [expr {$x0 + [arr::even [expr {$size * $index / ([llength $tracks] + 1)}]]}]
        }
        dict set info x0 $x0
        dict set info places $places
        lset columns $column $info
    }

    # Pick the exits and note the span each stripe or track must reach
    set reach [dict create]
    set pins {}
    foreach exit $exits {
        lassign $exit net side which
        set found {}
        for {set column 0} {$column < $count} {incr column} {
            set info [lindex $columns $column]
            dict for {key place} [dict get $info places] {
                if {[string match stripe_* $key] && [lindex $place 0] eq $net} {
                    lappend found [list $column $key [lindex $place 1] m4]
                } elseif {$key eq "track_$net"} {
                    lappend found [list $column $key $place m2]
                }
            }
            if {[dict get $info strip] eq $net} {
                lappend found [list $column strip [expr {[dict get $info x0] + $size / 2}] m4]
            }
        }
        if {[llength $found] == 0} {
            error "arrtune: array $cell has no stripe, strip or track of $net to leave by"
        }
        if {$which ni {all nearest left right}} {
            error "arrtune: array $cell has an exit of $net by $which"
        }
        if {$which in {left right}} {
            set kept {}
            foreach item $found {
                if {($which eq "left") == ([lindex $item 2] < 0)} { lappend kept $item }
            }
            set found $kept
            if {[llength $found] == 0} {
                error "arrtune: array $cell has no exit of $net on the $which"
            }
        }
        if {$which ne "all"} {
            set found [list [lindex [lsort -command {apply {{a b} {
                expr {abs([lindex $a 2]) == abs([lindex $b 2]) ? [lindex $a 2] - [lindex $b 2] :
                    abs([lindex $a 2]) - abs([lindex $b 2])}
            }}} $found] 0]]
        }
        foreach item $found {
            lassign $item column key x layer
            set y [expr {$side eq "bottom" ? 0 : $top_edge}]
            dict lappend reach $column,$key $y
            lappend pins [list $net $x $side $layer]
        }
    }

    # Draw the units column by column
    for {set column 0} {$column < $count} {incr column} {
        set info [lindex $columns $column]
        set x0 [dict get $info x0]
        set places [dict get $info places]
        set strip [dict get $info strip]

        # Lay the shared strip from edge to edge
        if {$strip ne ""} {
            arr::paint_box m3 [expr {$x0 - $bottom_rim}] 0 [expr {$x0 + $size + $bottom_rim}] $top_edge
            if {[dict exists $reach $column,strip]} {
                set centre [expr {$x0 + $size / 2}]
                foreach y [dict get $reach $column,strip] {
                    set via [expr {$y == 0 ? $exit_via : $top_edge - $exit_via}]
                    arr::via3 $centre $via
                    arr::paint_box m4 [expr {$centre - $half}] [expr {min($y, $via)}] \
                        [expr {$centre + $half}] [expr {max($y, $via)}]
                }
            }
        }

        set row 0
        foreach key [dict get $info units] {
            set y0 [expr {$margin + $row * $pitch_y}]
            incr row

            # Plate, contact and top metal
            if {$strip eq ""} {
                arr::paint_box m3 [expr {$x0 - $bottom_rim}] [expr {$y0 - $bottom_rim}] \
                    [expr {$x0 + $size + $bottom_rim}] [expr {$y0 + $size + $bottom_rim}]
            }
            arr::paint_box mimcap $x0 $y0 [expr {$x0 + $size}] [expr {$y0 + $size}]
            set c1 [expr {($size - $contact) / 2}]
            set c2 [expr {($size + $contact) / 2}]
            arr::paint_box mimcc [expr {$x0 + $c1}] [expr {$y0 + $c1}] [expr {$x0 + $c2}] [expr {$y0 + $c2}]
            arr::paint_box m4 [expr {$x0 + $c1 - 1}] [expr {$y0 + $c1 - 1}] \
                [expr {$x0 + $c2 + 1}] [expr {$y0 + $c2 + 1}]
            set via_at [expr {$y0 - $via_y}]

            if {$key eq "D"} {
                # Short a dummy's top plate to its bottom plate below it
                set x [expr {$x0 + $size / 2}]
                if {$strip eq ""} {
                    set track [dict get $places track_$dummy_net]
                    set x [expr {$track + ($track - $x0 < $size / 2 ? 120 : -120)}]
                    arr::paint_box m3 [expr {min($x, $track) - 42}] [expr {$y0 - $tab_depth}] \
                        [expr {max($x, $track) + 42}] $y0
                    arr::via2 $track $via_at
                    dict lappend reach $column,track_$dummy_net $via_at
                }
                arr::via3 $x $via_at
                arr::paint_box m4 [expr {$x - 33}] [expr {$y0 - $tab_depth + 4}] [expr {$x + 33}] \
                    [expr {$y0 + $stub_high}]
                arr::paint_box m4 [expr {min($x - 33, $x0 + $c1)}] [expr {$y0 + $stub_low}] \
                    [expr {max($x + 33, $x0 + $c2)}] [expr {$y0 + $stub_high}]
                continue
            }
            lassign [dict get $kinds $key] top bottom

            # Tap a plate of its own down to its track
            if {$strip eq ""} {
                set track [dict get $places track_$bottom]
                arr::paint_box m3 [expr {$track - 38}] [expr {$y0 - $tab_depth}] [expr {$track + 38}] $y0
                arr::via2 $track $via_at
                dict lappend reach $column,track_$bottom $via_at
            }

            # Join the top plate to its stripe
            set side ""
            foreach candidate {left right} {
                if {[dict exists $places stripe_$candidate] &&
                        [lindex [dict get $places stripe_$candidate] 0] eq $top} {
                    set side $candidate
                }
            }
            set x [lindex [dict get $places stripe_$side] 1]
            if {$side eq "left"} {
                arr::paint_box m4 [expr {$x - $half}] [expr {$y0 + $stub_low}] \
                    [expr {$x0 + $c1}] [expr {$y0 + $stub_high}]
            } else {
                arr::paint_box m4 [expr {$x0 + $c2}] [expr {$y0 + $stub_low}] \
                    [expr {$x + $half}] [expr {$y0 + $stub_high}]
            }
            dict lappend reach $column,stripe_$side [expr {$y0 + $stub_low}] [expr {$y0 + $stub_high}]
        }

        # Run each stripe and track over the span it serves
        foreach key [concat [dict keys $places] [expr {$strip ne "" ? "strip" : ""}]] {
            if {![dict exists $reach $column,$key]} {
                if {$key eq "strip"} {
                    error "arrtune: array $cell leaves the strip of column $column unconnected"
                }
                continue
            }
            set ys [dict get $reach $column,$key]
            if {0 ni $ys && $top_edge ni $ys} {
                error "arrtune: array $cell leaves the $key of column $column unconnected"
            }
            if {$key eq "strip"} { continue }
            set place [dict get $places $key]
            set low [tcl::mathfunc::min {*}$ys]
            set high [tcl::mathfunc::max {*}$ys]
            if {[string match stripe_* $key]} {
                set x [lindex $place 1]
                arr::paint_box m4 [expr {$x - $half}] $low [expr {$x + $half}] $high
            } else {
                # Cover the end vias, but stop exactly at an exit edge
                if {$low > 0} { set low [expr {$low - 38}] }
                if {$high < $top_edge} { set high [expr {$high + 38}] }
                set w [expr {$track_width / 2}]
                arr::paint_box m2 [expr {$place - $w}] $low [expr {$place + $w}] $high
            }
        }
    }
    save

    set width [expr {$count * $pitch_x - $pitch_x + $size + 2 * $bottom_rim}]
    arr::say "array $cell: $count x $rows units, [arr::to_um $width] x [arr::to_um $top_edge] um"
    return [dict create pins $pins width $width height $top_edge \
        left [expr {-$width / 2}] right [expr {$width / 2}]]
}

# Channels

# Plan a channel of horizontal metal3 tracks between two blocks. Each pin is
# {net x side layer}: it enters from the bottom or top edge on metal2 or
# metal4 and drops onto its net's track. A pin from the top that lies over a
# pin of another net from the bottom needs its track above that net's track.
# Each pair of mirrored nets shares a track where their spans do not meet.
# With share set to any, every other net that is free to go there joins a
# track its span does not meet too. Returns {levels height}, levels as
# net -> track index.
proc arr::plan_channel {pins {pairs {}} {share pairs}} {
    variable track_pitch
    variable track_space
    set nets [lsort -unique [lmap pin $pins {lindex $pin 0}]]
    set spans [dict create]
    foreach pin $pins {
        dict lappend spans [lindex $pin 0] [lindex $pin 1]
    }
    set partners [dict create]
    foreach pair $pairs {
        lassign $pair first second
        dict set partners $first $second
        dict set partners $second $first
    }

    # Order tracks by the pins that cross
    set below [dict create]
    foreach net $nets { dict set below $net {} }
    foreach upper $pins {
        lassign $upper upper_net upper_x upper_side upper_layer
        foreach lower $pins {
            lassign $lower lower_net lower_x lower_side lower_layer
            if {$lower_net eq $upper_net || $lower_layer ne $upper_layer} { continue }
            set clearance [expr {$upper_layer eq "m4" ? 130 : 100}]
            if {abs($upper_x - $lower_x) >= $clearance} { continue }
            if {$upper_side eq $lower_side} {
                error "arrtune: channel pins of $upper_net and $lower_net enter side by side at x $upper_x and $lower_x"
            }
            if {$upper_side eq "top" && $lower_net ni [dict get $below $upper_net]} {
                dict lappend below $upper_net $lower_net
            }
        }
    }

    # Stack the tracks in the order that the pins allow
    set levels [dict create]
    set count 0
    while {[dict size $levels] < [llength $nets]} {
        set ready {}
        foreach net $nets {
            if {[dict exists $levels $net]} { continue }
            set free 1
            foreach other [dict get $below $net] {
                if {![dict exists $levels $other]} { set free 0 }
            }
            if {$free} { lappend ready $net }
        }
        if {[llength $ready] == 0} {
            error "arrtune: channel pins cross in a loop among [lsort [dict keys [dict remove $below {*}[dict keys $levels]]]]"
        }
        set net [lindex $ready 0]
        dict set levels $net $count

        # Put a mirrored partner on the same track when both are free
        if {[dict exists $partners $net]} {
            set other [dict get $partners $net]
            set xs [dict get $spans $net]
            if {$other in $ready &&
                    ([tcl::mathfunc::max {*}$xs] + $track_space < [tcl::mathfunc::min {*}[dict get $spans $other]] ||
                     [tcl::mathfunc::max {*}[dict get $spans $other]] + $track_space < [tcl::mathfunc::min {*}$xs])} {
                dict set levels $other $count
            }
        }
        if {$share eq "any"} {
            arr::share_track levels $count $ready $spans $partners
        }
        incr count
    }

    set height [expr {2 * 120 + ($count - 1) * $track_pitch}]
    return [dict create levels $levels height $height]
}

# Put the ready nets on a track wherever their drawn metal keeps its spacing
# from the metal already there. A net whose mirrored partner has no track yet
# joins only together with it, so that the pair stays on one track.
proc arr::share_track {levels_name level ready spans partners} {
    upvar 1 $levels_name levels
    set taken {}
    dict for {net index} $levels {
        if {$index == $level} { lappend taken [arr::track_extent [dict get $spans $net]] }
    }
    foreach net $ready {
        if {[dict exists $levels $net]} { continue }
        set group [list $net]
        if {[dict exists $partners $net] && ![dict exists $levels [dict get $partners $net]]} {
            if {[dict get $partners $net] ni $ready} { continue }
            lappend group [dict get $partners $net]
        }
        set extents [lmap member $group {arr::track_extent [dict get $spans $member]}]
        set free [expr {[llength $extents] == 1 || ![arr::extents_meet {*}$extents]}]
        foreach extent $extents {
            foreach other $taken {
                if {[arr::extents_meet $extent $other]} { set free 0 }
            }
        }
        if {$free} {
            foreach member $group extent $extents {
                dict set levels $member $level
                lappend taken $extent
            }
        }
    }
}

# Two track extents closer than the metal3 spacing
proc arr::extents_meet {first second} {
    lassign $first low high
    lassign $second other_low other_high
    return [expr {$low < $other_high + 66 && $other_low < $high + 66}]
}

# The x extent of the metal3 track that draw_channel lays over pins at xs.
proc arr::track_extent {xs} {
    variable segment_min
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high - $low < $segment_min} {
        set middle [arr::even [expr {($low + $high) / 2}]]
        set low [expr {$middle - $segment_min / 2}]
        set high [expr {$middle + $segment_min / 2}]
    }
    return [list [expr {$low - 42}] [expr {$high + 42}]]
}

# Draw a planned channel whose bottom edge is at y_low and top edge at y_high.
proc arr::draw_channel {plan pins y_low y_high} {
    variable track_pitch
    variable track_width
    set levels [dict get $plan levels]
    if {$y_high - $y_low < [dict get $plan height]} {
        error "arrtune: channel of [dict get $plan height] units given only [expr {$y_high - $y_low}]"
    }

    # Span each track over its pins
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x
        dict lappend spans $net $x
    }
    variable segment_min
    set half [expr {$track_width / 2}]
    dict for {net xs} $spans {
        set y [expr {$y_low + 120 + [dict get $levels $net] * $track_pitch}]
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        # Stretch a short track to the metal3 minimum area
        if {$high - $low < $segment_min} {
            set middle [arr::even [expr {($low + $high) / 2}]]
            set low [expr {$middle - $segment_min / 2}]
            set high [expr {$middle + $segment_min / 2}]
        }
        arr::paint_box m3 [expr {$low - 42}] [expr {$y - $half}] [expr {$high + 42}] [expr {$y + $half}]
    }

    # Drop each pin onto its track
    foreach pin $pins {
        lassign $pin net x side layer
        set y [expr {$y_low + 120 + [dict get $levels $net] * $track_pitch}]
        set edge [expr {$side eq "bottom" ? $y_low : $y_high}]
        if {$layer eq "m4"} {
            arr::paint_box m4 [expr {$x - 30}] [expr {min($y, $edge)}] [expr {$x + 30}] [expr {max($y, $edge)}]
            arr::via3 $x $y
        } else {
            arr::paint_box m2 [expr {$x - 28}] [expr {min($y, $edge)}] [expr {$x + 28}] [expr {max($y, $edge)}]
            arr::via2 $x $y
        }
    }
}

# Stream files

# Read the boxes and texts of one structure of a GDS stream, in Magic's
# internal units. Returns {boxes texts}: boxes as layer/datatype -> list of
# {x1 y1 x2 y2} (the bounds of each boundary), texts as {string layer x y}.
proc arr::read_stream {path cell} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set boxes [dict create]
    set texts {}
    set offset 0
    set scale 1.0
    set inside 0
    set element ""
    set layer ""
    set datatype ""
    set points {}
    set string ""
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}SuH2H2 length type kind
        if {$length < 4} { break }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        switch -- $type {
            03 {
                # Metres per database unit, as the second 8-byte real
                set scale [expr {[arr::gds_real [string range $body 8 15]] / 5e-9}]
            }
            06 {
                set inside [expr {[string trimright $body "\0"] eq $cell}]
            }
            07 { set inside 0 }
            08 - 0c { set element $type; set points {} }
            0d { binary scan $body S layer }
            0e - 16 { binary scan $body S datatype }
            10 { binary scan $body I* points }
            19 { set string [string trimright $body "\0"] }
            11 {
                if {$inside && $element eq "08"} {
                    set xs [lmap {x y} $points {set x}]
                    set ys [lmap {x y} $points {set y}]
                    dict lappend boxes $layer/$datatype [lmap value [list \
                        [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {
                        expr {round($value * $scale)}
                    }]
                } elseif {$inside && $element eq "0c"} {
                    lassign $points x y
                    lappend texts [list $string $layer [expr {round($x * $scale)}] [expr {round($y * $scale)}]]
                }
                set element ""
            }
        }
    }
    return [list $boxes $texts]
}

# Decode an 8-byte GDS real.
proc arr::gds_real {bytes} {
    binary scan $bytes cu sign_exponent
    binary scan $bytes @1H14 mantissa
    set exponent [expr {($sign_exponent & 0x7f) - 64}]
    set value [expr {double("0x$mantissa") / 2.0 ** 56 * 16.0 ** $exponent}]
    return [expr {$sign_exponent & 0x80 ? -$value : $value}]
}

# Find the metal4 trunk that carries each labelled pin of a cell's stream.
# Returns net -> {x low high}, the centre and ends of the tallest metal4
# box joined to the pin's label through metal3 and via3.
proc arr::pin_trunks {path cell pins} {
    lassign [arr::read_stream $path $cell] boxes texts
    foreach key {70/20 70/44 71/20} {
        if {![dict exists $boxes $key]} { dict set boxes $key {} }
    }
    set result [dict create]
    foreach pin $pins {
        set label [lsearch -inline -index 0 -exact $texts $pin]
        if {$label eq ""} {
            error "arrtune: $path has no label $pin in $cell"
        }
        lassign $label -> layer x y

        # Grow the metal3 and metal4 pieces from the label
        set reached [list [list [expr {$layer == 71 ? "71/20" : "70/20"}] $x $y $x $y]]
        set seen [dict create]
        while {[llength $reached] > 0} {
            set reached [lassign $reached item]
            lassign $item key x1 y1 x2 y2
            foreach other {70/20 70/44 71/20} {
                if {$other eq $key || ($key ne "70/44" && $other ne "70/44")} { continue }
                set index -1
                foreach box [dict get $boxes $other] {
                    incr index
                    if {[dict exists $seen $other,$index]} { continue }
                    lassign $box a b c d
                    if {$a <= $x2 && $x1 <= $c && $b <= $y2 && $y1 <= $d} {
                        dict set seen $other,$index 1
                        lappend reached [list $other {*}$box]
                    }
                }
            }
            # Metal touching metal of its own layer belongs to the net too
            if {$key ne "70/44"} {
                set index -1
                foreach box [dict get $boxes $key] {
                    incr index
                    if {[dict exists $seen $key,$index]} { continue }
                    lassign $box a b c d
                    if {$a <= $x2 && $x1 <= $c && $b <= $y2 && $y1 <= $d} {
                        dict set seen $key,$index 1
                        lappend reached [list $key {*}$box]
                    }
                }
            }
        }

        # Take the tallest metal4 box and the boxes in line with it
        set pieces {}
        dict for {key flag} $seen {
            lassign [split $key ,] layer_key index
            if {$layer_key eq "71/20"} {
                lappend pieces [lindex [dict get $boxes 71/20] $index]
            }
        }
        if {[llength $pieces] == 0} {
            error "arrtune: pin $pin of $cell reaches no metal4 trunk"
        }
        set tallest [lindex [lsort -integer -decreasing -command {apply {{a b} {
            expr {([lindex $a 3] - [lindex $a 1]) - ([lindex $b 3] - [lindex $b 1])}
        }}} $pieces] 0]
        set centre [expr {([lindex $tallest 0] + [lindex $tallest 2]) / 2}]
        set low [lindex $tallest 1]
        set high [lindex $tallest 3]
        foreach piece $pieces {
            lassign $piece a b c d
            if {abs(($a + $c) / 2 - $centre) <= 2} {
                set low [expr {min($low, $b)}]
                set high [expr {max($high, $d)}]
            }
        }
        dict set result $pin [list $centre $low $high]
    }
    return $result
}

# Build

proc arr::start {folder} {
    file mkdir $folder
    foreach path [glob -nocomplain -directory $folder arr_*.mag] {
        file delete $path
    }
    snap internal
}

# Rows are listed bottom to top, each as {name kind rail units}.
proc arr::plan {rows folder {pairs {}} {options {}}} {
    set planned {}
    foreach row $rows {
        lassign $row name kind rail units
        lappend planned [arr::plan_row $name $kind $rail $units $folder]
    }
    return [arr::stack_rows $planned $pairs $options]
}

# Estimate width and height from the rings, wells and tracks.
proc arr::footprint {placed} {
    variable well_margin
    set rings [lmap row $placed {dict get $row ring}]
    set x1 [tcl::mathfunc::min {*}[lmap ring $rings {lindex $ring 0}]]
    set x2 [tcl::mathfunc::max {*}[lmap ring $rings {lindex $ring 2}]]
    set y1 [lindex [lindex $rings 0] 1]
    set y2 [tcl::mathfunc::max [lindex [lindex $rings end] 3] [dict get [lindex $placed end] track_top]]
    return [list [expr {$x2 - $x1 + 2 * $well_margin}] [expr {$y2 - $y1 + 2 * $well_margin}]]
}

# Score a floorplan by its area, ten times over when it is more than three
# times as long as wide.
proc arr::score {groups counts folder} {
    lassign [arr::footprint [lindex [arr::plan [arr::floorplan $groups $counts] $folder] 0]] width height
    set area [expr {double($width) * $height}]
    if {max($width, $height) > 3 * min($width, $height)} {
        set area [expr {$area * 10}]
    }
    return $area
}

# Fold the groups to each target width in um, then change one group's row count
# at a time while that makes the cell smaller.
proc arr::choose {groups targets folder} {
    variable per_um
    set scores [dict create]
    foreach target $targets {
        set counts [arr::counts_for $groups [expr {$target * $per_um}]]
        if {![dict exists $scores $counts]} {
            dict set scores $counts [arr::score $groups $counts $folder]
        }
    }
    set best [lindex [lsort -real -stride 2 -index 1 $scores] 0]
    set best_score [dict get $scores $best]

    for {set pass 0} {$pass < 3} {incr pass} {
        set improved 0
        for {set index 0} {$index < [llength $groups]} {incr index} {
            foreach change {-1 1 2} {
                set counts $best
                set count [expr {[lindex $counts $index] + $change}]
                if {$count < 1} { continue }
                lset counts $index $count
                if {![dict exists $scores $counts]} {
                    dict set scores $counts [arr::score $groups $counts $folder]
                }
                if {[dict get $scores $counts] < $best_score} {
                    set best $counts
                    set best_score [dict get $scores $counts]
                    set improved 1
                }
            }
        }
        if {!$improved} { break }
    }

    set rows [arr::floorplan $groups $best]
    arr::say "tried [dict size $scores] floorplans, chose [llength $rows] rows with group rows $best"
    return $rows
}

proc arr::build {top rows pins folder {pairs {}}} {
    arr::say "placing [llength $rows] rows"
    lassign [arr::plan $rows $folder $pairs] placed trunks

    # Route into a fresh top cell
    load $top
    cellname filepath $top [file normalize $folder]
    snap internal
    arr::say "routing"
    foreach row $placed {
        arr::draw_row $row
    }
    arr::draw_wells $placed
    arr::draw_trunks $placed $trunks
    arr::draw_pins $placed $pins

    # Report the size
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [arr::to_um [expr {$x2 - $x1}]]
    set height [arr::to_um [expr {$y2 - $y1}]]
    arr::say [format "cell %s x %s um, %.0f um2" $width $height [expr {$width * $height}]]
    save
    return [list $width $height]
}
