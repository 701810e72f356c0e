# Reduced RC netlists against Magic's full RC netlists

source [file join [file dirname [info script]] setup.tcl]

# Tolerances, one figure just past each
test extraction-1.1 {a gain just over 0.1 dB in V/V apart is a miss} -body {
    llength [arrtune::check::extraction_misses {dc_gain_db 55.0} {dc_gain_db 55.101}]
} -result 1

test extraction-1.2 {a gain just under 0.1 dB apart, lower, is no miss} -body {
    arrtune::check::extraction_misses {dc_gain_db 55.0} {dc_gain_db 54.901}
} -result {}

# The bound is 1.158 % in V/V either way, which on the low side is 0.1012 dB
test extraction-1.12 {a gain just past and just inside the bound on the low side, inside on the high side} -body {
    list [llength [arrtune::check::extraction_misses {dc_gain_db 55.0} {dc_gain_db 54.898}]] \
        [llength [arrtune::check::extraction_misses {dc_gain_db 55.0} {dc_gain_db 54.899}]] \
        [llength [arrtune::check::extraction_misses {dc_gain_db 55.0} {dc_gain_db 55.099}]]
} -result {1 0 0}

test extraction-1.3 {unity-gain frequency just over 1 % apart in both directions} -body {
    list [llength [arrtune::check::extraction_misses {ugf_mhz 30} {ugf_mhz 30.31}]] \
        [llength [arrtune::check::extraction_misses {ugf_mhz 30} {ugf_mhz 29.69}]] \
        [llength [arrtune::check::extraction_misses {ugf_mhz 30} {ugf_mhz 30.29}]]
} -result {1 1 0}

test extraction-1.4 {phase margin just over and under 1 %} -body {
    list [llength [arrtune::check::extraction_misses {pm_deg 57} {pm_deg 57.58}]] \
        [llength [arrtune::check::extraction_misses {pm_deg 57} {pm_deg 57.56}]]
} -result {1 0}

test extraction-1.5 {offset just over and under the bench's 0.25 mV resolution} -body {
    list [llength [arrtune::check::extraction_misses {offset_mv -0.25} {offset_mv 0.01}]] \
        [llength [arrtune::check::extraction_misses {offset_mv -0.25} {offset_mv -0.01}]]
} -result {1 0}

test extraction-1.6 {delay just over and under 2 %, kickback just over and under 5 %} -body {
    list [llength [arrtune::check::extraction_misses {delay_ns 6.0} {delay_ns 6.121}]] \
        [llength [arrtune::check::extraction_misses {delay_ns 6.0} {delay_ns 5.881}]] \
        [llength [arrtune::check::extraction_misses {kickback_mv 2.0} {kickback_mv 2.101}]] \
        [llength [arrtune::check::extraction_misses {kickback_mv 2.0} {kickback_mv 1.901}]]
} -result {1 0 1 0}

test extraction-1.10 {settling error just over and under 0.01 % apart, both ways} -body {
    list [llength [arrtune::check::extraction_misses {error_pct 0.050} {error_pct 0.0601}]] \
        [llength [arrtune::check::extraction_misses {error_pct 0.0601} {error_pct 0.050}]] \
        [llength [arrtune::check::extraction_misses {error_pct 0.050} {error_pct 0.0599}]]
} -result {1 1 0}

test extraction-1.11 {noise figures just over and under 2 %, both ways} -body {
    set results {}
    foreach name {input_noise_uv white_p1_uv white_p2_uv flicker_uv} {
        lappend results [llength [arrtune::check::extraction_misses [list $name 20.0] [list $name 20.41]]] \
            [llength [arrtune::check::extraction_misses [list $name 20.41] [list $name 20.0]]] \
            [llength [arrtune::check::extraction_misses [list $name 20.0] [list $name 19.61]]]
    }
    set results
} -result {1 1 0 1 1 0 1 1 0 1 1 0}

test extraction-1.7 {a figure on only one netlist fails} -body {
    arrtune::check::extraction_misses {delay_ns 6.0 kickback_mv 2} {delay_ns 6.0}
} -returnCodes error -result {check: kickback_mv is measured on only one of the two netlists}

test extraction-1.8 {a garbled figure fails} -body {
    arrtune::check::extraction_misses {delay_ns 6.0} {delay_ns nan}
} -returnCodes error -result {check: delay_ns is not a number: '6.0' and 'nan'}

test extraction-1.9 {no figure to compare fails} -body {
    arrtune::check::extraction_misses {cycles 8} {cycles 8}
} -returnCodes error -result {check: no figure to compare}

# Simulate every bench of both cells on both netlists at tt, 27 C
# The full netlist is build/rc/CELL/unreduced.spice: Magic's whole resistance
# network with the same capacitors, from the same extraction.
set runs {
    ota1_ac benches/ota1_ac.sp dsm_ota1 {dc_gain_db ugf_mhz pm_deg}
    comparator benches/comparator.sp dsm_comparator {offset_mv delay_ns}
    comparator_kickback build/benches/comparator_kickback.sp dsm_comparator {kickback_mv}
}
set folder [file join [temporaryDirectory] extraction]
set jobs {}
foreach {bench deck cell names} $runs {
    foreach kind {unreduced reduced} {
        set netlist [expr {$kind eq "reduced" ? "build/rc/$cell.spice" : "build/rc/$cell/unreduced.spice"}]
        set path [arrtune::check::bench_deck $deck $netlist [file join $folder $bench.$kind] tt 27 1.2]
        lappend jobs [list [file dirname $path] "ngspice -b [file tail $path] >run.log 2>&1"]
    }
}
puts "extraction: running [llength $jobs] benches at tt, 27 C on [arrtune::workers] cores"
set started [clock milliseconds]
set failure [catch {arrtune::run_parallel $jobs} message]
puts "extraction: the runs took [expr {([clock milliseconds] - $started) / 1000}] s"

# Read one run's figures and its CPU
proc run_figures {folder names} {
    set channel [open [file join $folder run.log]]
    set text [read $channel]
    close $channel
    set figures [arrtune::check::figures $text $names]
    set cost [arrtune::check::cost $text]
    puts "extraction: [file tail $folder]: $figures, [dict get $cost cpu_s] s of CPU"
    return $figures
}

test extraction-2.1 {every run finished} -body {
    list $failure
} -result 0

foreach {bench deck cell names} $runs {
    test extraction-2.$bench "$bench on the reduced RC netlist agrees with the full one at tt, 27 C" -body {
        set full [run_figures [file join $folder $bench.unreduced] $names]
        set reduced [run_figures [file join $folder $bench.reduced] $names]
        arrtune::check::extraction_misses $full $reduced
    } -result {}
}

file delete -force $folder
finish
