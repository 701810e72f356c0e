# Device voltage stress

source [file join [file dirname [info script]] setup.tcl]

set stress [file join $cases stress]

# Check one case of the single switch, its bulk on ground
proc single {waveform} {
    arrtune::stress::check [file join $::stress one.spice] one xdut {d g s 0} \
        [file join $::stress $waveform]
}

# Keep the fields of a result that the tests compare
proc summary {result} {
    list [dict get $result device] [dict get $result pair] \
        [format %.4f [dict get $result volts]] [format %.3f [expr {1e9 * [dict get $result time]}]] \
        [llength [dict get $result over]]
}

# Limit on each terminal pair
test stress-1.1 {gate to source at 1.33 V is over the limit} -body {
    summary [single gs_133.txt]
} -result {xdut.xm1 gs 1.3300 1.500 1}

test stress-1.2 {gate to source at 1.31 V passes} -body {
    summary [single gs_131.txt]
} -result {xdut.xm1 gs 1.3100 1.500 0}

test stress-1.3 {gate to drain at 1.33 V is over the limit} -body {
    summary [single gd_133.txt]
} -result {xdut.xm1 gd 1.3300 2.500 1}

test stress-1.4 {gate to drain at 1.31 V passes} -body {
    summary [single gd_131.txt]
} -result {xdut.xm1 gd 1.3100 2.500 0}

test stress-1.5 {drain to source at 1.33 V is over the limit} -body {
    summary [single ds_133.txt]
} -result {xdut.xm1 ds 1.3300 2.000 1}

test stress-1.6 {drain to source at 1.31 V passes} -body {
    summary [single ds_131.txt]
} -result {xdut.xm1 ds 1.3100 2.000 0}

test stress-1.7 {a negative voltage counts by its magnitude} -body {
    summary [single negative.txt]
} -result {xdut.xm1 ds 1.3500 2.000 1}

test stress-1.8 {a limit given by the caller replaces 1.32 V} -body {
    set result [arrtune::stress::check [file join $stress one.spice] one xdut {d g s 0} \
        [file join $stress gs_131.txt] 1.30]
    list [dict get $result limit] [llength [dict get $result over]]
} -result {1.3 1}

# Worst of two devices
proc pair {waveform} {
    set result [arrtune::stress::check [file join $::stress two.spice] two xdut {d1 d2 g 0} \
        [file join $::stress $waveform]]
    list [summary $result] [lmap entry [dict get $result over] {
        format "%s %.2f" [dict get $entry device] [dict get $entry volts]
    }]
}

test stress-2.1 {the first device is the worse of two over the limit} -body {
    pair two_first.txt
} -result {{xdut.xm1 ds 1.4000 1.000 2} {{xdut.xm1 1.40} {xdut.xm2 1.35}}}

test stress-2.2 {the second device is the worse of two over the limit} -body {
    pair two_second.txt
} -result {{xdut.xm2 ds 1.4000 2.000 2} {{xdut.xm2 1.40} {xdut.xm1 1.35}}}

# Flattening
set hierarchy [file join $stress hierarchy.spice]

test stress-3.1 {two levels of subcircuits flatten to ngspice names} -body {
    join [arrtune::stress::devices $hierarchy frontend XDUT {VDD VSS INP OUTP CLK}] \n
} -result {xdut.xsw.xcore.xm1 inp clk xdut.xsw.xcore.fn vss
xdut.xsw.xcore.mn2 xdut.xsw.xcore.fn clk xdut.xsw.mid 0
xdut.xsw.xmp xdut.xsw.mid clk outp vdd
xdut.xm3 outp clk vss vss}

test stress-3.2 {the vectors are every device terminal but ground} -body {
    arrtune::stress::vectors $hierarchy frontend xdut {vdd 0 inp outp clk}
} -result {v(clk) v(inp) v(outp) v(vdd) v(xdut.xsw.mid) v(xdut.xsw.xcore.fn)}

test stress-3.3 {a device on internal nodes is judged from columns named without v()} -body {
    summary [arrtune::stress::check $hierarchy frontend xdut {vdd gnd inp outp clk} \
        [file join $stress hierarchy.txt]]
} -result {xdut.xsw.xcore.xm1 ds 1.4000 3.000 1}

test stress-3.4 {an unknown subcircuit fails} -body {
    arrtune::stress::vectors [file join $stress unknown.spice] top xdut {a b}
} -returnCodes error -match glob -result {stress: *unknown.spice:4: unknown subcircuit dsm_nothere in Xmissing}

test stress-3.5 {an unknown cell fails} -body {
    arrtune::stress::vectors $hierarchy dsm_frontend xdut {a b c d e}
} -returnCodes error -match glob -result {stress: *hierarchy.spice holds no subcircuit dsm_frontend}

