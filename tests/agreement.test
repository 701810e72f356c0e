# Predicted against simulated OTA figures

source [file join [file dirname [info script]] setup.tcl]

# Limit of agreement
test agreement-1.1 {a prediction 14 % above the simulation agrees} -body {
    arrtune::check::agrees 114.0 100.0
} -result 1

test agreement-1.2 {a prediction 16 % above the simulation does not agree} -body {
    arrtune::check::agrees 116.0 100.0
} -result 0

test agreement-1.3 {a prediction 14 % below the simulation agrees} -body {
    arrtune::check::agrees 86.0 100.0
} -result 1

test agreement-1.4 {a prediction 16 % below the simulation does not agree} -body {
    arrtune::check::agrees 84.0 100.0
} -result 0

test agreement-1.5 {the share is taken of the simulated value, not the predicted one} -body {
    list [arrtune::check::agrees 100.0 86.0] [arrtune::check::agrees 100.0 87.5]
} -result {0 1}

test agreement-1.6 {a garbled figure fails} -body {
    arrtune::check::agrees 1.0e x
} -returnCodes error -match glob -result {check: '*' is not a number}

test agreement-1.7 {a zero simulated value fails} -body {
    arrtune::check::agrees 1.0 0.0
} -returnCodes error -result {check: the simulated value is zero}

# Units of agreement
test agreement-1.8 {a gain 6.02 dB above the simulation, a factor of 2 in V/V, does not agree} -body {
    arrtune::check::figure_agrees gain_db 64.92 58.90
} -result 0

test agreement-1.9 {a gain of 57.0 dB against 58.9 dB, 20 % low in V/V, does not agree} -body {
    arrtune::check::figure_agrees gain_db 57.0 58.9
} -result 0

test agreement-1.10 {a gain of 58.5 dB against 58.9 dB, 4.5 % low in V/V, agrees} -body {
    arrtune::check::figure_agrees gain_db 58.5 58.9
} -result 1

test agreement-1.11 {a gain just past 15 % in V/V fails in both directions} -body {
    set above [expr {58.9 + 20.0 * log10(1.151)}]
    set below [expr {58.9 + 20.0 * log10(0.849)}]
    list [arrtune::check::figure_agrees gain_db $above 58.9] [arrtune::check::figure_agrees gain_db $below 58.9]
} -result {0 0}

test agreement-1.12 {gm and SQNR are judged as they are given} -body {
    list [arrtune::check::figure_agrees gm_us 114.0 100.0] [arrtune::check::figure_agrees sqnr_db 69.0 82.0]
} -result {1 0}

test agreement-1.13 {a garbled gain fails} -body {
    arrtune::check::figure_agrees gain_db 57.x 58.9
} -returnCodes error -result {check: '57.x' is not a number}

test agreement-1.14 {a missing gain fails} -body {
    arrtune::check::figure_agrees gain_db "" 58.9
} -returnCodes error -result {check: '' is not a number}

test agreement-1.15 {a figure with no known unit fails} -body {
    arrtune::check::figure_agrees phase_deg 70.0 71.0
} -returnCodes error -result {check: no unit of agreement is known for phase_deg}

# Reading of an ngspice log
test agreement-2.1 {figures are read from name = number lines} -body {
    arrtune::check::figures "dc_gain_db          =  5.890206e+01 at= 1e1\ngm_us = 197.1" {dc_gain_db gm_us}
} -result {dc_gain_db 5.890206e+01 gm_us 197.1}

test agreement-2.2 {a missing figure fails} -body {
    arrtune::check::figures "gm_us = 197.1" {dc_gain_db gm_us}
} -returnCodes error -result {check: the simulation printed no value of dc_gain_db}

test agreement-2.3 {a garbled figure fails} -body {
    arrtune::check::figures "dc_gain_db = failed\ngm_us = 197.1" {dc_gain_db gm_us}
} -returnCodes error -result {check: the simulation printed no value of dc_gain_db}

# Corner lines of the decks
test agreement-2.4 {a corner writes the kit's section as includes, resistors and capacitors nominal} -body {
    set lines [arrtune::check::corner_lines ss -40 1.14]
    list [regexp -all {\.lib} $lines] \
        [regexp -all -line {^\.include .*/continuous/parameters_fet_ss\.spice$} $lines] \
        [regexp -all -line {^\.include .*/continuous/parameters_(res|cap)_nom\.spice$} $lines] \
        [regexp -all -line {^\.include .*/rescap/res_typical__cap_typical(__lin)?\.spice$} $lines] \
        [regexp -all -line {^\.param MC_MM_SWITCH=0$} $lines] [lrange [split $lines \n] end-1 end]
} -result {0 1 2 2 1 {{.temp -40} {.param vdd=1.14}}}

