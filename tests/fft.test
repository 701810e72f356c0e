# Tests of the bitstream spectrum

source [file join [file dirname [info script]] setup.tcl]

set fft_folder [makeDirectory fft]

proc progress {text} {
    puts "[file tail [info script]]: $text"
    flush stdout
}

proc sine {amplitude bin count {phase 0.0}} {
    set pi 3.141592653589793
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$amplitude * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
    }
    return $samples
}

proc magnitudes {samples} {
    lassign [arrtune::fft::transform $samples] real imag
    return [lmap r $real i $imag {expr {hypot($r, $i)}}]
}

# Return the bins whose magnitude misses the expected one
proc misses {found expected tolerance} {
    set wrong {}
    set k 0
    foreach value $found {
        set target [expr {[dict exists $expected $k] ? [dict get $expected $k] : 0.0}]
        if {abs($value - $target) > $tolerance} {
            lappend wrong [list $k $value $target]
        }
        incr k
    }
    return $wrong
}

# Find a Python that imports numpy
proc numpy_python {} {
    set candidates {}
    if {[info exists ::env(PYTHON_EXE)]} {
        lappend candidates $::env(PYTHON_EXE)
    }
    lappend candidates /opt/eda/bin/python3 python3
    foreach candidate $candidates {
        if {![catch {exec $candidate -c "import numpy" 2>@1}]} {
            return $candidate
        }
    }
    error "numpy is missing: none of [join $candidates {, }] imports numpy"
}

