# Device voltage stress

source [file join [file dirname [info script]] setup.tcl]

set stress [file join $cases stress]

# Judge the tables at the output step of the settling bench
set step 1e-10

# Check one case of the single switch, its bulk on ground
proc single {waveform stop} {
    arrtune::stress::check [file join $::stress one.spice] one xdut {d g s 0} \
        [file join $::stress $waveform] $stop $::step
}

# Keep the fields of a result that the tests compare
proc summary {result} {
    list [dict get $result device] [dict get $result pair] \
        [format %.4f [dict get $result volts]] [format %.3f [expr {1e9 * [dict get $result time]}]] \
        [llength [dict get $result over]]
}

# Limit on each terminal pair
test stress-1.1 {gate to source at 1.33 V is over the limit} -body {
    summary [single gs_133.txt 3e-9]
} -result {xdut.xm1 gs 1.3300 1.500 1}

test stress-1.2 {gate to source at 1.31 V passes} -body {
    summary [single gs_131.txt 3e-9]
} -result {xdut.xm1 gs 1.3100 1.500 0}

test stress-1.3 {gate to drain at 1.33 V is over the limit} -body {
    summary [single gd_133.txt 3e-9]
} -result {xdut.xm1 gd 1.3300 2.500 1}

test stress-1.4 {gate to drain at 1.31 V passes} -body {
    summary [single gd_131.txt 3e-9]
} -result {xdut.xm1 gd 1.3100 2.500 0}

test stress-1.5 {drain to source at 1.33 V is over the limit} -body {
    summary [single ds_133.txt 2e-9]
} -result {xdut.xm1 ds 1.3300 2.000 1}

test stress-1.6 {drain to source at 1.31 V passes} -body {
    summary [single ds_131.txt 2e-9]
} -result {xdut.xm1 ds 1.3100 2.000 0}

test stress-1.7 {a negative voltage counts by its magnitude} -body {
    summary [single negative.txt 3e-9]
} -result {xdut.xm1 ds 1.3500 2.000 1}

test stress-1.8 {a limit given by the caller replaces 1.32 V} -body {
    set result [arrtune::stress::check [file join $stress one.spice] one xdut {d g s 0} \
        [file join $stress gs_131.txt] 3e-9 $step 1.30]
    list [dict get $result limit] [llength [dict get $result over]]
} -result {1.3 1}

# Worst of two devices
proc pair {waveform} {
    set result [arrtune::stress::check [file join $::stress two.spice] two xdut {d1 d2 g 0} \
        [file join $::stress $waveform] 2e-9 $::step]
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
        [file join $stress hierarchy.txt] 4e-9 $step]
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
    single nothere.txt 2e-9
} -returnCodes error -match glob -result {stress: waveform *nothere.txt is missing}

test stress-4.2 {an empty waveform fails} -body {
    single empty.txt 2e-9
} -returnCodes error -match glob -result {stress: *empty.txt:1: empty, no header line}

test stress-4.3 {a row with a field missing fails} -body {
    single short_row.txt 2e-9
} -returnCodes error -match glob -result {stress: *short_row.txt:3: 3 fields, the header names 4}

test stress-4.4 {a field that is not a number fails} -body {
    single word.txt 2e-9
} -returnCodes error -match glob -result {stress: *word.txt:4: 'nan' is not a number}

test stress-4.5 {a node that the waveform lacks fails} -body {
    single no_gate.txt 2e-9
} -returnCodes error -match glob -result {stress: *no_gate.txt:1: no column of node g}

test stress-4.6 {a table written without wr_singlescale fails} -body {
    single two_scales.txt 1e-9
} -returnCodes error -match glob -result {stress: *two_scales.txt:1: column time appears twice*}

test stress-4.7 {a header with no rows fails} -setup {
    set path [makeFile " time            v(d)            v(g)            v(s)" header_only.txt]
} -body {
    arrtune::stress::check [file join $stress one.spice] one xdut {d g s 0} $path 2e-9 $step
} -cleanup {
    removeFile header_only.txt
} -returnCodes error -match glob -result {stress: *header_only.txt:2: no rows after the header}

# Report
test stress-5.1 {the report lists every device over the limit and fails} -body {
    arrtune::stress::report [arrtune::stress::check [file join $stress two.spice] two xdut \
        {d1 d2 g 0} [file join $stress two_second.txt] 2e-9 $step]
} -returnCodes error -output {arrtune: stress: over 1.32 V: xdut.xm2 ds 1.4000 V at 2.000 ns
arrtune: stress: over 1.32 V: xdut.xm1 ds 1.3500 V at 1.000 ns
arrtune: stress: worst of 2 devices: xdut.xm2 ds 1.4000 V at 2.000 ns
} -result {stress: 2 device(s) over 1.32 V, worst xdut.xm2 ds 1.4000 V at 2.000 ns}

