# Discrete-time model of the loop

namespace eval arrtune::model {
    variable output build/model/bitstream.txt
    variable fs 8e6
    variable band_edge 31250.0
    variable osr 128
    variable record 4096
    variable settle_cycles 128
    variable tone_hz 6000.0
    variable amplitude 0.5
    variable seed 20261222

    # Share of an OTA's output range that x1 may use at -6 dBFS
    variable swing_use_most 0.85
}

# Read one value of the sizing
proc arrtune::model::value {sizing key} {
    if {![dict exists $sizing $key]} {
        error "model: sizing has no $key"
    }
    set value [dict get $sizing $key]
    if {![string is double -strict $value]} {
        error "model: sizing value $key is '$value', not a number"
    }
    return $value
}

# Return the pole of an integrator with finite gain
proc arrtune::model::pole {gain_db cs cd cf} {
    set gain [expr {pow(10.0, $gain_db / 20.0)}]
    return [expr {1.0 - ($cs + $cd) / ($gain * $cf)}]
}

# Return the loop of ideal parts
proc arrtune::model::ideal {} {
    return [dict create a1 0.125 b1 0.125 a2 0.25 b2 0.0625 \
        pole1 1.0 pole2 1.0 settle1 {} settle2 {} limit1 {} limit2 {} noise 0.0]
}

# Return the odd bin nearest a frequency
proc arrtune::model::tone_bin {frequency fs count} {
    set bin [expr {int(round($frequency * $count / double($fs)))}]
    if {$bin % 2 == 0} {
        set bin [expr {$frequency * $count / double($fs) >= $bin ? $bin + 1 : $bin - 1}]
    }
    return [expr {max(1, $bin)}]
}

# Return a coherent sine
proc arrtune::model::sine {amplitude bin count cycles} {
    set pi 3.141592653589793
    set samples {}
    for {set n 0} {$n < $cycles} {incr n} {
        lappend samples [expr {$amplitude * sin(2.0 * $pi * $bin * $n / $count)}]
    }
    return $samples
}

# Draw normal deviates from a fixed seed
# A 64-bit linear congruential generator (Knuth's MMIX constants) feeds
# Box-Muller, so every platform draws the same sequence.
proc arrtune::model::normals {count seed} {
    set mask 0xFFFFFFFFFFFFFFFF
    set state [expr {$seed & $mask}]
    set pi 3.141592653589793
    set result {}
    while {[llength $result] < $count} {
        set state [expr {(6364136223846793005 * $state + 1442695040888963407) & $mask}]
        set first [expr {(($state >> 11) + 0.5) / 9007199254740992.0}]
        set state [expr {(6364136223846793005 * $state + 1442695040888963407) & $mask}]
        set second [expr {(($state >> 11) + 0.5) / 9007199254740992.0}]
        set radius [expr {sqrt(-2.0 * log($first))}]
        lappend result [expr {$radius * cos(2.0 * $pi * $second)}] \
            [expr {$radius * sin(2.0 * $pi * $second)}]
    }
    return [lrange $result 0 [expr {$count - 1}]]
}

# Settle one integration step
# The OTA slews until the summing-node error falls to its linear range, then
# settles exponentially; what is left at the end of the window is lost.
# All figures are output-referred and normalised to the full scale.
proc arrtune::model::settle {step map} {
    if {$map eq ""} {
        return $step
    }
    dict with map {}
    set size [expr {abs($step)}]
    if {$size > $linear} {
        set slewing [expr {($size - $linear) / $slew_rate}]
        if {$slewing >= $window} {
            set left [expr {$size - $slew_rate * $window}]
        } else {
            set left [expr {$linear * exp(-($window - $slewing) / $tau)}]
        }
    } else {
        set left [expr {$size * exp(-$window / $tau)}]
    }
    return [expr {$step >= 0.0 ? $size - $left : $left - $size}]
}

