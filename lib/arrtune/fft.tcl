# Spectrum of a bitstream record

namespace eval arrtune::fft {}

# Check that a record length is a power of two
proc arrtune::fft::check_length {count} {
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "fft: record length $count is not a power of two"
    }
}

# Transform a complex record, radix 2
proc arrtune::fft::transform {real {imag {}}} {
    set count [llength $real]
    check_length $count
    if {$imag eq ""} {
        set imag [lrepeat $count 0.0]
    } elseif {[llength $imag] != $count} {
        error "fft: real and imaginary parts differ in length"
    }

    # Reorder by bit reversal
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imag $i]
            lset imag $i [lindex $imag $j]
            lset imag $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Tabulate the twiddle factors directly, never by recurrence
    set half [expr {$count / 2}]
    set cosines {}
    set sines {}
    set pi 3.141592653589793
    for {set k 0} {$k < $half} {incr k} {
        set angle [expr {-2.0 * $pi * $k / $count}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }

    # Combine butterflies stage by stage
    for {set size 2} {$size <= $count} {incr size $size} {
        set span [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set k 0} {$k < $span} {incr k} {
                set wr [lindex $cosines [expr {$k * $stride}]]
                set wi [lindex $sines [expr {$k * $stride}]]
                set top [expr {$start + $k}]
                set bottom [expr {$top + $span}]
                set br [lindex $real $bottom]
                set bi [lindex $imag $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $top]
                set ai [lindex $imag $top]
                lset real $top [expr {$ar + $tr}]
                lset imag $top [expr {$ai + $ti}]
                lset real $bottom [expr {$ar - $tr}]
                lset imag $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $real $imag]
}

# Return the periodic Hann window
proc arrtune::fft::hann {count} {
    set pi 3.141592653589793
    set window {}
    for {set n 0} {$n < $count} {incr n} {
        lappend window [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $count)}]
    }
    return $window
}

# Return the power of bins 0 to N/2 of a Hann-windowed record
# The scale divides out the window's energy, so white noise of variance s^2
# sums to s^2 over all bins and to (2B + 1) s^2 / N over bins 0 to B. A
# coherent sine of amplitude A sums to A^2/2 over its three bins from bin 2 up.
# At bin 1 its image at bin -1 also spreads into DC, so the sum there depends
# on the phase.
proc arrtune::fft::powers {samples} {
    set count [llength $samples]
    check_length $count
    set window [hann $count]
    set weighted {}
    set energy 0.0
    foreach x $samples w $window {
        lappend weighted [expr {$w * $x}]
        set energy [expr {$energy + $w * $w}]
    }
    lassign [transform $weighted] real imag
    set scale [expr {2.0 / ($count * $energy)}]
    set result {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set power [expr {$scale * ([lindex $real $k] ** 2 + [lindex $imag $k] ** 2)}]
        if {$k == 0 || $k == $count / 2} {
            set power [expr {$power / 2.0}]
        }
        lappend result $power
    }
    return $result
}

# Return the bin of a band edge
proc arrtune::fft::edge_bin {fs count edge} {
    return [expr {int(floor($edge * $count / double($fs) + 1e-9))}]
}