# Run the numpy reader and return its exit status and output
proc run_numpy {args} {
    set tool [file join $::root tools fft_numpy.py]
    if {[catch {exec [numpy_python] $tool {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# Compare the figures of both readers to 0.01 dB
proc disagreements {ours printed} {
    set theirs [dict create {*}[split $printed]]
    set problems {}
    foreach name {sndr_db sfdr_db sqnr_db} {
        set gap [expr {abs([dict get $ours $name] - [dict get $theirs $name])}]
        if {$gap > 0.01} {
            lappend problems "$name differs by $gap dB"
        }
    }
    if {[dict get $ours spur_bin] != [dict get $theirs spur_bin]} {
        lappend problems "spur at bin [dict get $ours spur_bin] in Tcl, [dict get $theirs spur_bin] in numpy"
    }
    progress [format "Tcl SNDR %.4f, numpy %.4f dB; Tcl SFDR %.4f, numpy %.4f dB" \
        [dict get $ours sndr_db] [dict get $theirs sndr_db] [dict get $ours sfdr_db] [dict get $theirs sfdr_db]]
    return $problems
}

# Write the bitstream of the ideal loop with a dithered zero input
proc idle_bitstream {path} {
    set cycles [expr {4096 + 128}]
    set loop [arrtune::model::ideal]
    dict set loop noise [lmap z [arrtune::model::normals $cycles 11] {expr {0.01 * $z}}]
    set result [arrtune::model::simulate $loop [lrepeat $cycles 0.0] 128]
    arrtune::fft::write_bitstream [dict get $result bits] $path
    return $path
}

progress "closed forms of a coherent sine"

test fft-1.1 {a coherent sine without window has A N / 2 in its bin} -body {
    set count 64
    set found [magnitudes [sine 0.7 5 $count 0.3]]
    misses $found [dict create 5 [expr {0.7 * $count / 2}] [expr {$count - 5}] [expr {0.7 * $count / 2}]] 1e-9
} -result {}

test fft-1.2 {a Hann-windowed coherent sine has A N / 4 in its bin and A N / 8 on either side} -body {
    set count 64
    set windowed [lmap x [sine 0.7 5 $count 0.3] w [arrtune::fft::hann $count] {expr {$x * $w}}]
    set found [magnitudes $windowed]
    set quarter [expr {0.7 * $count / 4}]
    set eighth [expr {0.7 * $count / 8}]
    misses $found [dict create 4 $eighth 5 $quarter 6 $eighth 58 $eighth 59 $quarter 60 $eighth] 1e-9
} -result {}

test fft-1.3 {the bin powers of a coherent sine sum to A^2 / 2 over its three bins} -body {
    set power [arrtune::fft::powers [sine 0.5 9 1024]]
    set sum [expr {[lindex $power 8] + [lindex $power 9] + [lindex $power 10]}]
    expr {abs($sum - 0.125) < 1e-12}
} -result 1

test fft-1.4 {a 4096-point record reads SNDR and SFDR from one tone and one spur} -body {
    set samples [lmap x [sine 0.5 3 4096] y [sine 1e-3 9 4096] {expr {$x + $y}}]
    set started [clock milliseconds]
    set figures [arrtune::fft::figures $samples 8e6 3 31250]
    progress "4096 points read in [expr {[clock milliseconds] - $started}] ms"
    list [format %.6f [dict get $figures sndr_db]] [format %.6f [dict get $figures sfdr_db]] \
        [dict get $figures spur_bin] [dict get $figures band_bin] [dict get $figures signal_bins]
} -result [list [format %.6f [expr {20.0 * log10(0.5 / 1e-3)}]] [format %.6f [expr {20.0 * log10(0.5 / 1e-3)}]] 9 16 3]

test fft-1.5 {the fit returns the DC value and the sine and leaves the spur as residual} -body {
    set spur [sine 1e-3 9 4096]
    set samples [lmap x [sine 0.5 3 4096 0.7] y $spur {expr {$x + $y + 0.1}}]
    set model [arrtune::fft::fit $samples 3]
    set worst 0.0
    foreach r [dict get $model residual] y $spur {
        set worst [expr {max($worst, abs($r - $y))}]
    }
    list [expr {abs([dict get $model dc] - 0.1) < 1e-12}] [expr {abs([dict get $model amplitude] - 0.5) < 1e-12}] \
        [expr {abs([dict get $model signal] - 0.125) < 1e-12}] [expr {$worst < 1e-12}]
} -result {1 1 1 1}

progress "records that must be refused"

test fft-2.1 {a record of 4095 points is refused} -body {
    arrtune::fft::figures [lrepeat 4095 1.0] 8e6 3 31250
} -returnCodes error -result {fft: record length 4095 is not a power of two}

test fft-2.2 {a bitstream file of six samples is refused} -body {
    set samples [arrtune::fft::read_bitstream [file join $cases bitstream_short.txt]]
    arrtune::fft::figures $samples 8e6 3 31250
} -returnCodes error -result {fft: record length 6 is not a power of two}

test fft-2.3 {a missing bitstream file is an error} -body {
    arrtune::fft::read_bitstream [file join $fft_folder absent.txt]
} -returnCodes error -result "fft: bitstream file [file join $fft_folder absent.txt] is missing"

test fft-2.4 {a character other than 0 or 1 is an error naming the file and the position} -body {
    arrtune::fft::read_bitstream [file join $cases bitstream_bad.txt]
} -returnCodes error -result "fft: bitstream file [file join $cases bitstream_bad.txt] has 'x' at line 2, column 3"

test fft-2.5 {0 and 1 read as -1 and +1 with whitespace ignored} -body {
    arrtune::fft::read_bitstream [file join $cases bitstream_good.txt]
} -result {-1 1 1 -1}

test fft-2.6 {the bitstream of a loop with no sine at its input is refused} -body {
    set samples [arrtune::fft::read_bitstream [idle_bitstream [file join $fft_folder idle.txt]]]
    arrtune::fft::figures $samples 8e6 3 31250
} -returnCodes error -match glob -result {fft: no sine at bin 3, fitted power * is below the in-band residual *}

# Set the sine 1 % under and 1 % over a spur at bin 9, which reads exactly
test fft-2.7 {a sine just under the in-band residual is refused} -body {
    set samples [lmap x [sine [expr {1e-2 * sqrt(0.99)}] 3 4096] y [sine 1e-2 9 4096] {expr {$x + $y}}]
    arrtune::fft::figures $samples 8e6 3 31250
} -returnCodes error -result {fft: no sine at bin 3, fitted power 4.95e-05 is below the in-band residual 5e-05}

test fft-2.8 {a sine just over the in-band residual is read} -body {
    set samples [lmap x [sine [expr {1e-2 * sqrt(1.01)}] 3 4096] y [sine 1e-2 9 4096] {expr {$x + $y}}]
    format %.4f [dict get [arrtune::fft::figures $samples 8e6 3 31250] sndr_db]
} -result [format %.4f [expr {10.0 * log10(1.01)}]]

test fft-2.9 {tone bins just outside 1 to the band edge bin are refused} -body {
    set samples [lmap x [sine 0.5 3 4096] y [sine 1e-3 9 4096] {expr {$x + $y}}]
    set messages {}
    foreach bin {0 17} {
        catch {arrtune::fft::figures $samples 8e6 $bin 31250} message
        lappend messages $message
    }
    set messages
} -result {{fft: tone bin 0 is outside 1 to band edge bin 16} {fft: tone bin 17 is outside 1 to band edge bin 16}}

test fft-2.10 {tones at bin 1 and at the band edge bin are read} -body {
    set found {}
    foreach bin {1 16} {
        set samples [lmap x [sine 0.5 $bin 4096] y [sine 1e-3 9 4096] {expr {$x + $y}}]
        lappend found [format %.6f [dict get [arrtune::fft::figures $samples 8e6 $bin 31250] sndr_db]]
    }
    set found
} -result [lrepeat 2 [format %.6f [expr {20.0 * log10(0.5 / 1e-3)}]]]

test fft-2.11 {a tone at fs/2, where the sine column vanishes, is refused} -body {
    arrtune::fft::figures [sine 0.5 3 4096] 8e6 2048 4e6
} -returnCodes error -result {fft: tone bin 2048 is outside 1 to 2047}

progress "the largest of two spurs"

set tone [sine 0.5 3 4096]
set small [sine 1e-3 7 4096]
set large [sine 3e-3 11 4096]

test fft-3.1 {SFDR takes the larger spur when it lies above the smaller} -body {
    set samples [lmap x $tone y $small z $large {expr {$x + $y + $z}}]
    set figures [arrtune::fft::figures $samples 8e6 3 31250]
    list [dict get $figures spur_bin] [format %.6f [dict get $figures sfdr_db]] [format %.6f [dict get $figures sndr_db]]
} -result [list 11 [format %.6f [expr {20.0 * log10(0.5 / 3e-3)}]] [format %.6f [expr {10.0 * log10(0.25 / (1e-6 + 9e-6))}]]]

test fft-3.2 {SFDR takes the larger spur when it lies below the smaller} -body {
    set swapped_small [sine 1e-3 11 4096]
    set swapped_large [sine 3e-3 7 4096]
    set samples [lmap x $tone y $swapped_small z $swapped_large {expr {$x + $y + $z}}]
    set figures [arrtune::fft::figures $samples 8e6 3 31250]
    list [dict get $figures spur_bin] [format %.6f [dict get $figures sfdr_db]]
} -result [list 7 [format %.6f [expr {20.0 * log10(0.5 / 3e-3)}]]]

test fft-3.3 {a spur at bin 2, beside the tone, is found when it is the larger} -body {
    set samples [lmap x $tone y [sine 3e-3 2 4096] z [sine 1e-3 12 4096] {expr {$x + $y + $z}}]
    set figures [arrtune::fft::figures $samples 8e6 3 31250]
    list [dict get $figures spur_bin] [format %.6f [dict get $figures sfdr_db]] [format %.6f [dict get $figures sndr_db]]
} -result [list 2 [format %.6f [expr {20.0 * log10(0.5 / 3e-3)}]] [format %.6f [expr {10.0 * log10(0.25 / (9e-6 + 1e-6))}]]]

test fft-3.4 {a spur at bin 2, beside the tone, gives way to a larger one at bin 12} -body {
    set samples [lmap x $tone y [sine 1e-3 2 4096] z [sine 3e-3 12 4096] {expr {$x + $y + $z}}]
    set figures [arrtune::fft::figures $samples 8e6 3 31250]
    list [dict get $figures spur_bin] [format %.6f [dict get $figures sfdr_db]]
} -result [list 12 [format %.6f [expr {20.0 * log10(0.5 / 3e-3)}]]]

progress "low-frequency tones below the sine"

# Build the sine with a DC offset and tones at bins 1, 2 and 4
# The window couples tones one or two bins apart, and a bin-1 tone with its own
# image, by terms that depend on phase. Neighbouring tones are therefore set in
# quadrature and the bin-1 tone at a cosine phase of 45 degrees, where those
# terms vanish.
set pi 3.141592653589793
set low_tones [lmap x [sine 2e-4 1 4096 [expr {0.75 * $pi}]] \
    y [sine 1.5e-4 2 4096 [expr {1.25 * $pi}]] z [sine 1e-4 4 4096 [expr {1.75 * $pi}]] {expr {$x + $y + $z}}]
set hand_record [lmap x [sine 0.5 3 4096 0.4] y $low_tones {expr {$x + $y + 0.05}}]

# Work out SNDR by hand
#   signal  0.5^2 / 2                                 = 0.125
#   noise   (2e-4^2 + 1.5e-4^2 + 1e-4^2) / 2          = 3.625e-8
#   SNDR    10 log10(0.125 / 3.625e-8)                = 65.38 dB
# The DC offset of 0.05 goes with the fit and is no noise.
# The old count took bins 2 to 4 as signal and 5 to 16 as noise. Of the noise
# only bin 5 holds power, the upper side of the bin-4 tone (1e-4^2 / 12), so it
# read about 10 log10(0.125 / 8.33e-10) = 81.76 dB.
set hand_sndr [expr {10.0 * log10(0.125 / 3.625e-8)}]

test fft-4.1 {tones at bins 1, 2 and 4 and a DC offset read the SNDR of the hand calculation} -body {
    set figures [arrtune::fft::figures $hand_record 8e6 3 31250]
    progress [format "low tones: SNDR %.3f dB, hand calculation %.3f dB, SFDR %.3f dB at bin %d" \
        [dict get $figures sndr_db] $hand_sndr [dict get $figures sfdr_db] [dict get $figures spur_bin]]
    expr {abs([dict get $figures sndr_db] - $hand_sndr) <= 0.5}
} -result 1

test fft-4.2 {the old count of bins 5 to 16 reads the same record at least 3 dB high} -body {
    set power [arrtune::fft::powers $hand_record]
    set signal [tcl::mathop::+ {*}[lrange $power 2 4]]
    set noise [tcl::mathop::+ {*}[lrange $power 5 16]]
    set old [expr {10.0 * log10($signal / $noise)}]
    set new [dict get [arrtune::fft::figures $hand_record 8e6 3 31250] sndr_db]
    progress [format "low tones: old count %.3f dB, new %.3f dB" $old $new]
    expr {$old - $new >= 3.0}
} -result 1

progress "white noise on a wide band"

# Read a sine in white noise over a quarter of fs
# Bins 0 to B hold (2B + 1) s^2 / N of white noise, less 3 s^2 / N for the
# three terms of the fit. The band is widened to fs/4 because the noise sum of
# one record scatters by some 1.6 dB rms over 16 bins, against 0.1 dB over
# these 4096.
test fft-5.1 {a sine in white noise of known variance reads its expected in-band SNDR} -body {
    set count 16384
    set sigma 0.01
    set deviates [arrtune::model::normals $count 20261222]
    set samples [lmap x [sine 0.5 3 $count 1.1] z $deviates {expr {$x + $sigma * $z}}]
    set figures [arrtune::fft::figures $samples 8e6 3 2e6]
    set band [dict get $figures band_bin]
    set expected [expr {10.0 * log10(0.125 / ($sigma * $sigma * (2.0 * $band - 2.0) / $count))}]
    progress [format "white noise: SNDR %.3f dB over %d bins, expected %.3f dB" \
        [dict get $figures sndr_db] [expr {$band + 1}] $expected]
    expr {abs([dict get $figures sndr_db] - $expected) <= 0.5}
} -result 1

progress "agreement with numpy"

test fft-6.1 {Tcl and numpy agree on the model's bitstream} -body {
    set python [numpy_python]
    set sizing [arrtune::netlist::read_sizing [file join $cases model_sizing.tcl]]
    set loop [arrtune::model::parameters $sizing tt_27]
    set noise [expr {[dict get $sizing dsm.noise.ktc_uv] * 1e-6 * sqrt(128) / [dict get $loop vdd]}]
    set result [arrtune::model::bench $loop $noise]
    set path [file join $fft_folder bitstream.txt]
    arrtune::fft::write_bitstream [dict get $result bits] $path

    # Read the file with both
    set bin [dict get $result tone_bin]
    set ours [arrtune::fft::figures [arrtune::fft::read_bitstream $path] 8e6 $bin 31250]
    set bins [file join $fft_folder bins.txt]
    set tool [file join $root tools fft_numpy.py]
    set printed [exec $python $tool $path 8e6 $bin 31250 --bins $bins 2>@1]

    # Compare figures and every in-band bin
    set problems [disagreements $ours $printed]
    set channel [open $bins r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != [llength [dict get $ours power]]} {
        lappend problems "numpy gives [llength $lines] bins, Tcl [llength [dict get $ours power]]"
    }
    set worst 0.0
    foreach line $lines power [dict get $ours power] {
        lassign $line k numpy_power
        set relative [expr {abs($power - $numpy_power) / $numpy_power}]
        set worst [expr {max($worst, $relative)}]
        if {$relative > 1e-9} {
            lappend problems "bin $k differs by $relative"
        }
    }
    progress [format "worst bin %.2g relative" $worst]
    set problems
} -result {}

foreach point {tt_27 slowest} {
    test fft-6.2.$point "Tcl and numpy agree on the bitstream of the built sizing at $point" -body {
        set path [file join $fft_folder built_$point.txt]
        set result [arrtune::model::run build/size/dsm.tcl $point $path]
        set ours [arrtune::fft::figures [arrtune::fft::read_bitstream $path] 8e6 [dict get $result tone_bin] 31250]
        lassign [run_numpy $path 8e6 [dict get $result tone_bin] 31250] status printed
        if {$status != 0} {
            error "numpy exited with $status: $printed"
        }
        disagreements $ours $printed
    } -result {}
}

test fft-6.3 {Tcl and numpy agree on the record with low-frequency tones} -body {
    set path [file join $fft_folder hand.txt]
    set channel [open $path w]
    foreach x $hand_record {
        puts $channel [format %.17g $x]
    }
    close $channel
    set ours [arrtune::fft::figures $hand_record 8e6 3 31250]
    lassign [run_numpy $path 8e6 3 31250 --samples] status printed
    if {$status != 0} {
        error "numpy exited with $status: $printed"
    }
    disagreements $ours $printed
} -result {}

progress "records that numpy must refuse"

test fft-6.4 {numpy refuses the bitstream with no sine} -body {
    set path [idle_bitstream [file join $fft_folder idle.txt]]
    join [run_numpy $path 8e6 3 31250] ": "
} -match glob -result {1: fft_numpy: no sine at bin 3, fitted power * is below the in-band residual *}

test fft-6.5 {numpy refuses a bitstream of six samples} -body {
    join [run_numpy [file join $cases bitstream_short.txt] 8e6 3 31250] ": "
} -result {1: fft_numpy: record length 6 is not a power of two}

test fft-6.6 {numpy refuses a bitstream with a character other than 0 or 1} -body {
    join [run_numpy [file join $cases bitstream_bad.txt] 8e6 3 31250] ": "
} -result "1: fft_numpy: bitstream file [file join $cases bitstream_bad.txt] has 'x' at line 2, column 3"

test fft-6.7 {numpy refuses a missing bitstream file} -body {
    join [run_numpy [file join $fft_folder absent.txt] 8e6 3 31250] ": "
} -result "1: fft_numpy: bitstream file [file join $fft_folder absent.txt] is missing"

test fft-6.8 {numpy refuses a sample file with a line that is not a number} -body {
    set path [file join $fft_folder garbled_samples.txt]
    set channel [open $path w]
    puts $channel "0.25\n-0.5\n0.1.2\n0.0"
    close $channel
    join [run_numpy $path 8e6 3 31250 --samples] ": "
} -result "1: fft_numpy: sample file [file join $fft_folder garbled_samples.txt] has '0.1.2' at line 3"

finish
