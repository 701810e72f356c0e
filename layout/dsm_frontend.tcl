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

# Cs1, Cf1 and the CMFB output capacitors
# Each column holds the units of one side, except the middle one, which holds
# Cs1 of both sides about a dummy. The four Cf1 columns of a side lie at
# offsets from the axis that sum to zero, with that side's CMFB units in the
# middle row.
set kinds {
    F {SUMN OUTP} G {SUMP OUTN} C {CMFB OUTP} K {CMFB OUTN}
    S {SP AP} T {SN AN} R {RGP ROP} Q {RGN RON} B {TP BP} N {TN BN}
}
set main_grid {}
for {set row 10} {$row >= 0} {incr row -1} {
    if {$row == 5} {
        lappend main_grid {K C C K D C K K C}
        continue
    }
    set middle [expr {$row in {0 2 6 8 9} ? "S" : "T"}]
    lappend main_grid [list G F F G $middle F G G F]
}

# Bootstrap and CMFB refresh capacitors
# Both bootstrap capacitors have the array's centroid, and the two refresh
# units sit above and below it in the middle column.
set small_grid {
    {D N Q B N}
    {B B D B N}
    {N N R B D}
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
# the clocks' tracks over it. The bootstrap PMOS pairs sit in n-wells of their
# own on TP and TN.
proc half {name fingers {flip 0}} {
    return [arr::unit [arr::device $name] $fingers {} $flip]
}
proc side {names {flip 0}} {
    set units {}
    foreach name $names {
        lappend units {*}[arr::whole [arr::device $name] $flip]
    }
    return $units
}
set rows [list \
    [list summing n VSS [arr::mirror [arr::devices XSSP XSCP] [arr::devices XSSN XSCN]]] \
    [list inputs n VSS [concat [side {XBP2 XBP4 XBP6 XBP9 XBP10 XSIP XDNP}] \
        [list [half XLN 7] [half XLN 7 1]] [side {XDNN XSIN XBN10 XBN9 XBN6 XBN4 XBN2} 1]]] \
    [list dac p VDD [concat [side XDPP] [list [half XLP 7] [half XLP 7 1]] [side XDPN 1]]] \
    [list logic_p p VDD [arr::mirror \
        [arr::devices XBP8 XGPA1 XGPA2 XGNA1 XGNA2 XGC1 XGK1 XGK5 XRAP2 XRBP2 XRCP2 XRDP2] \
        [arr::devices XBN8 XGPB1 XGPB2 XGNB1 XGNB2 XGK2 XGL1 XGL2 XGL5 XRAN2 XRBN2 XRCN2 XRDN2]]] \
    [list logic_n n VSS [arr::mirror \
        [arr::devices XGPA3 XGPA4 XGNA3 XGNA4 XGC2 XGK3 XGK4 XGK6 XRAP1 XRBP1 XRCP1 XRDP1] \
        [arr::devices XGPB3 XGPB4 XGNB3 XGNB4 XGL3 XGL4 XGL6 XRAN1 XRBN1 XRCN1 XRDN1]]] \
    [list well_p p TP [side {XBP3 XBP5}]] \
    [list well_n p TN [side {XBN3 XBN5}]]]

# Sort the nets that leave the rows
# Nets shared with the main array or the OTA leave downwards, those of the
# bootstrap array upwards, and the other ports get a labelled trunk.
set row_nets {}
dict for {name device} $transistors {
    lappend row_nets {*}[dict values [dict filter $device key d g s b]]
}
set row_nets [lsort -unique $row_nets]
set down {SP SN SUMN SUMP CMFB OUTP OUTN AP AN VDD VSS IBIAS}
set up {TP TN BP BN RGP RGN ROP RON VSS}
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
    {GP GN} {XP XN} {BP BN} {TP TN} {RGP RGN} {ROP RON} {D DB} {NPA NPB} {QNA QNB}}
set options [dict create exits [lsort -unique [concat $down $up $labelled]] \
    tiers {summing {SP 0 SN 0 SUMN 0 SUMP 0 VSS 1 VCMI 2 P1E 2 P2E 2}}]

# Draw the arrays
arr::start $folder
arr::say "drawing arrays"
set main [arr::cap_array dsm_frontend_caps $folder $main_grid $kinds VSS \
    {SP SN SUMN SUMP} {AP VSS AN} {
        {SUMN bottom all} {SUMP bottom all} {CMFB bottom all} {OUTP bottom all}
        {OUTN bottom all} {VSS bottom all} {SP top all} {SN top all} {AP top all}
        {AN top all} {SUMN top nearest} {SUMP top nearest} {CMFB top nearest}
        {OUTP top nearest} {OUTN top nearest}}]
set small [arr::cap_array dsm_frontend_boot $folder $small_grid $kinds VSS \
    {TP TN RGP RGN} {BP ROP VSS RON BN} {
        {TP bottom all} {TN bottom all} {RGP bottom all} {RGN bottom all}
        {BP bottom all} {BN bottom all} {ROP bottom all} {RON bottom all}
        {VSS bottom all}}]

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
set c1 [arr::plan_channel $c1_pins $pairs]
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
set c2 [arr::plan_channel $c2_pins $pairs]
set switch_y [expr {$main_top + [dict get $c2 height]}]
arr::draw_channel $c2 $c2_pins $main_top $switch_y
set switch_offset [expr {$switch_y - $switch_bottom}]
box values 0 $switch_offset 0 $switch_offset
getcell dsm_frontend_switches child 0 0
set switch_edge [expr {$switch_offset + $switch_top}]

# Plan the channel to the bootstrap array
set c3_pins {}
foreach pin $switch_pins {
    lassign $pin net x side
    if {$side eq "top"} { lappend c3_pins [list $net $x bottom m4] }
}
foreach pin [dict get $small pins] {
    lassign $pin net x side layer
    lappend c3_pins [list $net $x top $layer]
}
set c3 [arr::plan_channel $c3_pins $pairs]
set small_y [expr {$switch_edge + [dict get $c3 height]}]
arr::draw_channel $c3 $c3_pins $switch_edge $small_y
box values 0 $small_y 0 $small_y
getcell dsm_frontend_boot child 0 0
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
