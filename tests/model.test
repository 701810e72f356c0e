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

test model-1.1 {the ideal loop on 65536 points is within 1 dB of the linearised loop with its own quantizer gain and error} -body {
    set arrtune::model::record 65536
    set started [clock milliseconds]
    set result [arrtune::model::bench [arrtune::model::ideal]]
    set arrtune::model::record 4096
    set gain [dict get $result quantizer_gain]
    set error [dict get $result quantizer_error]
    set textbook [arrtune::model::linear_sqnr 0.5 32.0 [expr {1.0 / 3.0}] 0.125 0.25 128]
    set linear [arrtune::model::linear_sqnr 0.5 $gain $error 0.125 0.25 128]
    set sqnr [dict get $result spectrum sqnr_db]
    progress [format "ideal SQNR %.2f dB; textbook %.2f dB less %.2f dB for the quantizer (gain %.2f, error power %.4f) is %.2f dB;\
        x1 %.3f, x2 %.3f of full scale in %.1f s" $sqnr $textbook [expr {$textbook - $linear}] $gain $error $linear \
        [dict get $result x1_peak] [dict get $result x2_peak] [expr {([clock milliseconds] - $started) / 1000.0}]]
    list [expr {abs($sqnr - $linear) <= 1.0}] \
        [within [dict get $result x1_peak] 0.30 0.38] \
        [within [dict get $result x2_peak] 0.11 0.15] \
        [dict get $result x1_clips] [dict get $result x2_clips]
} -cleanup {
    set arrtune::model::record 4096
} -result {1 ok ok 0 0}

# By hand: pi^4 / (5 * 128^5) / 3 = 1.890e-10 of noise against 0.125 of signal, 88.20 dB.
test model-1.9 {the linearised loop at a gain of 32 and an error of 1/3 gives the textbook 88.20 dB} -body {
    format %.2f [arrtune::model::linear_sqnr 0.5 32.0 [expr {1.0 / 3.0}] 0.125 0.25 128]
} -result 88.20

test model-1.10 {halving the quantizer gain costs 6.02 dB and doubling its error 3.01 dB} -body {
    set base [arrtune::model::linear_sqnr 0.5 32.0 [expr {1.0 / 3.0}] 0.125 0.25 128]
    list [format %.2f [expr {$base - [arrtune::model::linear_sqnr 0.5 16.0 [expr {1.0 / 3.0}] 0.125 0.25 128]}]] \
        [format %.2f [expr {$base - [arrtune::model::linear_sqnr 0.5 32.0 [expr {2.0 / 3.0}] 0.125 0.25 128]}]]
} -result {6.02 3.01}

test model-1.11 {a garbled or missing quantizer figure fails} -body {
    set failed 0
    foreach arguments {{0.5 abc 0.3 0.125 0.25 128} {0.5 {} 0.3 0.125 0.25 128} {0.5 20.0 -0.3 0.125 0.25 128}} {
        if {[catch {arrtune::model::linear_sqnr {*}$arguments}]} {
            incr failed
        }
    }
    set failed
} -result 3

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

test model-1.6 {a share just above 85 % is a miss, one just below is not, for x1 and x2, in either order} -body {
    list [arrtune::model::swing_misses {a {x1 0.851 x2 0.3} b {x1 0.849 x2 0.3}}] \
        [arrtune::model::swing_misses {b {x1 0.849 x2 0.3} a {x1 0.851 x2 0.3}}] \
        [arrtune::model::swing_misses {a {x1 0.3 x2 0.849} b {x1 0.3 x2 0.851}}] \
        [arrtune::model::swing_misses {b {x1 0.3 x2 0.851} a {x1 0.3 x2 0.849}}] \
        [arrtune::model::swing_misses {a {x1 0.5 x2 0.2} b {x1 0.9 x2 0.2} c {x1 0.95 x2 0.9}}]
} -result {{{a x1}} {{a x1}} {{b x2}} {{b x2}} {{b x1} {c x1} {c x2}}}

test model-1.7 {a garbled or missing swing use fails} -body {
    set messages {}
    foreach uses {{a {x1 0.5 x2 0.2} b {x1 x x2 0.2}} {a {x1 0.5}}} {
        catch {arrtune::model::swing_misses $uses} message
        lappend messages $message
    }
    set messages
} -result {{model: swing use of x1 at b is 'x', not a number} {model: swing use at a has no x2}}

