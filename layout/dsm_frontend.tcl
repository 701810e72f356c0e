# dsm_frontend layout

set here [expr {[info script] eq "" ? "layout" : [file dirname [info script]]}]
source [file join $here lib.tcl]

# Read the netlist
set folder [file join $arr::build dsm_frontend]
set netlist [file join $arr::root build netlist dsm_frontend.spice]
lassign [arr::read_subckt $netlist dsm_frontend] ports transistors capacitors instances
set arr::devices $transistors
arr::say "read [dict size $transistors] transistors, [dict size $capacitors] capacitors"

# Map the OTA's pins to the nets of its instance
set ota_pins [lindex [arr::read_subckt $netlist dsm_ota1] 0]
set instance [lindex [dict values $instances] 0]
if {[dict size $instances] != 1 || [dict get $instance cell] ne "dsm_ota1" ||
        [llength [dict get $instance nets]] != [llength $ota_pins]} {
    error "arrtune: dsm_frontend must hold one dsm_ota1 and no other cell"
}
set ota_nets [dict create]
foreach pin $ota_pins net [dict get $instance nets] {
    dict set ota_nets $pin $net
}

# Cs1, Cf1, the CMFB output and the input plate capacitors
# Each Cf1 column holds the units of one side. The middle column holds Cs1 of
# both sides about a dummy, and the outer columns the input plate units of
# both sides, mirrored. The four Cf1 columns of a side lie at offsets from the
# axis that sum to zero, with that side's CMFB units in the middle row.
set kinds {
    F {SUMN OUTP} G {SUMP OUTN} C {CMFB OUTP} K {CMFB OUTN}
    S {SP AP} T {SN AN} U {AP VSS} V {AN VSS}
    R {RGP ROP} Q {RGN RON} B {TP BP} N {TN BN} X {XP VSS} Y {XN VSS}
}
set main_grid {}
for {set row 10} {$row >= 0} {incr row -1} {
    set outer [expr {$row in {0 5 10} ? "D" : ($row in {1 4 6 9} ? "U" : "V")}]
    set mirror [dict get {D D U V V U} $outer]
    if {$row == 5} {
        lappend main_grid [list $outer K C C K D C K K C $mirror]
        continue
    }
    set middle [expr {$row in {0 2 6 8 9} ? "S" : "T"}]
    lappend main_grid [list $outer G F F G $middle F G G F $mirror]
}

# Bootstrap, refresh and X node capacitors
# Two rows keep the array low. The bootstrap capacitors have the centroid of
# the array, and each pair of single units lies about it.
set small_grid {
    {N B N D Q Y B N B}
    {B N B X R D N B N}
}

# Check the units against the netlist
set wanted [dict create]
dict for {name capacitor} $capacitors {
    if {abs([dict get $capacitor w] - 5.0) > 1e-6 || abs([dict get $capacitor l] - 5.0) > 1e-6} {
        error "arrtune: $name is not a 5 um unit"
    }
    dict incr wanted "[dict get $capacitor top] [dict get $capacitor bottom]"
}
set drawn [dict create]
foreach key [concat {*}$main_grid {*}$small_grid] {
    if {$key ne "D"} { dict incr drawn [dict get $kinds $key] }
}
foreach pair [lsort -unique [concat [dict keys $wanted] [dict keys $drawn]]] {
    set have [expr {[dict exists $drawn $pair] ? [dict get $drawn $pair] : 0}]
    set need [expr {[dict exists $wanted $pair] ? [dict get $wanted $pair] : 0}]
    if {$have != $need} {
        error "arrtune: the arrays hold $have units on $pair, the netlist $need"
    }
}

