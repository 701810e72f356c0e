# Front-end noise

source [file join [file dirname [info script]] setup.tcl]

set noise [file join $cases noise]

# Corners of a limits file
test noise-1.1 {the specification gives tt, ss and ff with their supply and temperature} -body {
    lmap corner [arrtune::noise::corners signoff/dsm.limits.toml] {
        dict values $corner
    }
} -result {{tt tt 1.2 27} {ss ss 1.14 -40} {ff ff 1.26 125}}

test noise-1.2 {other tables, comments and other keys of a corner are passed over} -body {
    arrtune::noise::corners [file join $noise corners.toml]
} -result {{name tt process tt vdd 1.2 temp 27} {name slow_cold process ss vdd 1.14 temp -40}}

test noise-1.3 {a corner without its temperature fails} -body {
    arrtune::noise::corners [file join $noise no_temp.toml]
} -returnCodes error -match glob -result {noise: *no_temp.toml:8: the corner gives no temp}

test noise-1.4 {a supply with its unit fails} -body {
    arrtune::noise::corners [file join $noise vdd_unit.toml]
} -returnCodes error -match glob -result {noise: *vdd_unit.toml:5: vdd = 1.2V is not a number}

test noise-1.5 {a name without quotes fails} -body {
    arrtune::noise::corners [file join $noise bare_name.toml]
} -returnCodes error -match glob -result {noise: *bare_name.toml:3: name = tt is not a quoted word}

test noise-1.6 {a key given twice in one corner fails} -body {
    arrtune::noise::corners [file join $noise twice.toml]
} -returnCodes error -match glob -result {noise: *twice.toml:6: vdd is given twice in one corner}

test noise-1.7 {a line that is no key and value fails} -body {
    arrtune::noise::corners [file join $noise unread.toml]
} -returnCodes error -match glob -result {noise: *unread.toml:5: unread line in a corner: vdd 1.2}

test noise-1.8 {a file without corners fails} -body {
    arrtune::noise::corners [file join $noise no_corner.toml]
} -returnCodes error -match glob -result {noise: *no_corner.toml has no \[\[corner\]\]}

test noise-1.9 {a missing limits file fails} -body {
    arrtune::noise::corners [file join $noise nothere.toml]
} -returnCodes error -match glob -result {noise: limits file *nothere.toml is missing}

# Figures of one run
set channel [open [file join $noise printed.txt]]
set printed [read $channel]
close $channel

# Read the run's figures with one line changed
proc printed_with {line replacement} {
    set index [string first $line $::printed]
    if {$index < 0} {
        error "test: printed.txt has no line '$line'"
    }
    arrtune::noise::figures [string replace $::printed $index [expr {$index + [string length $line] - 1}] $replacement]
}

test noise-2.1 {the six figures of a run are read} -body {
    arrtune::noise::figures $printed
} -result {white_p1_uv 156.957 white_p2_uv 208.787 white_inband_uv 23.08739 flicker_uv 6.30158 flicker_k 2.639262e-12 input_noise_uv 23.93193}

test noise-2.2 {a missing figure fails} -body {
    printed_with "flicker_k = 2.639262e-12" ""
} -returnCodes error -result {noise: the run printed no flicker_k}

test noise-2.3 {NaN fails} -body {
    printed_with "white_p2_uv = 2.087870e+02" "white_p2_uv = nan"
} -returnCodes error -result {noise: white_p2_uv = nan is not a number}

test noise-2.4 {a complex value fails} -body {
    printed_with "flicker_uv = 6.301580e+00" "flicker_uv = 0.000000e+00,1.245936e+02"
} -returnCodes error -result {noise: flicker_uv = 0.000000e+00,1.245936e+02 is not a number}

test noise-2.5 {a figure of zero fails} -body {
    printed_with "white_p1_uv = 1.569570e+02" "white_p1_uv = 0.000000e+00"
} -returnCodes error -result {noise: white_p1_uv = 0.000000e+00 is not above zero}

test noise-2.6 {a figure just above zero is read} -body {
    dict get [printed_with "white_p1_uv = 1.569570e+02" "white_p1_uv = 1e-30"] white_p1_uv
} -result 1e-30

test noise-2.7 {a negative flicker coefficient fails} -body {
    printed_with "flicker_k = 2.639262e-12" "flicker_k = -2.639262e-12"
} -returnCodes error -result {noise: flicker_k = -2.639262e-12 is not above zero}

