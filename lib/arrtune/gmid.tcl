# gm/ID tables

namespace eval arrtune::gmid {
    variable devices {nfet_01v8_lvt pfet_01v8_lvt}
    variable corners {tt ss ff}
    variable temperatures {-40 27 125}
    variable lengths {0.35 0.5 0.75 1.0 1.5 2.0}
    variable body_biases {0 0.2 0.4}
    variable step 0.025

    # The grid runs to 1.275 V so that the fast corner's 1.26 V lies inside it
    variable points 52
    # Every table device is one 2 um finger; the models are binned in width
    variable width 2.0
    variable columns {l vsb vgs vds id_w gm_id gm_gds ft cgg_w vth cdd_w}
    variable quantities {id_w gm_id gm_gds ft cgg_w vth cdd_w}
    variable probes {id gm gds cgg vth cdd}
    variable folder build/tables
    variable grids
    variable values
}

proc arrtune::gmid::table_name {device corner temperature} {
    return "${device}_${corner}_${temperature}"
}

proc arrtune::gmid::table_file {device corner temperature} {
    variable folder
    return [file join $folder [table_name $device $corner $temperature].tab]
}

# Write the sweep deck of one device, corner and temperature
proc arrtune::gmid::write_deck {path library device corner temperature} {
    variable probes
    variable lengths
    variable body_biases
    variable step
    variable points
    variable width
    set sign [expr {[string match p* $device] ? -1 : 1}]
    set model sky130_fd_pr__$device
    set stop [format %.4f [expr {$sign * $step * ($points - 1)}]]
    set increment [format %.4f [expr {$sign * $step}]]

    set lines [list "* gm/ID sweep of $device at $corner, $temperature C" \
        ".lib $library $corner" ".temp $temperature" \
        "vg g 0 0" "vd d 0 0"]
    foreach vsb $body_biases index {0 1 2} {
        lappend lines "vb$index b$index 0 [expr {-$sign * $vsb}]"
    }
    set vectors {}
    set lindex 0
    foreach l $lengths {
        foreach index {0 1 2} {
            set name xm${lindex}_$index
            lappend lines "$name d g 0 b$index $model w=$width l=$l nf=1"
            foreach quantity $probes {
                lappend vectors "@m.$name.m$model\[$quantity\]"
            }
        }
        incr lindex
    }
    lappend lines ".control" "set num_threads=1" "save [join $vectors]" \
        "dc vg 0 $stop $increment vd 0 $stop $increment" \
        "set wr_singlescale" "wrdata sweep.txt [join $vectors]" "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Turn one sweep output into a table file
proc arrtune::gmid::write_table {sweep path device corner temperature} {
    variable probes
    variable lengths
    variable body_biases
    variable step
    variable points
    variable width
    variable columns
    set pi 3.141592653589793
    set input [open $sweep r]
    set rows [split [string trim [read $input]] \n]
    close $input
    if {[llength $rows] != $points * $points} {
        error "gmid: $sweep has [llength $rows] rows, expected [expr {$points * $points}]"
    }

    # Group the rows by length and body bias
    set output [open $path w]
    puts $output "# arrtune gm/ID table, written by arrtune tables from an ngspice DC sweep"
    puts $output "# device $device corner $corner temperature $temperature width $width"
    puts $output "# [join $columns]"
    set lindex 0
    foreach l $lengths {
        foreach vsb $body_biases index {0 1 2} {
            set first [expr {1 + [llength $probes] * (3 * $lindex + $index)}]
            set row 0
            foreach line $rows {
                set vgs [expr {($row % $points) * $step}]
                set vds [expr {($row / $points) * $step}]
                incr row
                lassign [lrange $line $first [expr {$first + [llength $probes] - 1}]] id gm gds cgg vth cdd
                set id [expr {abs($id)}]
                set gm [expr {abs($gm)}]
                set gds [expr {abs($gds)}]
                set cgg [expr {abs($cgg)}]
                set gm_id [expr {$id > 1e-18 ? $gm / $id : 0.0}]
                set gm_gds [expr {$gds > 1e-18 ? $gm / $gds : 0.0}]
                set ft [expr {$cgg > 1e-24 ? $gm / (2 * $pi * $cgg) : 0.0}]
                puts $output [format "%g %g %.3f %.3f %.6e %.6e %.6e %.6e %.6e %.6e %.6e" \
                    $l $vsb $vgs $vds [expr {$id / $width}] $gm_id $gm_gds $ft \
                    [expr {$cgg / $width}] [expr {abs($vth)}] [expr {abs($cdd) / $width}]]
            }
        }
        incr lindex
    }
    close $output
}

# Generate every table with ngspice
proc arrtune::gmid::generate {} {
    variable devices
    variable corners
    variable temperatures
    variable folder
    set library [arrtune::model_library]
    set start [clock milliseconds]
    file mkdir $folder
    set jobs {}
    foreach device $devices {
        foreach corner $corners {
            foreach temperature $temperatures {
                set name [table_name $device $corner $temperature]
                set run [file normalize [file join $folder run $name]]
                file mkdir $run
                write_deck [file join $run sweep.sp] $library $device $corner $temperature
                lappend jobs [list $run "OMP_NUM_THREADS=1 ngspice -b sweep.sp > sweep.log 2>&1"]
            }
        }
    }
    arrtune::say "tables: [llength $jobs] ngspice sweeps on [arrtune::workers] workers"
    arrtune::run_parallel $jobs

    # Convert the sweeps
    foreach device $devices {
        foreach corner $corners {
            foreach temperature $temperatures {
                set name [table_name $device $corner $temperature]
                set run [file join $folder run $name]
                write_table [file join $run sweep.txt] [table_file $device $corner $temperature] \
                    $device $corner $temperature
            }
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    arrtune::say "tables: [llength $jobs] tables written to $folder in [format %.1f $seconds] s"
    return $seconds
}

# Read a table file into memory
proc arrtune::gmid::read_table {path} {
    variable columns
    variable grids
    variable values
    if {[info exists grids($path)]} {
        return $path
    }
    if {![file readable $path]} {
        error "gmid: table $path is missing"
    }
    set input [open $path r]
    set number 0
    set rows {}
    while {[gets $input line] >= 0} {
        incr number
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        if {![string is list $line] || [llength $line] != [llength $columns] || [catch {
            foreach value $line { expr {double($value)} }
        }]} {
            close $input
            error "gmid: $path line $number is garbled: $line"
        }
        lappend rows $line
    }
    close $input
    if {[llength $rows] == 0} {
        error "gmid: table $path holds no data"
    }

    # Collect the axes
    foreach axis {l vsb vgs vds} position {0 1 2 3} {
        set seen {}
        foreach row $rows {
            dict set seen [format %.4f [lindex $row $position]] 1
        }
        set grid($axis) [lsort -real [dict keys $seen]]
        set size($axis) [llength $grid($axis)]
        set index($axis) {}
        foreach value $grid($axis) position_in_grid [lsort -integer [lsearch -all $grid($axis) *]] {
            dict set index($axis) $value $position_in_grid
        }
    }

    # Place every row on the grid and check that the grid is complete
    set count [expr {$size(l) * $size(vsb) * $size(vgs) * $size(vds)}]
    set flat [lrepeat $count {}]
    foreach row $rows {
        set offset 0
        foreach axis {l vsb vgs vds} position {0 1 2 3} {
            set offset [expr {$offset * $size($axis) + [dict get $index($axis) [format %.4f [lindex $row $position]]]}]
        }
        lset flat $offset [lrange $row 4 end]
    }
    if {[llength $rows] != $count || [lsearch -exact $flat {}] >= 0} {
        error "gmid: table $path has [llength $rows] points, its grid needs $count"
    }
    set grids($path) [array get grid]
    set values($path) $flat
    return $path
}

# Find the two grid points around a value
proc arrtune::gmid::bracket {grid value axis table} {
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "gmid: table [file rootname [file tail $table]]: $axis = $value is outside the table's $low to $high"
    }
    if {[llength $grid] == 1} {
        return [list 0 0 0.0]
    }
    for {set index 1} {$index < [llength $grid] - 1} {incr index} {
        if {$value < [lindex $grid $index]} {
            break
        }
    }
    set left [lindex $grid [expr {$index - 1}]]
    set right [lindex $grid $index]
    set fraction [expr {($value - $left) / ($right - $left)}]
    return [list [expr {$index - 1}] $index [expr {max(0.0, min(1.0, $fraction))}]]
}

# Interpolate every quantity at one point
# Interpolation is linear in L, VSB, VGS and VDS, and never extrapolates.
proc arrtune::gmid::lookup {path l vsb vgs vds} {
    variable grids
    variable values
    variable quantities
    read_table $path
    array set grid $grids($path)
    set bounds {}
    foreach axis {l vsb vgs vds} value [list $l $vsb $vgs $vds] {
        lappend bounds [bracket $grid($axis) $value $axis $path]
    }
    set result [lrepeat [llength $quantities] 0.0]
    foreach corner {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set weight 1.0
        set offset 0
        foreach axis {l vsb vgs vds} bit {8 4 2 1} bound $bounds {
            lassign $bound low high fraction
            set choice [expr {($corner & $bit) != 0}]
            set weight [expr {$weight * ($choice ? $fraction : 1.0 - $fraction)}]
            set offset [expr {$offset * [llength $grid($axis)] + ($choice ? $high : $low)}]
        }
        if {$weight == 0.0} {
            continue
        }
        set next {}
        foreach sum $result value [lindex $values($path) $offset] {
            lappend next [expr {$sum + $weight * $value}]
        }
        set result $next
    }
    set answer {}
    foreach quantity $quantities value $result {
        dict set answer $quantity $value
    }
    return $answer
}

# Look up one device at a corner and temperature
proc arrtune::gmid::point {device corner temperature l vsb vgs vds} {
    return [lookup [table_file $device $corner $temperature] $l $vsb $vgs $vds]
}

# Find the VGS that gives a quantity
proc arrtune::gmid::solve_vgs {path quantity target l vsb vds {low 0.05} {high 1.25}} {
    return [solve $path $quantity $target vgs [list $l $vsb $vds] $low $high]
}

# Find the VDS that gives a quantity
proc arrtune::gmid::solve_vds {path quantity target l vsb vgs {low 0.0} {high 1.25}} {
    return [solve $path $quantity $target vds [list $l $vsb $vgs] $low $high]
}

# Find the voltage on one axis that gives a quantity
# The quantity must be monotonic along the axis over the range searched. Between
# two grid points the interpolated table is linear along the axis, so the root
# is found exactly.
proc arrtune::gmid::solve {path quantity target axis fixed low high} {
    variable grids
    variable quantities
    read_table $path
    set position [lsearch -exact $quantities $quantity]
    set points [list $low]
    foreach value [dict get $grids($path) $axis] {
        if {$value > $low && $value < $high} {
            lappend points $value
        }
    }
    lappend points $high
    set value_at [lambda_value $path $position $axis $fixed]
    set first 0
    set last [expr {[llength $points] - 1}]
    set f_first [expr {[{*}$value_at [lindex $points $first]] - $target}]
    set f_last [expr {[{*}$value_at [lindex $points $last]] - $target}]
    if {$f_first * $f_last > 0} {
        error "gmid: [file rootname [file tail $path]]: $quantity = $target is not reached between [string toupper $axis] $low and $high V at L = [lindex $fixed 0]"
    }
    while {$last - $first > 1} {
        set middle [expr {($first + $last) / 2}]
        set f_middle [expr {[{*}$value_at [lindex $points $middle]] - $target}]
        if {$f_first * $f_middle <= 0} {
            set last $middle
            set f_last $f_middle
        } else {
            set first $middle
            set f_first $f_middle
        }
    }
    set left [lindex $points $first]
    set right [lindex $points $last]
    if {$f_last == $f_first} {
        return $left
    }
    return [expr {$left + ($right - $left) * (0.0 - $f_first) / ($f_last - $f_first)}]
}

# Return a command that gives one quantity along an axis
proc arrtune::gmid::lambda_value {path position axis fixed} {
    lassign $fixed l vsb other
    if {$axis eq "vgs"} {
        return [list apply {{path position l vsb vds vgs} {
            lindex [dict values [arrtune::gmid::lookup $path $l $vsb $vgs $vds]] $position
        }} $path $position $l $vsb $other]
    }
    return [list apply {{path position l vsb vgs vds} {
        lindex [dict values [arrtune::gmid::lookup $path $l $vsb $vgs $vds]] $position
    }} $path $position $l $vsb $other]
}