# Run the loop over an input sequence
# Both integrators integrate in p2, so each has one settling map. The only
# load step of p1 is the charge Cs2 draws from x1, a linear step of a few tens
# of millivolts that settles through some ten time constants, so it is left out.
proc arrtune::model::simulate {parameters inputs skip} {
    dict with parameters {}
    set count [llength $inputs]
    if {[llength $noise] == 1} {
        set noise [lrepeat $count $noise]
    } elseif {[llength $noise] != $count} {
        error "model: [llength $noise] noise samples for $count cycles"
    }
    set x1 0.0
    set x2 0.0
    set bits {}
    set x1_peak 0.0
    set x2_peak 0.0
    set x1_clips 0
    set x2_clips 0
    set decision_sum 0.0
    set square_sum 0.0
    set n 0
    foreach u $inputs extra $noise {
        set v [expr {$x2 >= 0.0 ? 1 : -1}]

        # Record the state
        if {$n >= $skip} {
            lappend bits $v
            set x1_peak [expr {max($x1_peak, abs($x1))}]
            set x2_peak [expr {max($x2_peak, abs($x2))}]
            set decision_sum [expr {$decision_sum + $v * $x2}]
            set square_sum [expr {$square_sum + $x2 * $x2}]
        }

        # Integrate both stages
        set step1 [settle [expr {$a1 * ($u + $extra) - $b1 * $v}] $settle1]
        set step2 [settle [expr {$a2 * $x1 - $b2 * $v}] $settle2]
        set x1 [expr {$pole1 * $x1 + $step1}]
        set x2 [expr {$pole2 * $x2 + $step2}]

        # Clip at the output range
        if {$limit1 ne "" && abs($x1) > $limit1} {
            set x1 [expr {$x1 > 0.0 ? $limit1 : -$limit1}]
            if {$n >= $skip} { incr x1_clips }
        }
        if {$limit2 ne "" && abs($x2) > $limit2} {
            set x2 [expr {$x2 > 0.0 ? $limit2 : -$limit2}]
            if {$n >= $skip} { incr x2_clips }
        }
        incr n
    }

    # Fit the quantizer's gain and error power
    set kept [llength $bits]
    if {$kept > 0 && $square_sum > 0.0} {
        set quantizer_gain [expr {$decision_sum / $square_sum}]
        set quantizer_error [expr {1.0 - $decision_sum * $decision_sum / $square_sum / $kept}]
    } else {
        set quantizer_gain ""
        set quantizer_error ""
    }
    return [dict create bits $bits x1_peak $x1_peak x2_peak $x2_peak \
        x1_clips $x1_clips x2_clips $x2_clips x1 $x1 x2 $x2 \
        quantizer_gain $quantizer_gain quantizer_error $quantizer_error]
}

# Return the SQNR of the linearised loop
# The 1-bit quantizer is a gain k and an additive white error of power e2, so
# the in-band NTF is (1 - z^-1)^2 / (k a1 a2) and its noise power is
# e2 pi^4 / (5 OSR^5) / (k a1 a2)^2. With k a1 a2 = 1 and e2 = 1/3 (a uniform
# error between the levels) this is the textbook figure.
proc arrtune::model::linear_sqnr {amplitude gain error a1 a2 osr} {
    foreach {name value} [list amplitude $amplitude gain $gain error $error a1 $a1 a2 $a2 osr $osr] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "model: linear SQNR needs a positive $name, got '$value'"
        }
    }
    set pi 3.141592653589793
    set shaped [expr {$error * pow($pi, 4) / (5.0 * pow($osr, 5)) / pow($gain * $a1 * $a2, 2)}]
    return [expr {10.0 * log10($amplitude * $amplitude / 2.0 / $shaped)}]
}