test noise-2.8 {an ngspice error fails the run} -body {
    printed_with "cycles = 0" "Error: measure  bandwidth_p2  when(WHEN) : out of interval"
} -returnCodes error -result {noise: ngspice reported: Error: measure  bandwidth_p2  when(WHEN) : out of interval}

test noise-2.9 {a figure printed twice fails} -body {
    printed_with "cycles = 0" "input_noise_uv = 2.5e+01"
} -returnCodes error -result {noise: the run printed input_noise_uv more than once}

# Figures of a corner file
set corner_file [file join $noise tt.tcl]
set channel [open $corner_file]
set corner_text [read $channel]
close $channel

# Read the corner file with one line changed
proc corner_with {line replacement} {
    set index [string first $line $::corner_text]
    if {$index < 0} {
        error "test: tt.tcl has no line '$line'"
    }
    set path [makeFile [string replace $::corner_text $index [expr {$index + [string length $line] - 1}] $replacement] changed.tcl]
    try {
        arrtune::noise::read_figures $path
    } finally {
        removeFile changed.tcl
    }
}

test noise-3.1 {a corner file is read} -body {
    arrtune::noise::read_figures $corner_file
} -result {netlist build/netlist/dsm_frontend.spice white_p1_v 0.000156957 white_p2_v 0.000208787 white_v 0.000261204 flicker_k_v2 2.63926e-12 white_inband_uv 23.0874 flicker_uv 6.30158 input_noise_uv 23.9319}

test noise-3.2 {a written file reads back} -body {
    set path [file join [temporaryDirectory] written.tcl]
    set values [arrtune::noise::convert [arrtune::noise::figures $printed]]
    arrtune::noise::write $path {name ss process ss vdd 1.14 temp -40} build/netlist/dsm_frontend.spice $values
    set read [arrtune::noise::read_figures $path]
    file delete $path
    list [dict get $read netlist] [expr {[dict get $read white_v] / [dict get $values white_v]}] \
        [dict get $read flicker_k_v2]
} -match glob -result {build/netlist/dsm_frontend.spice 1.0* 2.63926e-12}

test noise-3.3 {a missing corner file fails} -body {
    arrtune::noise::read_figures [file join $noise nothere.tcl]
} -returnCodes error -match glob -result {noise: figures file *nothere.tcl is missing; run arrtune noise first}

test noise-3.4 {a missing figure fails} -body {
    corner_with "set noise(flicker_k_v2) 2.63926e-12" ""
} -returnCodes error -match glob -result {noise: *changed.tcl has no flicker_k_v2}

test noise-3.5 {a garbled value fails} -body {
    corner_with "set noise(white_v) 0.000261204" "set noise(white_v) 0.000261204x"
} -returnCodes error -match glob -result {noise: *changed.tcl: white_v '0.000261204x' is not a number}

test noise-3.6 {a figure of zero fails} -body {
    corner_with "set noise(white_p2_v) 0.000208787" "set noise(white_p2_v) 0"
} -returnCodes error -match glob -result {noise: *changed.tcl: white_p2_v 0 is not above zero}

test noise-3.7 {a figure just above zero is read} -body {
    dict get [corner_with "set noise(white_p2_v) 0.000208787" "set noise(white_p2_v) 1e-30"] white_p2_v
} -result 1e-30

test noise-3.8 {a file that is not Tcl fails} -body {
    corner_with "set noise(flicker_uv) 6.30158" "set noise(flicker_uv) \{6.30158"
} -returnCodes error -match glob -result {noise: *changed.tcl does not read: missing close-brace}

test noise-3.9 {a file without its netlist fails} -body {
    corner_with "set noise(netlist) build/netlist/dsm_frontend.spice" ""
} -returnCodes error -match glob -result {noise: *changed.tcl names no netlist}

test noise-3.10 {an empty netlist name fails} -body {
    corner_with "set noise(netlist) build/netlist/dsm_frontend.spice" "set noise(netlist) {}"
} -returnCodes error -match glob -result {noise: *changed.tcl names no netlist}

# Against ngspice, on the schematic
set schematic build/netlist/dsm_frontend.spice
set folder [file join [temporaryDirectory] noise]
puts "noise: running the bench at every corner of the specification on $schematic"
flush stdout
set failure [catch {arrtune::noise::run $schematic $folder} results]
if {$failure} {
    puts "noise: the runs failed: $results"
}

