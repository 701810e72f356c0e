# Spectrum of a bitstream record

namespace eval arrtune::fft {
    # The periodic Hann window puts a coherent tone into its bin and the bin
    # on either side and nothing else, so the signal is the tone's bin plus
    # and minus one. Taking plus and minus two would also take the lower bin
    # of the second harmonic when the tone sits at bin 3.
    variable signal_span 1
    variable dc_bins 3
}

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
# A coherent sine of amplitude A sums to A^2/2 over its bins, and white noise
# of variance s^2 sums to s^2 over all bins.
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

# Read SNDR, SFDR and SQNR from the bin powers
# Each spur is the sum of its bin and the bins on either side that are noise
# bins, because the window spreads a coherent harmonic over three bins.
proc arrtune::fft::judge {power tone band} {
    variable signal_span
    variable dc_bins
    set last [expr {[llength $power] - 1}]
    if {$band < 1 || $band > $last} {
        error "fft: band edge bin $band is outside 1 to $last"
    }
    if {$tone < $dc_bins || $tone > $band} {
        error "fft: tone bin $tone is outside $dc_bins to $band"
    }

    # Sum the signal bins
    set signal 0.0
    set signal_bins {}
    for {set k [expr {$tone - $signal_span}]} {$k <= $tone + $signal_span} {incr k} {
        set signal [expr {$signal + [lindex $power $k]}]
        lappend signal_bins $k
    }

    # Sum the noise bins
    set noise 0.0
    set noise_bins {}
    for {set k $dc_bins} {$k <= $band} {incr k} {
        if {$k in $signal_bins} {
            continue
        }
        set noise [expr {$noise + [lindex $power $k]}]
        lappend noise_bins $k
    }
    if {[llength $noise_bins] == 0} {
        error "fft: no noise bin between DC and band edge bin $band"
    }
    if {$noise <= 0.0 || $signal <= 0.0} {
        error "fft: signal [format %.3g $signal] or noise [format %.3g $noise] is not positive"
    }

    # Find the largest spur group
    set spur 0.0
    set spur_bin -1
    foreach k $noise_bins {
        set group 0.0
        foreach j [list [expr {$k - 1}] $k [expr {$k + 1}]] {
            if {$j in $noise_bins} {
                set group [expr {$group + [lindex $power $j]}]
            }
        }
        if {$group > $spur} {
            set spur $group
            set spur_bin $k
        }
    }

    set sndr [expr {10.0 * log10($signal / $noise)}]
    return [dict create sndr_db $sndr sqnr_db $sndr \
        sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        signal $signal noise $noise spur $spur spur_bin $spur_bin \
        signal_bins $signal_bins noise_bins $noise_bins]
}

# Read the figures of a record
proc arrtune::fft::figures {samples fs tone edge} {
    set count [llength $samples]
    check_length $count
    if {$edge <= 0 || $edge > $fs / 2.0} {
        error "fft: band edge $edge Hz is outside 0 to fs/2"
    }
    set band [edge_bin $fs $count $edge]
    set power [powers $samples]
    set result [judge $power $tone $band]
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