test agreement-2.5 {sign-off's ss corner takes the fets at ss and resistors and capacitors high} -body {
    set lines [arrtune::check::corner_lines ss -40 1.14 high]
    list [regexp -all -line {^\.include .*/continuous/parameters_fet_ss\.spice$} $lines] \
        [regexp -all -line {^\.include .*/continuous/parameters_(res|cap)_high\.spice$} $lines] \
        [regexp -all -line {^\.include .*/rescap/res_high__cap_high(__lin)?\.spice$} $lines] \
        [regexp -all {_nom|typical|_low} $lines] [lindex [split $lines \n] end]
} -result {1 2 2 0 {.param vdd=1.14}}

test agreement-2.6 {sign-off's ff corner takes resistors and capacitors low, and a mismatch section keeps its switch} -body {
    set lines [arrtune::check::corner_lines ff 125 1.26 low]
    set mismatch [arrtune::check::corner_lines tt_mm 27 1.2]
    list [regexp -all -line {^\.include .*/continuous/parameters_fet_ff\.spice$} $lines] \
        [regexp -all -line {^\.include .*(res|cap)_low.*$} $lines] [regexp -all {_high} $lines] \
        [regexp -all -line {^\.param MC_MM_SWITCH=1$} $mismatch]
} -result {1 4 0 1}

test agreement-2.7 {an unknown rescap or section fails} -body {
    list [catch {arrtune::check::corner_lines ss -40 1.14 medium} message] $message \
        [catch {arrtune::check::corner_lines nokit 27 1.2} message] $message
} -match glob -result {1 {check: no kit corner of resistors and capacitors 'medium'} 1 {check: * has no section nokit}}

test agreement-2.8 {a section with a line that is not read, or a missing kit file, fails} -setup {
    set saved $env(PDK_ROOT)
    set fake [file join [temporaryDirectory] fakekit]
    file mkdir [file join $fake sky130A libs.tech combined continuous]
    set channel [open [file join $fake sky130A libs.tech combined sky130.lib.spice] w]
    puts $channel ".lib tt\n.param MC_MM_SWITCH=0\n.include continuous/absent.spice\n.endl tt"
    puts $channel ".lib ss\n.param MC_MM_SWITCH=0\n.option scale=1\n.endl ss"
    close $channel
    set env(PDK_ROOT) $fake
} -body {
    list [catch {arrtune::check::corner_lines tt 27 1.2} first] [string match {*kit file */absent.spice is missing} $first] \
        [catch {arrtune::check::corner_lines ss 27 1.2} second] [string match {*section ss has a line that is not read: .option scale=1} $second]
} -cleanup {
    set env(PDK_ROOT) $saved
    file delete -force $fake
} -result {1 1 1 1}

# Sizing against ngspice on the schematic netlist
set sizing [arrtune::netlist::read_sizing build/size/dsm.tcl]
set slowest [dict get $sizing dsm_ota1.slowest]
foreach {point corner temperature vdd} [list tt_27 tt 27 1.2 $slowest {*}[dict get $arrtune::size::points $slowest]] {
    set simulated($point) [arrtune::check::simulate_ota1 [makeDirectory agreement_$point] $corner $temperature $vdd]
    foreach {figure key} {gm_us gm_us gain_db dc_gain_db} {
        set predicted [dict get $sizing dsm_ota1.check.$point.$figure]
        set measured [dict get $simulated($point) $key]
        puts [format "agreement: %-7s %-8s predicted %8.2f, ngspice %8.2f, %5.1f %% in %s" $point $figure \
            $predicted $measured [expr {100.0 * [arrtune::check::relative [arrtune::check::linear $figure $predicted] \
            [arrtune::check::linear $figure $measured]]}] [expr {$figure eq "gain_db" ? "V/V" : "uS"}]]
        test agreement-3.$point.$figure "predicted $figure agrees with ngspice at $point" -body {
            arrtune::check::figure_agrees $figure $predicted $measured
        } -result 1
    }
}

finish