test stress-5.2 {the report of a passing record names the worst device} -body {
    arrtune::stress::report [single ds_131.txt 2e-9]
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
set held_text [join [list \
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
set channel [open $deck w]
puts $channel $held_text
close $channel
arrtune::check::spiceinit $folder

puts "stress: running ngspice on $deck"
flush stdout
if {[catch {exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b held.sp" 2>@1} listing]} {
    puts "stress: ngspice stopped with an error: [lindex [split $listing \n] end]"
}

test stress-6.1 {a drain pulse of 1.4 V in ngspice comes back within 1 mV} -body {
    lassign [arrtune::stress::window $held_text $deck] held_stop held_step
    set result [arrtune::stress::check $netlist held xdut $ports $waveform $held_stop $held_step]
    set volts [dict get $result volts]
    set time [expr {1e9 * [dict get $result time]}]
    list [dict get $result device] [dict get $result pair] [expr {abs($volts - 1.4) < 1e-3}] \
        [expr {$time >= 1.5 && $time <= 4.5}] [llength [dict get $result over]]
} -result {xdut.xm1 ds 1 1 1}

# Tables cut short
# Write the header and the first rows of a committed table, leaving out a column if one is named
proc cut_table {source name rows {column ""}} {
    set channel [open [file join $::stress $source]]
    set lines [lrange [split [string trimright [read $channel] \n] \n] 0 $rows]
    close $channel
    if {$column ne ""} {
        set index [lsearch -exact [lindex $lines 0] $column]
        if {$index < 0} {
            error "cut_table: $source has no column $column"
        }
        set lines [lmap line $lines {join [lreplace $line $index $index] "  "}]
    }
    makeFile [join $lines \n] $name
}

test stress-7.1 {a table cut after its first row fails} -setup {
    set path [cut_table gs_131.txt first_row.txt 1]
} -body {
    single $path 3e-9
} -cleanup {
    removeFile first_row.txt
} -returnCodes error -match glob -result {stress: *first_row.txt:2: the table ends at 0.000 ns, more than a step of 0.100 ns short of the stop time 3.000 ns}

test stress-7.2 {a table cut at half the window fails} -setup {
    set path [cut_table hierarchy.txt half.txt 3]
} -body {
    arrtune::stress::check $hierarchy frontend xdut {vdd gnd inp outp clk} $path 4e-9 $step
} -cleanup {
    removeFile half.txt
} -returnCodes error -match glob -result {stress: *half.txt:4: the table ends at 2.000 ns, more than a step of 0.100 ns short of the stop time 4.000 ns}

test stress-7.3 {a table that lacks the column of an inner node fails} -setup {
    set path [cut_table hierarchy.txt no_mid.txt 5 xdut.xsw.mid]
} -body {
    arrtune::stress::check $hierarchy frontend xdut {vdd gnd inp outp clk} $path 4e-9 $step
} -cleanup {
    removeFile no_mid.txt
} -returnCodes error -match glob -result {stress: *no_mid.txt:1: no column of node xdut.xsw.mid}

test stress-7.4 {a table that ends inside one step of the stop time passes, one past it fails} -body {
    set inside [summary [single gs_131.txt 3.09e-9]]
    set code [catch {single gs_131.txt 3.11e-9} message]
    list $inside $code [string match {*gs_131.txt:4: the table ends at 3.000 ns, more than a step of 0.100 ns short of the stop time 3.110 ns} $message]
} -result {{xdut.xm1 gs 1.3100 1.500 0} 1 1}

test stress-7.5 {a garbled number in a row fails} -setup {
    set channel [open [file join $stress gs_131.txt]]
    set text [read $channel]
    close $channel
    set path [makeFile [string trimright [string map {6.55000000e-01 6.55.00000e-01} $text] \n] garbled_number.txt]
} -body {
    single $path 3e-9
} -cleanup {
    removeFile garbled_number.txt
} -returnCodes error -match glob -result {stress: *garbled_number.txt:3: '6.55.00000e-01' is not a number}

test stress-7.6 {a stop time or step that is not a positive time fails} -body {
    list [catch {single gs_131.txt 3n} first] $first [catch {single gs_131.txt 0} second] $second \
        [catch {arrtune::stress::check [file join $stress one.spice] one xdut {d g s 0} \
            [file join $stress gs_131.txt] 3e-9 -1e-10} third] $third
} -result {1 {stress: stop time '3n' is not a positive time} 1 {stress: stop time '0' is not a positive time} 1 {stress: output step '-1e-10' is not a positive time}}

# Window of the deck
test stress-8.1 {the short window of the settling bench ends at 144.25 ns at a step of 0.1 ns} -body {
    set channel [open benches/settling.sp]
    set text [read $channel]
    close $channel
    set text [string range $text 0 [string first "\n* long window" $text]]
    arrtune::stress::window $text benches/settling.sp
} -match close -result {1.4425e-07 1e-10}

test stress-8.2 {the whole settling bench has two tran lines and fails} -body {
    set channel [open benches/settling.sp]
    set text [read $channel]
    close $channel
    arrtune::stress::window $text benches/settling.sp
} -returnCodes error -result {stress: benches/settling.sp has 2 tran lines in the window that is run, one is needed}

test stress-8.3 {a deck with no tran line fails} -body {
    arrtune::stress::window "* no transient\n.control\nop\n.endc" deck.sp
} -returnCodes error -result {stress: deck.sp has 0 tran lines in the window that is run, one is needed}

test stress-8.4 {a tran line that does not read fails} -body {
    arrtune::stress::window ".control\ntran 0.1n {stop}\n.endc" deck.sp
} -returnCodes error -result {stress: deck.sp: 'tran 0.1n {stop}' does not read: arrtune: '{stop}' is not a number}

test stress-8.5 {a .tran line in the netlist reads as well} -body {
    arrtune::stress::window "* deck\n.tran 50p 6n\n" deck.sp
} -match close -result {6e-09 5e-11}

removeDirectory stress $scratch
finish