# Set the range of OTA1 at a point so that x1 uses a given share of it
proc share_sizing {name shares} {
    global sizing_file
    set quiet [arrtune::model::swing_uses $sizing_file {tt_27 ss_125}]
    set values [arrtune::netlist::read_sizing $sizing_file]
    set replacements {}
    foreach {point share} $shares {
        set vdd [lindex [dict get $arrtune::size::points $point] 2]
        set loop [arrtune::model::parameters $values $point]
        set peak [expr {[dict get $quiet $point x1] * [dict get $loop limit1]}]
        set half [expr {$peak / $share * $vdd / 2.0}]
        lappend replacements dsm_ota1.check.$point.out_low_v [expr {$vdd / 2.0 - $half}] \
            dsm_ota1.check.$point.out_high_v [expr {$vdd / 2.0 + $half}]
    }
    return [edited_sizing $name $replacements]
}

test model-1.8 {a sizing whose x1 uses 85.5 % of its range at one point fails, at 84.5 % it passes, with the points in both orders} -body {
    set results {}
    foreach {name shares} {past_ss {tt_27 0.845 ss_125 0.855} past_tt {tt_27 0.855 ss_125 0.845} inside {tt_27 0.845 ss_125 0.845}} {
        set path [share_sizing $name.tcl $shares]
        foreach points {{tt_27 ss_125} {ss_125 tt_27}} {
            if {[catch {arrtune::model::swings $path $points} message]} {
                regexp {at (\S+)$} $message -> point
                lappend results "$name fails at $point"
            } else {
                lappend results "$name passes"
            }
        }
    }
    set results
} -result {{past_ss fails at ss_125} {past_ss fails at ss_125} {past_tt fails at tt_27} {past_tt fails at tt_27} {inside passes} {inside passes}}