# Fit DC and the coherent sine at a bin, and subtract them
# At a whole bin between DC and fs/2 the three columns are orthogonal over the
# record, so the least-squares fit is their projection.
proc arrtune::fft::fit {samples tone} {
    set count [llength $samples]
    check_length $count
    if {$tone < 1 || $tone >= $count / 2} {
        error "fft: tone bin $tone is outside 1 to [expr {$count / 2 - 1}]"
    }

    # Project onto DC, cosine and sine
    set pi 3.141592653589793
    set cosines {}
    set sines {}
    set sum 0.0
    set in_phase 0.0
    set quadrature 0.0
    set n 0
    foreach x $samples {
        set angle [expr {2.0 * $pi * (($tone * $n) % $count) / $count}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        lappend cosines $c
        lappend sines $s
        set sum [expr {$sum + $x}]
        set in_phase [expr {$in_phase + $x * $c}]
        set quadrature [expr {$quadrature + $x * $s}]
        incr n
    }
    set dc [expr {$sum / $count}]
    set a [expr {2.0 * $in_phase / $count}]
    set b [expr {2.0 * $quadrature / $count}]

    # Subtract the fit
    set residual [lmap x $samples c $cosines s $sines {expr {$x - $dc - $a * $c - $b * $s}}]
    return [dict create dc $dc amplitude [expr {hypot($a, $b)}] \
        signal [expr {($a * $a + $b * $b) / 2.0}] residual $residual]
}

# Read SNDR and SFDR from the residual's bin powers and the fitted signal
# Every bin from DC to the band edge is noise and distortion. The spur search
# takes in DC's and the tone's bins as well, because the fit leaves only
# residual there; low-frequency noise can therefore set the SFDR. Each spur is
# the sum of its bin and the in-band bins on either side, because the window
# spreads a coherent harmonic over three bins.
proc arrtune::fft::judge {power signal band} {
    set last [expr {[llength $power] - 1}]
    if {$band < 1 || $band > $last} {
        error "fft: band edge bin $band is outside 1 to $last"
    }

    # Sum the noise bins
    set noise 0.0
    set noise_bins {}
    for {set k 0} {$k <= $band} {incr k} {
        set noise [expr {$noise + [lindex $power $k]}]
        lappend noise_bins $k
    }
    if {$noise <= 0.0 || $signal <= 0.0} {
        error "fft: signal [format %.3g $signal] or noise [format %.3g $noise] is not positive"
    }

    # Find the largest spur group
    set spur 0.0
    set spur_bin -1
    for {set k 0} {$k <= $band} {incr k} {
        set group 0.0
        for {set j [expr {max(0, $k - 1)}]} {$j <= min($band, $k + 1)} {incr j} {
            set group [expr {$group + [lindex $power $j]}]
        }
        if {$group > $spur} {
            set spur $group
            set spur_bin $k
        }
    }

    set sndr [expr {10.0 * log10($signal / $noise)}]
    return [dict create sndr_db $sndr sqnr_db $sndr \
        sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        signal $signal noise $noise spur $spur spur_bin $spur_bin noise_bins $noise_bins]
}

# Read the figures of a record
# A record without a sine still fits the noise in the tone's bin, so a fitted
# sine weaker than the in-band residual (SNDR under 0 dB) is refused.
proc arrtune::fft::figures {samples fs tone edge} {
    set count [llength $samples]
    check_length $count
    if {$edge <= 0 || $edge > $fs / 2.0} {
        error "fft: band edge $edge Hz is outside 0 to fs/2"
    }
    set band [edge_bin $fs $count $edge]
    if {$tone < 1 || $tone > $band} {
        error "fft: tone bin $tone is outside 1 to band edge bin $band"
    }

    # Fit, then window the residual
    set model [fit $samples $tone]
    set power [powers [dict get $model residual]]
    set result [judge $power [dict get $model signal] $band]
    if {[dict get $result signal] < [dict get $result noise]} {
        error [format "fft: no sine at bin %d, fitted power %.3g is below the in-band residual %.3g" \
            $tone [dict get $result signal] [dict get $result noise]]
    }

    dict set result signal_bins $tone
    dict set result dc [dict get $model dc]
    dict set result amplitude [dict get $model amplitude]
    dict set result band_bin $band
    dict set result count $count
    dict set result power [lrange $power 0 $band]
    return $result
}

# Read a bitstream file of 0 and 1 into -1 and +1
proc arrtune::fft::read_bitstream {path} {
    if {![file isfile $path]} {
        error "fft: bitstream file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set samples {}
    set line 1
    set column 0
    foreach character [split $text ""] {
        incr column
        if {$character eq "0"} {
            lappend samples -1
        } elseif {$character eq "1"} {
            lappend samples 1
        } elseif {$character eq "\n"} {
            incr line
            set column 0
        } elseif {![string is space $character]} {
            error "fft: bitstream file $path has '$character' at line $line, column $column"
        }
    }
    return $samples
}

# Write a bitstream of -1 and +1 as 0 and 1
proc arrtune::fft::write_bitstream {samples path} {
    set text {}
    foreach bit $samples {
        append text [expr {$bit > 0 ? 1 : 0}]
    }
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel $text
    close $channel
    file rename -force $path.new $path
}