# Return the SNDR of a noiseless SQNR and an in-band input noise
# The noise is in volts rms differential over the band, the full scale VDD.
proc arrtune::model::power_sum {sqnr_db noise_v vdd amplitude} {
    foreach {name value} [list SQNR $sqnr_db noise $noise_v VDD $vdd amplitude $amplitude] {
        if {![string is double -strict $value]} {
            error "model: power sum needs a number for $name, got '$value'"
        }
    }
    if {$vdd <= 0.0 || $amplitude <= 0.0 || $noise_v < 0.0} {
        error "model: power sum needs a positive VDD and amplitude and a noise of at least 0"
    }
    set signal [expr {$amplitude * $amplitude / 2.0}]
    set noise [expr {$signal * pow(10.0, -$sqnr_db / 10.0) + pow($noise_v / $vdd, 2)}]
    return [expr {10.0 * log10($signal / $noise)}]
}

# Return the white noise per sample of the in-band kT/C figure
# White noise over the Nyquist band leaves one OSR-th of its power in band.
proc arrtune::model::sample_noise {sizing vdd} {
    variable osr
    set ktc [expr {[value $sizing dsm.noise.ktc_uv] * 1e-6}]
    return [expr {$ktc * sqrt($osr) / $vdd}]
}

# Operating figures of an OTA from the sizing
# The tail current is the point's own where the sizing gives one.
proc arrtune::model::device {sizing cell point cs {load ""}} {
    set prefix $cell.check.$point
    set gm [expr {[value $sizing $prefix.gm_us] * 1e-6}]
    if {[dict exists $sizing $prefix.tail_ua]} {
        set tail [expr {[value $sizing $prefix.tail_ua] * 1e-6}]
    } else {
        set tail [expr {[value $sizing $cell.tail_ua] * 1e-6}]
    }
    set c_in [expr {[value $sizing $prefix.c_in_ff] * 1e-15}]
    if {$load eq ""} {
        set load [value $sizing dsm.load1_f]
    }
    return [dict create gm $gm tail $tail c_in $c_in load $load]
}

# Return the settling map of an integrator, normalised to the full scale
proc arrtune::model::settling {device cs cf vdd {switch ""}} {
    if {$switch eq ""} {
        set switch [dict get $arrtune::size::plan switch_ohms]
    }
    dict with device {}
    set beta [expr {$cf / ($cf + $cs + $c_in)}]
    set c_eff [expr {$load + (1.0 - $beta) * $cf}]
    set tau [expr {$c_eff / ($beta * $gm) + $switch * $cs}]
    set half [expr {$tail / 2.0}]

    # Convert volts per side to the differential full scale
    set scale [expr {2.0 / $vdd}]
    return [dict create \
        linear [expr {$scale * $half / ($gm * $beta)}] \
        slew_rate [expr {$scale * $half / $c_eff}] \
        tau $tau window [arrtune::size::window] \
        beta $beta c_eff $c_eff]
}

# Return the settling error of the largest plate step, percent of the step
proc arrtune::model::step_error {sizing point} {
    set loop [parameters $sizing $point]
    set step [expr {2.0 / [dict get $loop vdd] * [dict get $arrtune::size::plan plate_step] * [dict get $loop a1]}]
    set settled [settle $step [dict get $loop settle1]]
    return [expr {100.0 * ($step - $settled) / $step}]
}

# Return the output range of an OTA, normalised to the full scale
proc arrtune::model::range {low high vdd} {
    set half [expr {min($high - $vdd / 2.0, $vdd / 2.0 - $low)}]
    if {$half <= 0.0} {
        error "model: output range [format %.3f $low] to [format %.3f $high] V does not hold VDD/2 = [format %.3f [expr {$vdd / 2.0}]] V"
    }
    return [expr {2.0 * $half / $vdd}]
}

