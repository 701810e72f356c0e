# Tests of the loop model

source [file join [file dirname [info script]] setup.tcl]

set model_folder [makeDirectory model]
set sizing_file [file join $cases model_sizing.tcl]

proc progress {text} {
    puts "[file tail [info script]]: $text"
    flush stdout
}

# Copy a sizing with some lines replaced
proc edited_sizing {name replacements {source ""}} {
    global sizing_file model_folder
    if {$source eq ""} {
        set source $sizing_file
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    foreach {key value} $replacements {
        set pattern "set sizing\\($key\\) \[^\n\]*"
        if {![regsub -line -- $pattern $text "set sizing($key) $value" text]} {
            error "the test sizing has no $key"
        }
    }
    set path [file join $model_folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Check a figure against a band
proc within {value low high} {
    if {$value < $low || $value > $high} {
        return "[format %.4g $value] outside $low to $high"
    }
    return ok
}

progress "ideal loop on a 65536-point record"

test model-1.1 {the ideal loop gives about 84 dB of SQNR at -6 dBFS and the ideal swings} -body {
    set arrtune::model::record 65536
    set started [clock milliseconds]
    set result [arrtune::model::bench [arrtune::model::ideal]]
    set arrtune::model::record 4096
    progress [format "ideal SQNR %.2f dB, x1 %.3f, x2 %.3f of full scale in %.1f s" \
        [dict get $result spectrum sqnr_db] [dict get $result x1_peak] [dict get $result x2_peak] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    list [within [dict get $result spectrum sqnr_db] 82.0 86.0] \
        [within [dict get $result x1_peak] 0.30 0.38] \
        [within [dict get $result x2_peak] 0.11 0.15] \
        [dict get $result x1_clips] [dict get $result x2_clips]
} -cleanup {
    set arrtune::model::record 4096
} -result {ok ok ok 0 0}

progress "swing against the output range"

test model-1.2 {a range just below the swing of x1 is reported as clipping, one just above is not} -body {
    set free [arrtune::model::bench [arrtune::model::ideal]]
    set peak [dict get $free x1_peak]
    set below [arrtune::model::bench [dict replace [arrtune::model::ideal] limit1 [expr {0.98 * $peak}]]]
    set above [arrtune::model::bench [dict replace [arrtune::model::ideal] limit1 [expr {1.02 * $peak}]]]
    list [expr {[dict get $below x1_clips] > 0}] [dict get $above x1_clips]
} -result {1 0}

test model-1.3 {a range just below the swing of x2 is reported as clipping, one just above is not} -body {
    set free [arrtune::model::bench [arrtune::model::ideal]]
    set peak [dict get $free x2_peak]
    set below [arrtune::model::bench [dict replace [arrtune::model::ideal] limit2 [expr {0.98 * $peak}]]]
    set above [arrtune::model::bench [dict replace [arrtune::model::ideal] limit2 [expr {1.02 * $peak}]]]
    list [expr {[dict get $below x2_clips] > 0}] [dict get $above x2_clips]
} -result {1 0}

test model-1.4 {the output range per side becomes the differential full scale} -body {
    format %.6f [arrtune::model::range 0.2863 0.889 1.2]
} -result [format %.6f [expr {2.0 * 0.289 / 1.2}]]

test model-1.5 {an OTA output range just below the swing of x1 overloads the sized loop} -body {
    set output [file join $model_folder narrow.txt]
    set quiet [arrtune::model::run $sizing_file tt_27 $output]
    set peak [dict get $quiet x1_peak]
    set high [expr {0.6 + 0.98 * $peak * 1.2 / 2.0}]
    set path [edited_sizing narrow.tcl [list dsm_ota1.check.tt_27.out_high_v $high]]
    set narrow [arrtune::model::run $path tt_27 $output]
    list [dict get $quiet overload] [dict get $narrow overload] [expr {[dict get $narrow x1_clips] > 0}]
} -result {0 1 1}

test model-1.6 {a point just above 85 % of the range is a miss, one just below is not, in either order} -body {
    list [arrtune::model::swing_misses {a 0.851 b 0.849}] [arrtune::model::swing_misses {b 0.849 a 0.851}] \
        [arrtune::model::swing_misses {a 0.5 b 0.9 c 0.95}]
} -result {a a {b c}}

test model-1.7 {a garbled swing use fails} -body {
    arrtune::model::swing_misses {a 0.5 b x}
} -returnCodes error -result {model: swing use at b is 'x', not a number}

test model-1.8 {the swing report covers the nine points of the design} -body {
    lsort [dict keys [arrtune::model::swings build/size/dsm.tcl]]
} -result [lsort [dict keys $arrtune::size::points]]

progress "finite gain"

test model-2.1 {the pole of an integrator with a gain of 316} -body {
    format %.12f [arrtune::model::pole [expr {20.0 * log10(316.0)}] 1.0 0.0 8.0]
} -result [format %.12f [expr {1.0 - 1.0 / (316.0 * 8.0)}]]

test model-2.2 {the sized loop takes both poles from the gain} -body {
    set path [edited_sizing gain316.tcl [list dsm_ota1.check.tt_27.gain_db [expr {20.0 * log10(316.0)}]]]
    set sizing [arrtune::netlist::read_sizing $path]
    set loop [arrtune::model::parameters $sizing tt_27]
    dict with sizing {
        set pole1 [expr {1.0 - ${dsm.cs1_f} / (316.0 * ${dsm.cf1_f})}]
        set pole2 [expr {1.0 - (${dsm.cs2_f} + ${dsm.cd2_f}) / (316.0 * ${dsm.cf2_f})}]
    }
    list [expr {abs([dict get $loop pole1] - $pole1) < 1e-12}] [expr {abs([dict get $loop pole2] - $pole2) < 1e-12}] \
        [format %.6f [dict get $loop pole1]]
} -result [list 1 1 [format %.6f [expr {1.0 - 2.6523e-13 / (316.0 * 2.1218e-12)}]]]

test model-2.3 {an open first integrator with a gain of 316 leaks as a geometric series} -body {
    set pole [arrtune::model::pole [expr {20.0 * log10(316.0)}] 1.0 0.0 8.0]
    set loop [dict replace [arrtune::model::ideal] b1 0.0 a2 0.0 b2 0.0 pole1 $pole]
    set result [arrtune::model::simulate $loop [lrepeat 3000 0.01] 0]
    set expected [expr {0.125 * 0.01 * (1.0 - pow($pole, 3000)) / (1.0 - $pole)}]
    expr {abs([dict get $result x1] - $expected) / $expected < 1e-9}
} -result 1

progress "settling"

test model-3.1 {the sizing's time constant and slewing time come back from its figures} -body {
    set sizing [arrtune::netlist::read_sizing $sizing_file]
    set cs1 [dict get $sizing dsm.cs1_f]
    set cf1 [dict get $sizing dsm.cf1_f]
    set problems {}
    foreach point {tt_27 ss_125} {
        set vdd [lindex [dict get $arrtune::size::points $point] 2]
        set device [arrtune::model::device $sizing dsm_ota1 $point $cs1]
        set map [arrtune::model::settling $device $cs1 $cf1 $vdd]

        # Slew the sizing's largest step of 0.9 V on a plate
        set step [expr {0.9 * $cs1 / $cf1}]
        set linear [expr {[dict get $map linear] * $vdd / 2.0}]
        set slewing [expr {($step - $linear) / ([dict get $map slew_rate] * $vdd / 2.0)}]
        set tau_gap [expr {abs([dict get $map tau] * 1e9 / [dict get $sizing dsm_ota1.check.$point.tau_ns] - 1.0)}]
        set slew_gap [expr {abs($slewing * 1e9 / [dict get $sizing dsm_ota1.check.$point.slew_ns] - 1.0)}]
        if {$tau_gap > 1e-3 || $slew_gap > 1e-3} {
            lappend problems "$point: tau off by $tau_gap, slewing off by $slew_gap"
        }
    }
    set problems
} -result {}

test model-3.2 {a small step settles exponentially, a large one slews first} -body {
    set map [dict create linear 0.1 slew_rate 2e7 tau 5e-9 window 52e-9]
    set small [arrtune::model::settle -0.05 $map]
    set large [arrtune::model::settle 0.3 $map]
    set slewing [expr {(0.3 - 0.1) / 2e7}]
    list [expr {abs($small - (-0.05 * (1.0 - exp(-52.0 / 5.0)))) < 1e-15}] \
        [expr {abs($large - (0.3 - 0.1 * exp(-(52e-9 - $slewing) / 5e-9))) < 1e-15}] \
        [arrtune::model::settle 0.3 {}]
} -result {1 1 0.3}

test model-3.3 {a step too large for the window is cut at the slew rate} -body {
    set map [dict create linear 0.01 slew_rate 1e6 tau 5e-9 window 52e-9]
    format %.9f [arrtune::model::settle 0.5 $map]
} -result [format %.9f [expr {1e6 * 52e-9}]]

progress "noise draws"

test model-4.1 {the noise draws repeat from a fixed seed and have unit variance} -body {
    set first [arrtune::model::normals 20000 7]
    set second [arrtune::model::normals 20000 7]
    set mean [expr {[tcl::mathop::+ {*}$first] / 20000.0}]
    set square [expr {[tcl::mathop::+ {*}[lmap z $first {expr {$z * $z}}]] / 20000.0}]
    list [expr {$first eq $second}] [within $mean -0.03 0.03] [within $square 0.95 1.05]
} -result {1 ok ok}

progress "the sized loop and the halved feedback capacitor"

test model-5.1 {the sized loop at tt_27 writes its bitstream and does not overload} -body {
    set output [file join $model_folder tt_27.txt]
    set result [arrtune::model::run $sizing_file tt_27 $output]
    set bits [arrtune::fft::read_bitstream $output]
    list [llength $bits] [dict get $result overload] \
        [within [dict get $result sqnr_db] 75.0 95.0] [within [dict get $result sndr_db] 68.0 95.0]
} -result {4096 0 ok ok}

# Halve the design's own Cf1, so that the case follows the sizing
set design_sizing build/size/dsm.tcl
set design_cf1 [dict get [arrtune::netlist::read_sizing $design_sizing] dsm.cf1_f]
foreach point [list tt_27 [dict get [arrtune::netlist::read_sizing $design_sizing] dsm_ota1.slowest]] {
    test model-5.2.$point "halving the design's Cf1 overloads the loop at $point and takes SNDR under 68 dB" -body {
        set path [edited_sizing halved.tcl [list dsm.cf1_f [expr {$design_cf1 / 2.0}]] $design_sizing]
        set result [arrtune::model::run $path $point [file join $model_folder halved.txt]]
        list [dict get $result overload] [expr {[dict get $result sndr_db] < 68.0}]
    } -result {1 1}
}

test model-5.3 {a sizing without a figure the model needs is an error} -body {
    set path [file join $model_folder missing.tcl]
    set channel [open $path w]
    puts $channel "set sizing(dsm.cs1_f) 2.6523e-13"
    close $channel
    arrtune::model::run $path tt_27 [file join $model_folder missing.txt]
} -returnCodes error -result {model: sizing has no dsm.cf1_f}

test model-5.4 {an unknown point is an error} -body {
    arrtune::model::run $sizing_file tt_300 [file join $model_folder unknown.txt]
} -returnCodes error -match glob -result {model: unknown point tt_300;*}

finish
