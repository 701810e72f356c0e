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
} -result [list [format %.6f [expr {20.0 * log10(0.5 / 1e-3)}]] [format %.6f [expr {20.0 * log10(0.5 / 1e-3)}]] 9 16 {2 3 4}]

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

progress "agreement with numpy on the model's bitstream"

test fft-4.1 {Tcl and numpy agree on the model's bitstream} -body {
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
    set theirs [dict create {*}[split $printed]]

    # Compare figures and every in-band bin
    set problems {}
    foreach name {sndr_db sfdr_db sqnr_db} {
        set gap [expr {abs([dict get $ours $name] - [dict get $theirs $name])}]
        if {$gap > 0.1} {
            lappend problems "$name differs by $gap dB"
        }
    }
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
    progress [format "Tcl SNDR %.4f, numpy %.4f dB; Tcl SFDR %.4f, numpy %.4f dB; worst bin %.2g relative" \
        [dict get $ours sndr_db] [dict get $theirs sndr_db] [dict get $ours sfdr_db] [dict get $theirs sfdr_db] $worst]
    set problems
} -result {}

finish
