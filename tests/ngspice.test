# Table points against ngspice

source [file join [file dirname [info script]] setup.tcl]

# Write a deck with both devices at one grid point of the tables
# The PMOS sees the same magnitudes with negative VGS and VDS; its body is at its source.
set folder [makeDirectory ngspice $scratch]
set deck [file join $folder point.sp]
set channel [open $deck w]
puts $channel [join [list \
    "* nfet_01v8_lvt and pfet_01v8_lvt at L 0.5, VSB 0, VGS 0.6, VDS 0.6" \
    ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
    ".temp 27" \
    "vgn gn 0 0.6" \
    "vdn dn 0 0.6" \
    "vgp gp 0 -0.6" \
    "vdp dp 0 -0.6" \
    "xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1" \
    "xp dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1" \
    ".control" \
    "set num_threads=1" \
    "op" \
    "print @m.xn.msky130_fd_pr__nfet_01v8_lvt\[gm\] @m.xn.msky130_fd_pr__nfet_01v8_lvt\[id\]" \
    "print @m.xp.msky130_fd_pr__pfet_01v8_lvt\[gm\] @m.xp.msky130_fd_pr__pfet_01v8_lvt\[id\]" \
    "quit" \
    ".endc" \
    ".end"] \n]
close $channel

# Run ngspice once on one thread
puts "ngspice: operating point of $deck"
if {[catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} listing]} {
    puts "ngspice: the run failed: $listing"
}

# Read one device value from the listing
proc direct {instance device quantity} {
    set name "@m.$instance.msky130_fd_pr__$device\[$quantity\]"
    foreach line [split $::listing \n] {
        set line [string trim $line]
        if {[string first "$name = " $line] == 0} {
            return [expr {abs([lindex $line end])}]
        }
    }
    error "ngspice printed no $name"
}

# Gather gm_id and id_w from the table and from ngspice
proc tabled {device} {
    set table [arrtune::gmid::point $device tt 27 0.5 0 0.6 0.6]
    list [dict get $table gm_id] [dict get $table id_w]
}
proc simulated {instance device} {
    if {[catch {
        set gm [direct $instance $device gm]
        set id [direct $instance $device id]
    } message]} {
        return "ngspice: $message"
    }
    list [expr {$gm / $id}] [expr {$id / 2.0}]
}

test ngspice-1.1 {nfet_01v8_lvt table gm_id and id_w are within 1 % of ngspice} -body {
    tabled nfet_01v8_lvt
} -match percent -result [simulated xn nfet_01v8_lvt]

test ngspice-1.2 {pfet_01v8_lvt table gm_id and id_w are within 1 % of ngspice} -body {
    tabled pfet_01v8_lvt
} -match percent -result [simulated xp pfet_01v8_lvt]

removeDirectory ngspice $scratch
finish