test stress-3.6 {a port map of the wrong length fails} -body {
    arrtune::stress::vectors $hierarchy frontend xdut {vdd 0 inp outp}
} -returnCodes error -result {stress: frontend has 5 ports, but 4 nodes were given}

test stress-3.7 {an instance with too few nodes fails} -body {
    arrtune::stress::vectors [file join $stress ports.spice] outer xdut {a b}
} -returnCodes error -match glob -result {stress: *ports.spice:6: inner has 3 ports, X1 gives 2}

test stress-3.8 {a missing netlist fails} -body {
    arrtune::stress::vectors [file join $stress nothere.spice] one xdut {d g s 0}
} -returnCodes error -match glob -result {stress: netlist *nothere.spice is missing}

# Waveform input
test stress-4.1 {a missing waveform fails} -body {
    single nothere.txt
} -returnCodes error -match glob -result {stress: waveform *nothere.txt is missing}

test stress-4.2 {an empty waveform fails} -body {
    single empty.txt
} -returnCodes error -match glob -result {stress: *empty.txt:1: empty, no header line}

test stress-4.3 {a row with a field missing fails} -body {
    single short_row.txt
} -returnCodes error -match glob -result {stress: *short_row.txt:3: 3 fields, the header names 4}

test stress-4.4 {a field that is not a number fails} -body {
    single word.txt
} -returnCodes error -match glob -result {stress: *word.txt:4: 'nan' is not a number}

test stress-4.5 {a node that the waveform lacks fails} -body {
    single no_gate.txt
} -returnCodes error -match glob -result {stress: *no_gate.txt:1: no column of node g}

test stress-4.6 {a table written without wr_singlescale fails} -body {
    single two_scales.txt
} -returnCodes error -match glob -result {stress: *two_scales.txt:1: column time appears twice*}

test stress-4.7 {a header with no rows fails} -setup {
    set path [makeFile " time            v(d)            v(g)            v(s)" header_only.txt]
} -body {
    arrtune::stress::check [file join $stress one.spice] one xdut {d g s 0} $path
} -cleanup {
    removeFile header_only.txt
} -returnCodes error -match glob -result {stress: *header_only.txt:2: no rows after the header}

# Report
test stress-5.1 {the report lists every device over the limit and fails} -body {
    arrtune::stress::report [arrtune::stress::check [file join $stress two.spice] two xdut \
        {d1 d2 g 0} [file join $stress two_second.txt]]
} -returnCodes error -output {arrtune: stress: over 1.32 V: xdut.xm2 ds 1.4000 V at 2.000 ns
arrtune: stress: over 1.32 V: xdut.xm1 ds 1.3500 V at 1.000 ns
arrtune: stress: worst of 2 devices: xdut.xm2 ds 1.4000 V at 2.000 ns
} -result {stress: 2 device(s) over 1.32 V, worst xdut.xm2 ds 1.4000 V at 2.000 ns}

test stress-5.2 {the report of a passing record names the worst device} -body {
    arrtune::stress::report [single ds_131.txt]
} -output {arrtune: stress: worst of 1 devices: xdut.xm1 ds 1.3100 V at 2.000 ns
} -result {}

# Against ngspice
# Run a pulse of 1.4 V onto the drain of a device inside a subcircuit, with
# its gate at 0.3 V so that it stays off and its drain follows the port.
set folder [makeDirectory stress $scratch]
set netlist [file join $stress held.spice]
set ports {d g 0 0}
set waveform [file join $folder held.txt]
set deck [file join $folder held.sp]
set channel [open $deck w]
puts $channel [join [list \
    "* stress check against ngspice" \
    ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
    ".temp 27" \
    ".include $netlist" \
    "vd d 0 pulse(0 1.4 1n 0.5n 0.5n 3n 10n)" \
    "vg g 0 0.3" \
    "xdut d g 0 0 held" \
    ".control" \
    "set num_threads=1" \
    "set wr_vecnames" \
    "set wr_singlescale" \
    "tran 0.05n 6n" \
    "wrdata $waveform [arrtune::stress::vectors $netlist held xdut $ports]" \
    "quit" \
    ".endc" \
    ".end"] \n]
close $channel
arrtune::check::spiceinit $folder

puts "stress: running ngspice on $deck"
flush stdout
if {[catch {exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b held.sp" 2>@1} listing]} {
    puts "stress: ngspice stopped with an error: [lindex [split $listing \n] end]"
}

test stress-6.1 {a drain pulse of 1.4 V in ngspice comes back within 1 mV} -body {
    set result [arrtune::stress::check $netlist held xdut $ports $waveform]
    set volts [dict get $result volts]
    set time [expr {1e9 * [dict get $result time]}]
    list [dict get $result device] [dict get $result pair] [expr {abs($volts - 1.4) < 1e-3}] \
        [expr {$time >= 1.5 && $time <= 4.5}] [llength [dict get $result over]]
} -result {xdut.xm1 ds 1 1 1}

removeDirectory stress $scratch
finish
