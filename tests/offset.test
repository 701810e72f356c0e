# OTA1 offset against a Monte Carlo run

source [file join [file dirname [info script]] setup.tcl]

proc progress {text} {
    puts "offset.test: $text"
    flush stdout
}

# Sample sigma
# By hand: 1, 2, 3, 4 have mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5, over 3 is 1.6667.
test offset-1.1 {the sample sigma of four values is that of a hand calculation} -body {
    arrtune::check::sigma {1 2 3 4}
} -match close -result [expr {sqrt(5.0 / 3.0)}]

test offset-1.2 {the sigma does not depend on the order of the values} -body {
    expr {[arrtune::check::sigma {4 1 3 2}] == [arrtune::check::sigma {1 2 3 4}]}
} -result 1

test offset-1.3 {one value gives no sigma} -body {
    arrtune::check::sigma {1.0}
} -returnCodes error -result {check: a sigma needs at least two values, got 1}

test offset-1.4 {a garbled value fails} -body {
    arrtune::check::sigma {1.0 2.x 3.0}
} -returnCodes error -result {check: '2.x' is not a number}

# Predicted against found sigma, as a share of the prediction
test offset-2.1 {a found sigma of half or twice the prediction does not agree} -body {
    list [arrtune::check::agrees 0.70 1.40 0.25] [arrtune::check::agrees 2.80 1.40 0.25]
} -result {0 0}

test offset-2.2 {a found sigma just inside 25 % agrees, just outside does not, on either side} -body {
    list [arrtune::check::agrees 1.06 1.40 0.25] [arrtune::check::agrees 1.74 1.40 0.25] \
        [arrtune::check::agrees 1.04 1.40 0.25] [arrtune::check::agrees 1.76 1.40 0.25]
} -result {1 1 0 0}

# Found sigma against the sizing's bound
test offset-2.3 {a sigma just past the bound fails and one just inside passes} -body {
    list [arrtune::check::at_most 1.71 1.7] [arrtune::check::at_most 1.69 1.7]
} -result {0 1}

test offset-2.4 {a garbled sigma or bound fails} -body {
    list [catch {arrtune::check::at_most 1.2x 1.7}] [catch {arrtune::check::at_most 1.2 {}}]
} -result {1 1}

# Monte Carlo of the schematic OTA at tt, 27 C
# The kit draws threshold mismatch only. 200 copies in one deck keep the
# estimate within about 5 % (one sigma) of the true spread.
set sizing [arrtune::netlist::read_sizing build/size/dsm.tcl]
set predicted [dict get $sizing dsm_ota1.check.tt_27.offset_sigma_mv]
set copies 200
set seed 20261222
progress "running $copies mismatch copies of dsm_ota1 at tt, 27 C, seed $seed"
set started [clock milliseconds]
set offsets [arrtune::check::ota1_offsets [makeDirectory offset] $seed $copies]
set found [arrtune::check::sigma $offsets]
progress [format "offset sigma predicted %.3f mV, found %.3f mV over %d copies (%+.1f %%) in %.1f s" \
    $predicted $found [llength $offsets] [expr {100.0 * ($found - $predicted) / $predicted}] \
    [expr {([clock milliseconds] - $started) / 1000.0}]]

test offset-3.1 {the Monte Carlo gives a figure for every copy} -body {
    llength $offsets
} -result $copies

test offset-3.2 {the offset sigma found is within 25 % of the sizing's prediction} -body {
    arrtune::check::agrees $found $predicted 0.25
} -result 1

test offset-3.3 {the offset sigma found stays within the sizing's bound} -body {
    set bound [dict get $arrtune::size::plan offset_sigma_max_mv]
    progress [format "offset sigma found %.3f mV against the bound of %.2f mV" $found $bound]
    arrtune::check::at_most $found $bound
} -result 1

finish