# The landed sizing gives OTA1 0.21 V below VCM at ss, 125 C, where x1 needs
# 0.19 V of it, so x1 uses 86 % of the range there.
miss model-1.12 {x1 and x2 use at most 85 % of their range at the nine points of the design} -body {
    if {[catch {arrtune::model::swings build/size/dsm.tcl} message]} {
        return $message
    }
    lsort [dict keys $message]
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

# Settle the largest plate step against the settling bench on the schematic
# The bench sees the kit's devices, their capacitances and the switches, so
# it is a second calculation of the model's map. At tt the model's error is
# about twice the bench's, so that point is a listed miss.
set design_sizing build/size/dsm.tcl
proc bench_step_error {point} {
    global design_sizing model_folder
    lassign [dict get $arrtune::size::points $point] corner temperature vdd
    set sizing [arrtune::netlist::read_sizing $design_sizing]
    set model_pct [arrtune::model::step_error $sizing $point]
    set figures [arrtune::check::bench_figures benches/settling.sp build/netlist/dsm_frontend.spice \
        [file join $model_folder settling_$point] $corner $temperature $vdd {error_pct cpu_s}]
    set bench_pct [dict get $figures error_pct]
    progress [format "settling at %s: model %.4g %%, bench on the schematic %.4g %% (%.2f of the model), %s s of CPU" \
        $point $model_pct $bench_pct [expr {$bench_pct / $model_pct}] [dict get $figures cpu_s]]
    arrtune::check::within_factor $model_pct $bench_pct
}

test model-3.1 {the model's settling error of the largest step at the slowest point is within a factor of 1.6 of the bench on the schematic} -body {
    bench_step_error [dict get [arrtune::netlist::read_sizing $design_sizing] dsm_frontend.slowest]
} -result 1

miss model-3.5 {the model's settling error of the largest step at tt, 27 C is within a factor of 1.6 of the bench on the schematic} -body {
    bench_step_error tt_27
} -result 1

test model-3.6 {with the sized switches and load the model's settling error is the first integrator's in the sizing at the nine points} -body {
    set sizing [arrtune::netlist::read_sizing $design_sizing]
    set problems {}
    dict for {point setting} $arrtune::size::points {
        set model_pct [arrtune::model::step_error $sizing $point]
        set sized_pct [dict get $sizing dsm_frontend.check.$point.settle_pct]
        if {abs($model_pct / $sized_pct - 1.0) > 0.01} {
            lappend problems "$point: [format %.4g $model_pct] against [format %.4g $sized_pct] %"
        }
    }
    set problems
} -result {}

test model-3.4 {without sized switches the model's time constant and slewing time are those of OTA1's budget in the sizing, the same formula in two places} -body {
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
    list [llength $bits] [dict get $result overload]
} -result {4096 0}

# Power sum of a noiseless SQNR and an input noise
# By hand: 0.125 of signal against 0.125e-8 of quantization noise and
# (1.2e-5 / 1.2)^2 = 1e-10 of input noise is 10 log10(0.125 / 1.35e-9) = 79.67 dB.
test model-5.5 {the power sum of 80 dB of SQNR and 12 uV in 1.2 V is the hand figure} -body {
    format %.2f [arrtune::model::power_sum 80.0 12e-6 1.2 0.5]
} -result 79.67

test model-5.6 {a garbled or negative figure of the power sum fails} -body {
    set failed 0
    foreach arguments {{abc 12e-6 1.2 0.5} {80.0 {} 1.2 0.5} {80.0 -1e-6 1.2 0.5} {80.0 12e-6 0.0 0.5}} {
        if {[catch {arrtune::model::power_sum {*}$arguments}]} {
            incr failed
        }
    }
    set failed
} -result 4

# Noise of the sized loop against the power sum
# On 65536 points the 256 in-band bins hold the noise to about 0.3 dB, so the
# model's SNDR must be the power sum of its noiseless SQNR and the injected
# kT/C within 1 dB, and four times the noise power must cost what the sum says.
set noise_runs {}
proc noise_run {point scale} {
    global sizing_file noise_runs
    if {![dict exists $noise_runs $point,$scale]} {
        set sizing [arrtune::netlist::read_sizing $sizing_file]
        set loop [arrtune::model::parameters $sizing $point]
        set vdd [dict get $loop vdd]
        set arrtune::model::record 65536
        try {
            if {$scale == 0} {
                set result [arrtune::model::bench $loop]
            } else {
                set result [arrtune::model::bench $loop [expr {$scale * [arrtune::model::sample_noise $sizing $vdd]}]]
            }
        } finally {
            set arrtune::model::record 4096
        }
        dict set noise_runs $point,$scale [dict get $result spectrum]
    }
    return [dict get $noise_runs $point,$scale]
}
proc noise_against_sum {point scale} {
    global sizing_file
    set sizing [arrtune::netlist::read_sizing $sizing_file]
    set vdd [lindex [dict get $arrtune::size::points $point] 2]
    set ktc [expr {$scale * [dict get $sizing dsm.noise.ktc_uv] * 1e-6}]
    set sqnr [dict get [noise_run $point 0] sqnr_db]
    set sndr [dict get [noise_run $point $scale] sndr_db]
    set sum [arrtune::model::power_sum $sqnr $ktc $vdd $arrtune::model::amplitude]
    progress [format "%s with %.2f uV of kT/C: SQNR %.2f dB, SNDR %.2f dB, power sum %.2f dB" \
        $point [expr {$ktc * 1e6}] $sqnr $sndr $sum]
    return [list $sndr $sum]
}

foreach point {tt_27 ss_125} {
    test model-5.7.$point "the SNDR at $point on 65536 points is the power sum of the SQNR and the kT/C within 1 dB" -body {
        lassign [noise_against_sum $point 1] sndr sum
        expr {abs($sndr - $sum) <= 1.0}
    } -result 1
}

# At ss, 125 C the SNDR falls 0.6 dB short of the sum with the kT/C and
# lies 0.5 dB over it with twice the kT/C, so the fall misses by 1.1 dB.
foreach {point kind} {tt_27 test ss_125 miss} {
    $kind model-5.8.$point "doubling the kT/C at $point takes the SNDR down by what the power sum says within 1 dB" -body {
        lassign [noise_against_sum $point 1] sndr sum
        lassign [noise_against_sum $point 2] sndr_doubled sum_doubled
        progress [format "%s: doubling the noise costs %.2f dB, the power sum %.2f dB" \
            $point [expr {$sndr - $sndr_doubled}] [expr {$sum - $sum_doubled}]]
        list [expr {abs($sndr_doubled - $sum_doubled) <= 1.0}] \
            [expr {abs(($sndr - $sndr_doubled) - ($sum - $sum_doubled)) <= 1.0}]
    } -result {1 1}
}

# Halve the design's own Cf1, so that the case follows the sizing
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
