# dsm_comparator layout

set here [expr {[info script] eq "" ? "layout" : [file dirname [info script]]}]
source [file join $here lib.tcl]

# Read the netlist
set folder $arr::build
set devices [arr::read_cell dsm_comparator]

# Device cells go in a folder of their own, since each build clears its folder.
set cells [file join $folder dsm_comparator]

# List the rows bottom to top
# The tail gets a row of its own: a device on the axis of a mirrored row taps
# its gate on one side only and would shift one half of the row by a gap.
set rows [list \
    [list tail n VSS [arr::whole [arr::device XMT]]] \
    [list pair n VSS [arr::interdigitate [arr::device XM1] [arr::device XM2] VSS]] \
    [list latch_n n VSS [arr::mirror [arr::devices XM3] [arr::devices XM4]]] \
    [list latch_p p VDD [arr::mirror [arr::devices XM9 XM7 XM5] [arr::devices XM10 XM8 XM6]]] \
    [list logic_p p VDD [arr::mirror [arr::devices XMBP1 XMBP2 XMSP1 XMSP2] \
        [arr::devices XMBP3 XMBP4 XMRP1 XMRP2]]] \
    [list logic_n n VSS [arr::mirror [arr::devices XMBN1 XMBN2 XMSN1 XMSN2] \
        [arr::devices XMBN3 XMBN4 XMRN1 XMRN2]]]]

# Mirror the wiring of the two halves, with the clock on the axis
set pairs {{AN AP} {DN DP} {ANB APB} {SETB RESETB} {OUTP OUTN} {SP SN} {CLK}}

# Draw and route
arr::start $cells
arr::say "drawing devices"
arr::build dsm_comparator $rows {VDD VSS INP INN CLK OUTP OUTN} $cells $pairs

# Write the stream
gds write [file join $folder dsm_comparator.gds]
arr::say "wrote [file join $folder dsm_comparator.gds]"
quit -noprompt