# Build the loop of a sizing at one point
proc arrtune::model::parameters {sizing point} {
    if {![dict exists $arrtune::size::points $point]} {
        error "model: unknown point $point; known are [join [dict keys $arrtune::size::points] {, }]"
    }
    set vdd [lindex [dict get $arrtune::size::points $point] 2]
    set sources {}
    foreach name {cs1 cf1 cs2 cd2 cf2} {
        set $name [value $sizing dsm.${name}_f]
    }

    # Read OTA1, with the first integrator's own switches and load where sized
    # The budget's load holds Cs2, which samples x1 in p1 only, so the sized
    # integrator settles faster in p2 than the budget says.
    set prefix dsm_frontend.check.$point
    if {[dict exists $sizing $prefix.series_ohm] && [dict exists $sizing $prefix.load_f]} {
        set device1 [device $sizing dsm_ota1 $point $cs1 [value $sizing $prefix.load_f]]
        set switch1 [value $sizing $prefix.series_ohm]
        dict set sources settling1 dsm_frontend
    } else {
        set device1 [device $sizing dsm_ota1 $point $cs1]
        set switch1 ""
        dict set sources settling1 dsm_ota1
    }
    set gain1 [value $sizing dsm_ota1.check.$point.gain_db]
    set low1 [value $sizing dsm_ota1.check.$point.out_low_v]
    set high1 [value $sizing dsm_ota1.check.$point.out_high_v]

    # Read OTA2, group by group, falling back on OTA1
    set prefix dsm_ota2.check.$point
    if {[dict exists $sizing $prefix.gain_db]} {
        set gain2 [value $sizing $prefix.gain_db]
        dict set sources gain dsm_ota2
    } else {
        set gain2 $gain1
        dict set sources gain dsm_ota1
    }
    if {[dict exists $sizing $prefix.out_low_v] && [dict exists $sizing $prefix.out_high_v]} {
        set low2 [value $sizing $prefix.out_low_v]
        set high2 [value $sizing $prefix.out_high_v]
        dict set sources range dsm_ota2
    } else {
        set low2 $low1
        set high2 $high1
        dict set sources range dsm_ota1
    }
    if {[dict exists $sizing $prefix.gm_us] && [dict exists $sizing $prefix.tau_ns]
            && [dict exists $sizing $prefix.ugf_mhz] && [dict exists $sizing dsm_ota2.tail_ua]} {
        set device2 [device $sizing dsm_ota2 $point [expr {$cs2 + $cd2}]]
        dict set sources settling dsm_ota2
    } else {
        set device2 [device $sizing dsm_ota1 $point $cs1]
        dict set sources settling dsm_ota1
    }

    return [dict create \
        a1 [expr {$cs1 / $cf1}] b1 [expr {$cs1 / $cf1}] \
        a2 [expr {$cs2 / $cf2}] b2 [expr {$cd2 / $cf2}] \
        pole1 [pole $gain1 $cs1 0.0 $cf1] pole2 [pole $gain2 $cs2 $cd2 $cf2] \
        settle1 [settling $device1 $cs1 $cf1 $vdd $switch1] \
        settle2 [settling $device2 [expr {$cs2 + $cd2}] $cf2 $vdd] \
        limit1 [range $low1 $high1 $vdd] limit2 [range $low2 $high2 $vdd] \
        noise 0.0 vdd $vdd gain1 $gain1 gain2 $gain2 sources $sources]
}

# Run the modulator bench on the model and read its spectrum
proc arrtune::model::bench {parameters {noise_rms 0.0}} {
    variable fs
    variable band_edge
    variable record
    variable settle_cycles
    variable tone_hz
    variable amplitude
    variable seed
    set cycles [expr {$record + $settle_cycles}]
    set bin [tone_bin $tone_hz $fs $record]
    set inputs [sine $amplitude $bin $record $cycles]
    if {$noise_rms > 0.0} {
        set deviates {}
        foreach z [normals $cycles $seed] {
            lappend deviates [expr {$noise_rms * $z}]
        }
        dict set parameters noise $deviates
    } else {
        dict set parameters noise 0.0
    }
    set result [simulate $parameters $inputs $settle_cycles]
    set spectrum [arrtune::fft::figures [dict get $result bits] $fs $bin $band_edge]
    dict set result tone_bin $bin
    dict set result spectrum $spectrum
    return $result
}

