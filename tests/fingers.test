# Kit devices of several fingers written with m= and mult=

source [file join [file dirname [info script]] setup.tcl]

set finger_cases [file join $cases fingers]

proc progress {text} {
    puts "fingers.test: $text"
    flush stdout
}

# Read a planted form
proc planted {name} {
    arrtune::fingers::read_form [file join $::finger_cases $name.spice]
}

# Run a simulation once for the tests that read it
# An error is kept and raised again by every test that asks for the result.
proc simulate {key script} {
    set started [clock milliseconds]
    set ::fingers_runs($key) [list [catch {uplevel #0 $script} result] $result]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    if {[lindex $::fingers_runs($key) 0] == 0} {
        progress [format "%s took %.1f s, ngspice analysis %.3g s" $key $wall [dict get $result seconds]]
    } else {
        progress "$key failed after $wall s: $result"
    }
}

proc run_result {key} {
    lassign $::fingers_runs($key) code result
    if {$code != 0} {
        error $result
    }
    return $result
}

# Forms
test fingers-1.1 {the project's form gives m= and mult= of the count for both devices} -body {
    arrtune::fingers::parse_form $arrtune::fingers::form
} -result {sky130_fd_pr__nfet_01v8_lvt {W=@W@ L=@L@ m=@N@ mult=@N@} sky130_fd_pr__pfet_01v8_lvt {W=@W@ L=@L@ m=@N@ mult=@N@}}

test fingers-1.2 {a planted form is read from its file without the title line} -body {
    planted m_dropped
} -result {sky130_fd_pr__nfet_01v8_lvt {W=@W@ L=@L@ mult=@N@} sky130_fd_pr__pfet_01v8_lvt {W=@W@ L=@L@ mult=@N@}}

test fingers-1.3 {a missing form file fails} -body {
    planted absent
} -returnCodes error -match glob -result {fingers: form */absent.spice is missing}

test fingers-1.4 {a garbled parameter fails} -body {
    planted garbled
} -returnCodes error -match glob -result {fingers: 'mult' is not a parameter: *}

test fingers-1.5 {a form without the pfet fails} -body {
    planted no_pfet
} -returnCodes error -result {fingers: the form has no instance of sky130_fd_pr__pfet_01v8_lvt}

test fingers-1.6 {a form that does not use the count fails} -body {
    planted no_count
} -returnCodes error -match glob -result {fingers: the form does not use the count @N@: *}

test fingers-1.7 {a transistor that is not of the kit fails} -body {
    planted nokit
} -returnCodes error -match glob -result {fingers: not an instance of a kit transistor: XM1 D G S B nokit_nfet *}

test fingers-1.8 {a device given twice fails} -body {
    arrtune::fingers::parse_form "XM1 D G S B sky130_fd_pr__nfet_01v8_lvt m=@N@\nXM2 D G S B sky130_fd_pr__nfet_01v8_lvt m=@N@"
} -returnCodes error -result {fingers: sky130_fd_pr__nfet_01v8_lvt is given twice}

test fingers-1.9 {a form is filled with one finger's size and the count} -body {
    arrtune::fingers::Fill {W=@W@ L=@L@ m=@N@ mult=@N@} 11
} -result {W=2 L=0.5 m=11 mult=11}

test fingers-1.10 {a placeholder that the check does not fill fails} -body {
    arrtune::fingers::Fill {W=@W@ L=@L@ m=@N@ mult=@M@} 11
} -returnCodes error -result {fingers: placeholder @M@ is left unfilled}

test fingers-1.11 {a form name that the decks use for their own groups fails} -body {
    list [catch {arrtune::fingers::Name separate}] [catch {arrtune::fingers::Name single}] \
        [catch {arrtune::fingers::Name M-form}] [catch {arrtune::fingers::Name m_form}]
} -result {1 1 1 0}

# Current ratio
test fingers-2.1 {a ratio just inside 1e-9 holds on either side} -body {
    list [arrtune::fingers::ratio_holds [arrtune::fingers::ratio 1e-6 [expr {11e-6 * (1 + 0.99e-9)}] 11]] \
        [arrtune::fingers::ratio_holds [arrtune::fingers::ratio 1e-6 [expr {11e-6 * (1 - 0.99e-9)}] 11]]
} -result {1 1}

test fingers-2.2 {a ratio just past 1e-9 fails on either side} -body {
    list [arrtune::fingers::ratio_holds [arrtune::fingers::ratio 1e-6 [expr {11e-6 * (1 + 1.01e-9)}] 11]] \
        [arrtune::fingers::ratio_holds [arrtune::fingers::ratio 1e-6 [expr {11e-6 * (1 - 1.01e-9)}] 11]]
} -result {0 0}

test fingers-2.3 {a current of a device that draws nothing fails} -body {
    arrtune::fingers::ratio 0.0 11e-6 11
} -returnCodes error -result {fingers: a drain current of 0.0 A is not a current drawn}

test fingers-2.4 {a garbled current fails} -body {
    arrtune::fingers::ratio 1e-6 1.1x-05 11
} -returnCodes error -result {fingers: '1.1x-05' is not a number}

test fingers-2.5 {a garbled ratio fails} -body {
    arrtune::fingers::ratio_holds nan
} -returnCodes error -result {fingers: 'nan' is not a ratio}

test fingers-2.6 {only the ratios past the tolerance are listed} -body {
    llength [arrtune::fingers::current_misses {nfet 11 1.0 nfet 15 1.0000000011 pfet 11 0.9999999989 pfet 15 1.0000000009}]
} -result 2

# ngspice output
set printed "i_x = 1\nvd_single_nfet#branch = -1.4e-06\nvd_single_pfet#branch = 4.2e-07\nTotal analysis time (seconds) = 0.0003\n"

test fingers-3.1 {the drain currents of both devices are read as positive} -body {
    set currents [arrtune::fingers::drain_currents $printed {single_nfet nfet single_pfet pfet}]
    lmap {label current} $currents {list $label [format %.6g $current]}
} -result {{single_nfet 1.4e-06} {single_pfet 4.2e-07}}

test fingers-3.2 {a garbled current in the output fails} -body {
    arrtune::fingers::drain_currents [string map {-1.4e-06 -1.4e-0x6} $printed] {single_nfet nfet}
} -returnCodes error -result {fingers: vd_single_nfet#branch is not a number: '-1.4e-0x6'}

test fingers-3.3 {a current missing from the output fails} -body {
    arrtune::fingers::drain_currents $printed {single_nfet nfet merged_nfet_11 nfet}
} -returnCodes error -result {fingers: the simulation printed no value of vd_merged_nfet_11#branch}

test fingers-3.4 {the analysis time is read, and its absence fails} -body {
    list [arrtune::fingers::analysis_time $printed] [catch {arrtune::fingers::analysis_time "i_x = 1"} message] $message
} -result {0.0003 1 {fingers: the simulation printed no analysis time}}

test fingers-3.5 {a check whose ngspice cannot be found fails} -setup {
    set saved $env(PATH)
    set tools [makeDirectory tools]
    file link -symbolic [file join $tools sh] /bin/sh
    set env(PATH) $tools
} -body {
    arrtune::fingers::currents [makeDirectory no_ngspice] ss -40 [dict create merged [arrtune::fingers::parse_form $arrtune::fingers::form]]
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result {check: ngspice failed on *}

# Spread of a sample
# By hand: 1, 2, 3, 4 have mean 2.5 and sigma sqrt(5/3) = 1.29099, so the
# relative sigma is 0.516398, the error of the mean 1.29099 / 2 = 0.645497 and
# that of the relative sigma 0.516398 sqrt((1 + 2 x 0.266667) / 8) = 0.226078.
test fingers-4.1 {the spread of four values is that of a hand calculation} -body {
    set spread [arrtune::fingers::spread {1 2 3 4}]
    lmap key {count mean relative mean_error relative_error} {format %.6g [dict get $spread $key]}
} -result {4 2.5 0.516398 0.645497 0.226078}

test fingers-4.2 {a garbled current in a sample fails} -body {
    arrtune::fingers::spread {1.0 2.x 3.0}
} -returnCodes error -result {check: '2.x' is not a number}

# Errors of 0.3 and 0.4 combine to 0.5, so the bound is 1.5 either way.
test fingers-4.3 {estimates 1.49 apart agree and 1.51 apart do not, in both orders and on both sides} -body {
    list [arrtune::fingers::agree 10.0 0.3 11.49 0.4] [arrtune::fingers::agree 11.49 0.4 10.0 0.3] \
        [arrtune::fingers::agree 10.0 0.3 8.51 0.4] \
        [arrtune::fingers::agree 10.0 0.3 11.51 0.4] [arrtune::fingers::agree 11.51 0.4 10.0 0.3] \
        [arrtune::fingers::agree 10.0 0.3 8.49 0.4]
} -result {1 1 1 0 0 0}

test fingers-4.4 {a negative standard error fails} -body {
    arrtune::fingers::agree 10.0 -0.3 10.0 0.4
} -returnCodes error -result {fingers: a standard error cannot be negative, got -0.3 and 0.4}

test fingers-4.5 {a garbled estimate fails} -body {
    arrtune::fingers::agree 10.0 0.3 1x 0.4
} -returnCodes error -result {fingers: '1x' is not a number}

test fingers-4.6 {a form whose mean or relative sigma is off is listed, and one that agrees is not} -body {
    set separate {mean 20e-6 mean_error 0.04e-6 relative 0.04 relative_error 0.0015}
    set spreads [dict create separate [dict create nfet $separate] \
        same [dict create nfet $separate] \
        low [dict create nfet [dict replace $separate mean 19.8e-6]] \
        wide [dict create nfet [dict replace $separate relative 0.047]]]
    lmap name {same low wide} {llength [arrtune::fingers::mismatch_misses $spreads $name]}
} -result {0 1 1}

test fingers-4.7 {a device that is not of the kit fails before ngspice runs} -body {
    arrtune::fingers::mismatch [makeDirectory nokit] 7 {} nokit
} -returnCodes error -result {fingers: 'nokit' is not a device, which is one of nfet, pfet}

# Forms under test
set forms [dict create merged [arrtune::fingers::parse_form $arrtune::fingers::form] \
    m_dropped [planted m_dropped] mult_dropped [planted mult_dropped]]
set bias $arrtune::fingers::bias
progress [format "bias |VGS| %s V, |VDS| %s V, W %s um, L %s um, counts %s" [dict get $bias vgs] \
    [dict get $bias vds] [dict get $bias w] [dict get $bias l] [join $arrtune::fingers::counts {, }]]

# Current at the two corners
foreach {section temperature} {ss -40 ff 125} {
    progress "running the current deck at $section, $temperature C"
    simulate ${section}_$temperature [list arrtune::fingers::currents [makeDirectory current_${section}_$temperature] \
        $section $temperature $forms]
    if {[lindex $fingers_runs(${section}_$temperature) 0] == 0} {
        dict for {name ratios} [dict get [lindex $fingers_runs(${section}_$temperature) 1] ratios] {
            foreach {device count ratio} $ratios {
                progress [format "%s, %s C, %s %s of %d: ratio - 1 = %+.3g" $section $temperature $name $device $count [expr {$ratio - 1.0}]]
            }
        }
    }
}

set number 0
foreach {section temperature} {ss -40 ff 125} {
    incr number
    test fingers-5.$number.1 "at $section, $temperature C every m instance draws N times one finger within 1e-9" -body {
        arrtune::fingers::current_misses [dict get [run_result ${section}_$temperature] ratios merged]
    } -result {}

    test fingers-5.$number.2 "at $section, $temperature C the form with m= dropped fails at every count" -body {
        llength [arrtune::fingers::current_misses [dict get [run_result ${section}_$temperature] ratios m_dropped]]
    } -result [expr {2 * [llength $arrtune::fingers::counts]}]

    test fingers-5.$number.3 "at $section, $temperature C the form with mult= dropped draws N times one finger" -body {
        arrtune::fingers::current_misses [dict get [run_result ${section}_$temperature] ratios mult_dropped]
    } -result {}
}

# Mismatch at tt_mm, 27 C
# The nfet alone is run, because both devices took 56 s and the nfet alone 16 s.
set seed 7
progress "running $arrtune::fingers::copies copies of $arrtune::fingers::mismatch_count fingers against each form at tt_mm, 27 C, seed $seed"
simulate mismatch [list arrtune::fingers::mismatch [makeDirectory mismatch] $seed $forms nfet]
if {[lindex $fingers_runs(mismatch) 0] == 0} {
    dict for {name devices} [dict get [lindex $fingers_runs(mismatch) 1] spreads] {
        dict for {device spread} $devices {
            progress [format "%s %s: mean %.4f uA (error %.4f uA), relative sigma %.3f %% (error %.3f %%)" $name $device \
                [expr {1e6 * [dict get $spread mean]}] [expr {1e6 * [dict get $spread mean_error]}] \
                [expr {100 * [dict get $spread relative]}] [expr {100 * [dict get $spread relative_error]}]]
        }
    }
}

test fingers-6.1 {the m form agrees with separate fingers in mean and relative sigma} -body {
    arrtune::fingers::mismatch_misses [dict get [run_result mismatch] spreads] merged
} -result {}

test fingers-6.2 {the form with m= dropped fails on its mean} -body {
    lmap miss [arrtune::fingers::mismatch_misses [dict get [run_result mismatch] spreads] m_dropped] {lrange $miss 0 1}
} -result {{nfet mean}}

test fingers-6.3 {the form with mult= dropped fails on its relative sigma} -body {
    lmap miss [arrtune::fingers::mismatch_misses [dict get [run_result mismatch] spreads] mult_dropped] {lrange $miss 0 1}
} -result {{nfet relative}}

finish
