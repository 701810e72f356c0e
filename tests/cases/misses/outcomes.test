# Known misses of every outcome

source [file join [file dirname [info script]] .. .. setup.tcl]

set offset 2

test ordinary-1.1 {an ordinary test passes} -body {
    expr {1 + 1}
} -result 2

test ordinary-1.2 {a test whose constraint is off is skipped} -constraints neverSet -body {
    expr {1 + 1}
} -result 2

miss wrong-1.1 {a miss that returns another value} -body {
    expr {1 + $offset}
} -result 4

miss right-1.1 {a miss that returns its result} -body {
    expr {2 + $offset}
} -result 4

miss raises-1.1 {a miss whose body raises} -body {
    error "no settling figure"
} -result 1

miss setup-1.1 {a miss whose input file is missing} -setup {
    set channel [open [file join $cases misses nothere.txt]]
} -body {
    gets $channel
} -cleanup {
    catch {close $channel}
} -result 1

miss glob-1.1 {a glob miss that matches} -body {
    list 1 0.842
} -match glob -result {1 *}

miss glob-1.2 {a glob miss just off its pattern} -body {
    list 0 0.842
} -match glob -result {1 *}

miss percent-1.1 {a miss that takes a customMatch name of the suite} -body {
    expr {1.011 * $offset}
} -match percent -result 2.0

finish