# Switch rows bottom to top
# The summing-node switches sit next to the array and the logic furthest
# from it. Their row stacks the summing nodes' tracks under a VSS track and
# the clocks' tracks over it. Each row lists the P side from its left end
# inwards and the N side in the same order, which arr::mirror draws as the
# mirror image, and the shared logic meets on the axis. The order within a
# side was picked by trial for the fewest tracks in the rows and channels.
proc side {names {flip 0}} {
    set units {}
    foreach name $names {
        lappend units {*}[arr::whole [arr::device $name] $flip]
    }
    return $units
}
set rows [list \
    [list summing n VSS [arr::mirror [arr::devices XSSP XSCP] [arr::devices XSSN XSCN]]] \
    [list inputs n VSS [arr::mirror \
        [arr::devices XBP10 XSIP XBP9 XBP6 XBP2 XRBP1 XBP4 XRAP1 XDNP XLNP] \
        [arr::devices XBN10 XSIN XBN9 XBN6 XBN2 XRBN1 XBN4 XRAN1 XDNN XLNN]]] \
    [list pmos p VDD [arr::mirror \
        [arr::devices XRCP2 XGNA1 XLPP XRDP2 XGQA3 XDPP XGPA1 XGQA2 XRAP2 XBP8 XRBP2 \
            XGK4 XGK2 XGK9 XGK8 XGK7] \
        [arr::devices XRCN2 XGNB1 XLPN XRDN2 XGQB3 XDPN XGPB1 XGQB2 XRAN2 XBN8 XRBN2 \
            XGL4 XGL2 XGC1 XGL3 XGL6]]] \
    [list logic n VSS [arr::mirror \
        [arr::devices XGPA2 XRDP1 XRCP1 XGNA2 XGQA1 XGK3 XGK5 XGK1 XGK10] \
        [arr::devices XGPB2 XRDN1 XRCN1 XGNB2 XGQB1 XGL7 XGL1 XGC2 XGL5 XGK6]]]]

# The bootstrap PMOS pairs sit beside the bootstrap array in n-wells of their
# own on TP and TN.
set wells [list \
    [list well_p TP [side {XBP3 XBP5}] -1] \
    [list well_n TN [side {XBN3 XBN5} 1] 1]]

# Check that every transistor is drawn once
set placed_names {}
foreach row $rows {
    lappend placed_names {*}[lmap unit [lindex $row 3] {dict get $unit name}]
}
foreach well $wells {
    lappend placed_names {*}[lmap unit [lindex $well 2] {dict get $unit name}]
}
if {[lsort $placed_names] ne [lsort [dict keys $transistors]]} {
    error "arrtune: the rows do not hold each transistor once"
}

# Sort the nets that leave the rows
# Nets shared with the main array or the OTA leave downwards, those of the
# bootstrap array and wells upwards, and the other ports get a labelled trunk.
set row_nets {}
dict for {name device} $transistors {
    lappend row_nets {*}[dict values [dict filter $device key d g s b]]
}
set row_nets [lsort -unique $row_nets]
set down {SP SN SUMN SUMP CMFB OUTP OUTN AP AN VDD VSS IBIAS}
set up {TP TN BP BN RGP RGN ROP RON XP XN GP GN VDD VSS}
set labelled {}
set unused {}
foreach port $ports {
    if {$port in [dict values $ota_nets]} { continue }
    if {$port in $row_nets} {
        lappend labelled $port
    } else {
        lappend unused $port
    }
}
set pairs {{SP SN} {SUMN SUMP} {AP AN} {OUTN OUTP} {INP INN} {DPA DPB} {DNA DNB}
    {GP GN} {XP XN} {BP BN} {TP TN} {RGP RGN} {ROP RON} {D DB} {QNA QNB}}

# Tier the tracks of the rows
# A net not listed goes to the tier given for the rest of the row.
proc tiers {rows name listed rest} {
    set tiers $listed
    foreach unit [lindex [lsearch -inline -index 0 $rows $name] 3] {
        foreach net [dict values [dict get $unit nets]] {
            if {![dict exists $tiers $net]} { dict set tiers $net $rest }
        }
    }
    return $tiers
}

# The outputs of the DAC gate multiplexers and inverters are held by devices
# of 1 um. Beside the P2B track, the rise of p2 took XGNA1 past 1.32 V
# between gate and drain at ff, 125 C, so these nets lie between supply or
# reference tracks. The input plates lie between the VSS track of the inputs
# row and VDD.
set quiet {DNA 2 DNB 2 QNA 2 QNB 2}
set options [dict create exits [lsort -unique [concat $down $up $labelled]] \
    row_tiers [dict create \
        summing {SP 0 SN 0 SUMN 0 SUMP 0 VSS 1 VCMI 2 P1E 2 P2E 2} \
        inputs {VSS 1} \
        pmos [tiers $rows pmos [dict merge {AP 0 AN 0 VDD 1 VCM 3} $quiet] 4] \
        logic [tiers $rows logic [dict merge {VSS 1} $quiet] 0]] \
    unpaired nearest]