# Run the model of a sizing at one point
proc arrtune::model::run {{sizing build/size/dsm.tcl} {point tt_27} {path ""}} {
    variable output
    variable fs
    variable osr
    variable record
    variable settle_cycles
    variable amplitude
    if {$path eq ""} {
        set path $output
    }
    set start [clock milliseconds]
    set values [arrtune::netlist::read_sizing $sizing]
    if {$point eq "slowest"} {
        if {![dict exists $values dsm_ota1.slowest]} {
            error "model: sizing has no dsm_ota1.slowest"
        }
        set point [dict get $values dsm_ota1.slowest]
    }
    set loop [parameters $values $point]
    set vdd [dict get $loop vdd]
    arrtune::say "model: $sizing at $point, VDD [format %.2f $vdd] V"

    # Report the loop
    dict with loop {
        arrtune::say [format "model: a1 = b1 = %.4f, a2 = %.4f, b2 = %.4f" $a1 $a2 $b2]
        arrtune::say [format "model: OTA1 gain %.2f dB, pole %.6f; OTA2 gain %.2f dB (from %s), pole %.6f" \
            $gain1 $pole1 $gain2 [dict get $sources gain] $pole2]
        foreach stage {1 2} map [list $settle1 $settle2] owner [list [dict get $sources settling1] [dict get $sources settling]] {
            arrtune::say [format "model: integrator %d settles with %s: tau %.2f ns, beta %.3f, load %.2f pF,\
                slew %.1f V/us, linear to %.1f mV per side" $stage $owner \
                [expr {[dict get $map tau] * 1e9}] [dict get $map beta] [expr {[dict get $map c_eff] * 1e12}] \
                [expr {[dict get $map slew_rate] * $vdd / 2.0 * 1e-6}] [expr {[dict get $map linear] * $vdd / 2.0 * 1e3}]]
        }
        arrtune::say [format "model: output range of x1 %.3f (from dsm_ota1), of x2 %.3f (from %s) of full scale" \
            $limit1 $limit2 [dict get $sources range]]
    }
    if {[dict get $loop sources settling] eq "dsm_ota1"} {
        arrtune::say "model: the sizing has no dsm_ota2 figures at $point; OTA2 is modelled with OTA1's"
    }

    # Turn the in-band kT/C figure into a white variance per sample
    set ktc [expr {[value $values dsm.noise.ktc_uv] * 1e-6}]
    set noise_rms [sample_noise $values $vdd]
    arrtune::say [format "model: kT/C %.2f uV in band, %.0f uV per sample" \
        [expr {$ktc * 1e6}] [expr {$noise_rms * $vdd * 1e6}]]

    # Run without and with noise
    set quiet [bench $loop]
    set bin [dict get $quiet tone_bin]
    arrtune::say [format "model: tone at bin %d (%.1f Hz), %.1f dBFS, %d points after %d cycles" \
        $bin [expr {$bin * $fs / $record}] [expr {20.0 * log10($amplitude)}] $record $settle_cycles]
    set sqnr [dict get $quiet spectrum sqnr_db]
    arrtune::say [format "model: SQNR %.2f dB without noise" $sqnr]
    set noisy [bench $loop $noise_rms]
    set sndr [dict get $noisy spectrum sndr_db]
    set sfdr [dict get $noisy spectrum sfdr_db]
    arrtune::say [format "model: SNDR %.2f dB, SFDR %.2f dB (largest spur at bin %d) with noise;\
        %.2f dB from the power sum of the SQNR and the kT/C" \
        $sndr $sfdr [dict get $noisy spectrum spur_bin] [power_sum $sqnr $ktc $vdd $amplitude]]

    # Compare the swings with the output range
    foreach name {x1 x2} limit [list [dict get $loop limit1] [dict get $loop limit2]] {
        set peak($name) [expr {max([dict get $quiet ${name}_peak], [dict get $noisy ${name}_peak])}]
        set clips($name) [expr {max([dict get $quiet ${name}_clips], [dict get $noisy ${name}_clips])}]
        arrtune::say [format "model: %s peak %.3f of full scale (%.3f V differential) against %.3f, clipped in %d of %d cycles" \
            $name $peak($name) [expr {$peak($name) * $vdd}] $limit $clips($name) $record]
    }
    set overload [expr {$clips(x1) > 0 || $clips(x2) > 0}]
    if {$overload} {
        arrtune::say "model: the loop overloads"
    }

    # Write the bitstream of the run with noise
    arrtune::fft::write_bitstream [dict get $noisy bits] $path
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    arrtune::say "model: wrote $path in [format %.1f $seconds] s"
    return [dict create point $point vdd $vdd sqnr_db $sqnr sndr_db $sndr sfdr_db $sfdr \
        spur_bin [dict get $noisy spectrum spur_bin] tone_bin $bin \
        x1_peak $peak(x1) x2_peak $peak(x2) \
        x1_range [dict get $loop limit1] x2_range [dict get $loop limit2] \
        x1_clips $clips(x1) x2_clips $clips(x2) overload $overload \
        ota2_source [dict get $loop sources] bitstream $path seconds $seconds]
}

