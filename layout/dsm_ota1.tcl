# dsm_ota1 layout

set here [expr {[info script] eq "" ? "layout" : [file dirname [info script]]}]
source [file join $here lib.tcl]

# Read the netlist
set folder $arr::build
set devices [arr::read_cell dsm_ota1]

# Gather the bias devices, whatever stacks the sizing chose
set core {XM1 XM2 XMT XMS1 XMS2 XMC1 XMC2 XMPC1 XMPC2 XML1 XML2}
set nmos_bias {}
set pmos_bias {}
dict for {name device} $devices {
    if {$name in $core} { continue }
    if {[string match *pfet* [dict get $device model]]} {
        lappend pmos_bias {*}[arr::whole $device]
    } else {
        lappend nmos_bias {*}[arr::whole $device]
    }
}

# Define the groups bottom to top
set groups [list \
    [list nmos_bias n VSS [list arr::fold_list $nmos_bias]] \
    [list sources n VSS [list arr::fold_mirror \
        [list [arr::device XMS1] [arr::device XMC1]] [list [arr::device XMS2] [arr::device XMC2]]]] \
    [list cascodes p VDD [list arr::fold_mirror [list [arr::device XMPC1]] [list [arr::device XMPC2]]]] \
    [list loads p VDD [list arr::fold_mirror [list [arr::device XML1]] [list [arr::device XML2]]]] \
    [list tail p VDD [list arr::fold_whole [arr::device XMT]]] \
    [list pmos_bias p VDD [list arr::fold_list $pmos_bias]] \
    [list inputs p VDD [list arr::fold_pair [arr::device XM1] [arr::device XM2] VDD]]]

# Draw and route the smallest floorplan
arr::start $folder
arr::say "drawing devices"
set targets {}
for {set width 15} {$width <= 200} {incr width 5} {
    lappend targets $width
}
set rows [arr::choose $groups $targets $folder]
arr::build dsm_ota1 $rows {VDD VSS INP INN OUTP OUTN CMFB IBIAS} $folder

# Write the stream
gds write [file join $folder dsm_ota1.gds]
arr::say "wrote [file join $folder dsm_ota1.gds]"
quit -noprompt