# Draw the arrays
arr::start $folder
arr::say "drawing arrays"
set main [arr::cap_array dsm_frontend_caps $folder $main_grid $kinds VSS \
    {SP SN SUMN SUMP AP} {AP VSS AN} {
        {SUMN bottom all} {SUMP bottom all} {CMFB bottom all} {OUTP bottom all}
        {OUTN bottom all} {VSS bottom all} {SP top all} {SN top all} {AP top all}
        {AN top all} {SUMN top left} {SUMP top right} {CMFB top nearest}
        {OUTP top left} {OUTN top right}} {{AP AN}}]
set small [arr::cap_array dsm_frontend_boot $folder $small_grid $kinds VSS \
    {TP TN RGP RGN} {BP ROP VSS RON BN} {
        {TP bottom all} {TN bottom all} {RGP bottom all} {RGN bottom all}
        {BP bottom all} {BN bottom all} {ROP bottom all} {RON bottom all}
        {XP bottom all} {XN bottom all} {VSS bottom all}} {{TP TN}}]

# Draw the switch rows
arr::say "drawing switches"
lassign [arr::plan $rows $folder $pairs $options] placed trunks
load dsm_frontend_switches
cellname filepath dsm_frontend_switches [file normalize $folder]
snap internal
foreach row $placed {
    arr::draw_row $row
}
arr::draw_wells $placed
arr::draw_trunks $placed $trunks

# Run the trunks of the nets that leave the rows to the block's edges
set switch_bottom [expr {[tcl::mathfunc::min {*}[lmap row $placed {lindex [dict get $row ring] 1}]] - 120}]
set switch_top [expr {[tcl::mathfunc::max {*}[lmap row $placed {
    expr {max([lindex [dict get $row ring] 3], [dict get $row track_top])}
}]] + 120}]
set switch_pins {}
set switch_labels {}
dict for {net x} $trunks {
    set levels {}
    foreach row $placed {
        if {[dict exists [dict get $row levels] $net]} {
            lappend levels [dict get [dict get $row levels] $net]
        }
    }
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    if {$net in $down} {
        arr::paint_box m4 [expr {$x - 30}] $switch_bottom [expr {$x + 30}] $low
        lappend switch_pins [list $net $x bottom]
    }
    if {$net in $up} {
        arr::paint_box m4 [expr {$x - 30}] $high [expr {$x + 30}] $switch_top
        lappend switch_pins [list $net $x top]
    }
    if {$net in $labelled} {
        arr::paint_box m4 [expr {$x - 30}] [expr {$low - 100}] [expr {$x + 30}] [expr {$low + 100}]
        lappend switch_labels [list $net $x $low]
    }
}
set widths [lmap row $placed {expr {[lindex [dict get $row ring] 2] - [lindex [dict get $row ring] 0]}}]
arr::say "switch rows: [llength $placed] rows, [arr::to_um [tcl::mathfunc::max {*}$widths]] x\
    [arr::to_um [expr {$switch_top - $switch_bottom}]] um"
save

# Draw the bootstrap PMOS wells
# Each is a row of its own whose trunks run down to its bottom edge.
set well_blocks [dict create]
foreach well $wells {
    lassign $well name rail units side
    set nets [lsort -unique [concat $rail {*}[lmap unit $units {dict values [dict get $unit nets]}]]]
    lassign [arr::plan [list [list $name p $rail $units]] $folder {} [dict create exits $nets]] \
        well_rows well_trunks
    set cell dsm_frontend_$name
    load $cell
    cellname filepath $cell [file normalize $folder]
    snap internal
    set row [lindex $well_rows 0]
    arr::draw_row $row
    arr::draw_wells $well_rows
    arr::draw_trunks $well_rows $well_trunks
    lassign [dict get $row ring] x1 y1 x2 y2
    set edge [expr {$y1 - $arr::well_margin}]
    set pins {}
    dict for {net x} $well_trunks {
        arr::paint_box m4 [expr {$x - 30}] $edge [expr {$x + 30}] [dict get [dict get $row levels] $net]
        lappend pins [list $net $x]
    }
    save
    dict set well_blocks $name [dict create cell $cell side $side pins $pins bottom $edge \
        left [expr {$x1 - $arr::well_margin}] right [expr {$x2 + $arr::well_margin}] \
        top [expr {max($y2, [dict get $row track_top]) + $arr::well_margin}]]
}