test noise-4.1 {every corner ran and wrote its file from the schematic} -body {
    lmap name {tt ss ff} {
        dict get [arrtune::noise::read_figures [file join $folder $name.tcl]] netlist
    }
} -result [lrepeat 3 $schematic]

# kT/C by hand, tt, 27 C
# Cs1 is 5 units of 53.045 fF, 265.2 fF a side, and kT is 1.380649e-23 x
# 300.15 = 4.1440e-21 J. Both sides held differentially give 2kT/Cs1 =
# 3.1252e-8 V2 (176.8 uV rms). A one-pole network integrated to ten times its
# bandwidth keeps atan(10) / (pi/2) = 93.65 % of that, 2.9269e-8 V2 (171.1 uV).
# The junctions of the switches on both plates add capacitance across Cs1,
# which lowers the simulated figure.
set hand [expr {2.0 * 1.380649e-23 * 300.15 / (5 * 53.045e-15)}]
set kept [expr {atan(10.0) / (acos(-1.0) / 2.0)}]
if {!$failure} {
    set tt [arrtune::noise::read_figures [file join $folder tt.tcl]]
    set white_p1 [expr {[dict get $tt white_p1_v] ** 2}]
    set white [expr {[dict get $tt white_v] ** 2}]
    puts [format "noise: tt white p1 %.4g V2, %.3f of 2kT/Cs1 and %.3f of the part kept to ten times the bandwidth" \
        $white_p1 [expr {$white_p1 / $hand}] [expr {$white_p1 / ($hand * $kept)}]]
    puts [format "noise: tt white p1 and p2 %.4g V2, %.3f of 4kT/Cs1" $white [expr {$white / (2.0 * $hand)}]]
    flush stdout
}

test noise-4.2 {white p1 at tt, 27 C is within 15 % of the hand figure in uV rms} -body {
    set tt [arrtune::noise::read_figures [file join $folder tt.tcl]]
    set ratio [expr {[dict get $tt white_p1_v] / sqrt($hand * $kept)}]
    list [expr {$ratio > 0.85 && $ratio < 1.15}] [format %.3f $ratio]
} -match glob -result {1 *}

miss noise-4.3 {white p1 at tt, 27 C is within 15 % of the hand figure in V2} -body {
    set tt [arrtune::noise::read_figures [file join $folder tt.tcl]]
    set ratio [expr {[dict get $tt white_p1_v] ** 2 / ($hand * $kept)}]
    list [expr {$ratio > 0.85 && $ratio < 1.15}] [format %.3f $ratio]
} -match glob -result {1 *}

# DC paths ten times stronger
# The bench's inductors are raised from 1e13 to 1e14 H at tt, 27 C; the
# in-band figures must stay within 0.1 %.
set bench [file join [temporaryDirectory] noise_ldc.sp]
set channel [open benches/noise.sp]
set text [read $channel]
close $channel
set stronger [string map {".param ldc=1e13\n" ".param ldc=1e14\n"} $text]
set channel [open $bench w]
puts -nonewline $channel $stronger
close $channel
puts "noise: running the bench at tt, 27 C with 1e14 H in the DC paths"
flush stdout
set ldc_failure [catch {
    set deck [arrtune::check::bench_deck $bench $schematic [file join $folder ldc] tt 27 1.2]
    arrtune::noise::figures [arrtune::check::run_deck $deck input_noise_uv]
} stronger_figures]

test noise-4.4 {the bench sets its DC paths with ldc} -body {
    expr {$stronger ne $text}
} -result 1

test noise-4.5 {the in-band figures move by less than 0.1 % with 1e14 H} -body {
    if {$ldc_failure} {
        error $stronger_figures
    }
    set tt [arrtune::noise::read_figures [file join $folder tt.tcl]]
    lmap name {white_inband_uv flicker_uv input_noise_uv} {
        set ratio [expr {[dict get $stronger_figures $name] / [dict get $tt $name]}]
        puts [format "noise: %s %.6g with 1e14 H, %.6g with 1e13 H" $name \
            [dict get $stronger_figures $name] [dict get $tt $name]]
        expr {abs($ratio - 1.0) < 1e-3}
    }
} -result {1 1 1}

file delete -force $folder $bench
finish