# List the points where an integrator uses more than a share of its range
# Each point holds the share that x1 and x2 use; a miss is a point and a name.
proc arrtune::model::swing_misses {uses {most ""}} {
    variable swing_use_most
    if {$most eq ""} {
        set most $swing_use_most
    }
    set missed {}
    dict for {point shares} $uses {
        foreach name {x1 x2} {
            if {![dict exists $shares $name]} {
                error "model: swing use at $point has no $name"
            }
            set use [dict get $shares $name]
            if {![string is double -strict $use]} {
                error "model: swing use of $name at $point is '$use', not a number"
            }
            if {$use > $most} {
                lappend missed [list $point $name]
            }
        }
    }
    return $missed
}

# Report the share of its range that each integrator uses at every point
proc arrtune::model::swing_uses {{sizing build/size/dsm.tcl} {points ""}} {
    if {$points eq ""} {
        set points [dict keys $arrtune::size::points]
    }
    set values [arrtune::netlist::read_sizing $sizing]
    set uses {}
    arrtune::say "model: peak swing at -6 dBFS against the output range, both of full scale"
    foreach point $points {
        set loop [parameters $values $point]
        set vdd [dict get $loop vdd]
        set quiet [bench $loop]
        set noisy [bench $loop [sample_noise $values $vdd]]
        foreach name {x1 x2} limit [list [dict get $loop limit1] [dict get $loop limit2]] {
            set peak($name) [expr {max([dict get $quiet ${name}_peak], [dict get $noisy ${name}_peak])}]
            set use($name) [expr {$peak($name) / $limit}]
            set margin($name) [expr {($limit - $peak($name)) * $vdd / 2.0}]
        }
        dict set uses $point [dict create x1 $use(x1) x2 $use(x2)]
        arrtune::say [format "model: %-7s x1 %.3f of %.3f (%3.0f %%, %+4.0f mV a side)  x2 %.3f of %.3f (%3.0f %%, %+4.0f mV a side)" \
            $point $peak(x1) [dict get $loop limit1] [expr {100.0 * $use(x1)}] [expr {1e3 * $margin(x1)}] \
            $peak(x2) [dict get $loop limit2] [expr {100.0 * $use(x2)}] [expr {1e3 * $margin(x2)}]]
    }
    return $uses
}

# Check the swing of both integrators against their range at every point
proc arrtune::model::swings {{sizing build/size/dsm.tcl} {points ""}} {
    variable swing_use_most
    if {$points eq ""} {
        set points [dict keys $arrtune::size::points]
    }
    set uses [swing_uses $sizing $points]

    # Fail on every share over the bound
    set lines {}
    foreach miss [swing_misses $uses] {
        lassign $miss point name
        lappend lines [format "%s uses %.1f %% of its range at %s" \
            $name [expr {100.0 * [dict get $uses $point $name]}] $point]
    }
    if {[llength $lines] > 0} {
        error "model: swing over [format %.0f [expr {100.0 * $swing_use_most}]] % of the output range: [join $lines {; }]"
    }
    arrtune::say "model: both integrators within [format %.0f [expr {100.0 * $swing_use_most}]] % of their range at [join $points {, }]"
    return $uses
}