# Place the OTA from its stream
# Its labels are dropped: Magic's resistance extraction of the flattened cell
# stops on a net that carries a port of the OTA and one of this cell.
arr::say "placing the OTA"
gds read [file join $arr::build dsm_ota1.gds]
load dsm_ota1
select top cell
erase labels
set ota_trunks [arr::pin_trunks [file join $arr::build dsm_ota1.gds] dsm_ota1 $ota_pins]
load dsm_frontend
cellname filepath dsm_frontend [file normalize $folder]
snap internal
box values 0 0 0 0
getcell dsm_ota1 child 0 0
select top cell
lassign [box values] ota_x1 ota_y1 ota_x2 ota_y2
select clear

# Bring the OTA pins to its top edge
set c1_pins {}
dict for {pin trunk} $ota_trunks {
    lassign $trunk x low high
    arr::paint_box m4 [expr {$x - 33}] $high [expr {$x + 33}] $ota_y2
    lappend c1_pins [list [dict get $ota_nets $pin] $x bottom m4]
}

# Plan the channel under the array
# The supplies and the bias leave it on the left, up a corridor past the
# array to the switch rows.
set corridor {VDD VSS IBIAS}
set main_left [dict get $main left]
set corridor_x [dict create]
set index 0
foreach net $corridor {
    dict set corridor_x $net [expr {$main_left - 200 - $index * 140}]
    incr index
}
foreach pin [dict get $main pins] {
    lassign $pin net x side layer
    if {$side eq "bottom"} { lappend c1_pins [list $net $x top $layer] }
}
foreach net $corridor {
    lappend c1_pins [list $net [dict get $corridor_x $net] top m4]
}
set c1 [arr::plan_channel $c1_pins $pairs any]
set main_y [expr {$ota_y2 + [dict get $c1 height]}]
arr::draw_channel $c1 $c1_pins $ota_y2 $main_y
box values 0 $main_y 0 $main_y
getcell dsm_frontend_caps child 0 0
set main_top [expr {$main_y + [dict get $main height]}]

# Plan the channel over the array
set c2_pins {}
foreach pin [dict get $main pins] {
    lassign $pin net x side layer
    if {$side eq "top"} { lappend c2_pins [list $net $x bottom $layer] }
}
foreach net $corridor {
    set x [dict get $corridor_x $net]
    lappend c2_pins [list $net $x bottom m4]
    arr::paint_box m4 [expr {$x - 30}] $main_y [expr {$x + 30}] $main_top
}
foreach pin $switch_pins {
    lassign $pin net x side
    if {$side eq "bottom"} { lappend c2_pins [list $net $x top m4] }
}
set c2 [arr::plan_channel $c2_pins $pairs any]
set switch_y [expr {$main_top + [dict get $c2 height]}]
arr::draw_channel $c2 $c2_pins $main_top $switch_y
set switch_offset [expr {$switch_y - $switch_bottom}]
box values 0 $switch_offset 0 $switch_offset
getcell dsm_frontend_switches child 0 0
set switch_edge [expr {$switch_offset + $switch_top}]

# Plan the channel to the bootstrap array and wells
# The wells keep 1 um from the array on either side.
set c3_pins {}
foreach pin $switch_pins {
    lassign $pin net x side
    if {$side eq "top"} { lappend c3_pins [list $net $x bottom m4] }
}
foreach pin [dict get $small pins] {
    lassign $pin net x side layer
    lappend c3_pins [list $net $x top $layer]
}
set well_offsets [dict create]
dict for {name block} $well_blocks {
    if {[dict get $block side] < 0} {
        set dx [expr {[dict get $small left] - 200 - [dict get $block right]}]
    } else {
        set dx [expr {[dict get $small right] + 200 - [dict get $block left]}]
    }
    dict set well_offsets $name $dx
    foreach pin [dict get $block pins] {
        lassign $pin net x
        lappend c3_pins [list $net [expr {$x + $dx}] top m4]
    }
}
set c3 [arr::plan_channel $c3_pins $pairs any]
set small_y [expr {$switch_edge + [dict get $c3 height]}]
arr::draw_channel $c3 $c3_pins $switch_edge $small_y
box values 0 $small_y 0 $small_y
getcell dsm_frontend_boot child 0 0
dict for {name block} $well_blocks {
    set dx [dict get $well_offsets $name]
    set dy [expr {$small_y - [dict get $block bottom]}]
    box values $dx $dy $dx $dy
    getcell [dict get $block cell] child 0 0
}
arr::say "channels: [arr::to_um [dict get $c1 height]], [arr::to_um [dict get $c2 height]] and\
    [arr::to_um [dict get $c3 height]] um high"

# Label the ports on metal4
# A port that reaches no device gets a stub of its own beside the switch rows.
set places [dict create]
foreach pin $c1_pins {
    lassign $pin net x side
    if {$side eq "bottom"} { dict set places $net [list $x [expr {$ota_y2 + 30}]] }
}
foreach item $switch_labels {
    lassign $item net x y
    dict set places $net [list $x [expr {$y + $switch_offset}]]
}
set spare_y [expr {$switch_offset + $switch_bottom + 400}]
foreach net $unused {
    dict set places $net [list [expr {$ota_x1 + 400}] $spare_y]
    incr spare_y 400
}
set index 1
foreach net $ports {
    lassign [dict get $places $net] x y
    arr::paint_box m4 [expr {$x - 30}] [expr {$y - 100}] [expr {$x + 30}] [expr {$y + 100}]
    box values [expr {$x - 30}] [expr {$y - 24}] [expr {$x + 30}] [expr {$y + 24}]
    label $net c metal4
    port make $index
    if {$net eq "VDD"} { port use power }
    if {$net eq "VSS"} { port use ground }
    incr index
}

# Label the inner nets on metal4
# Each label sits on a channel's drop just off a block edge: the summing
# nodes and CMFB at the OTA, the plates at the switch rows, and the bootstrap
# nodes at the switch rows or the wells. They are no ports, but the RC
# extraction keeps them as nodes of their names.
set inner {SUMP SUMN CMFB AP AN SP SN BP BN TP TN XP XN}
set inner_places [dict create]
foreach pin $c1_pins {
    lassign $pin net x side
    if {$side eq "bottom" && $net in $inner} {
        dict set inner_places $net [list $x [expr {$ota_y2 + 30}]]
    }
}
foreach pin $c2_pins {
    lassign $pin net x side
    if {$side eq "top" && $net in $inner && ![dict exists $inner_places $net]} {
        dict set inner_places $net [list $x [expr {$switch_y - 30}]]
    }
}
foreach pin $c3_pins {
    lassign $pin net x side
    if {$net ni $inner || [dict exists $inner_places $net]} { continue }
    if {$side eq "bottom"} {
        dict set inner_places $net [list $x [expr {$switch_edge + 30}]]
    } elseif {abs($x) > [dict get $small right]} {
        dict set inner_places $net [list $x [expr {$small_y - 30}]]
    }
}
foreach net $inner {
    if {![dict exists $inner_places $net]} {
        error "arrtune: no place found for the label of $net"
    }
    lassign [dict get $inner_places $net] x y
    box values [expr {$x - 30}] [expr {$y - 24}] [expr {$x + 30}] [expr {$y + 24}]
    label $net c metal4
}
save

# Report the size
select top cell
lassign [box values] x1 y1 x2 y2
set width [arr::to_um [expr {$x2 - $x1}]]
set height [arr::to_um [expr {$y2 - $y1}]]
arr::say [format "cell %s x %s um, %.0f um2" $width $height [expr {$width * $height}]]

# Write the stream
gds write [file join $arr::build dsm_frontend.gds]
arr::say "wrote [file join $arr::build dsm_frontend.gds]"
quit -noprompt
