# Comparator sizing

source [file join [file dirname [info script]] setup.tcl]

set capacitors [dict create cf2_f 8.4872e-13 cs2_f 2.1218e-13 cd2_f 5.3045e-14]
set ota [dict create tt_27 [dict create gain_db 57.0 gm_us 199.0]]

# Worst point of the decision time
test comparator-1.1 {the slowest decision is picked when it comes last} -body {
    arrtune::size::slowest {tt_27 3.1 ss_-40 11.0}
} -result ss_-40

test comparator-1.2 {the slowest decision is picked when it comes first} -body {
    arrtune::size::slowest {ss_-40 11.0 tt_27 3.1}
} -result ss_-40

# Mismatch coefficient read from the kit
test comparator-2.1 {the threshold mismatch of nfet_01v8_lvt is the kit's} -body {
    arrtune::size::mismatch nfet_01v8_lvt
} -result 5.456e-03

test comparator-2.2 {an unknown device has no mismatch coefficient} -body {
    arrtune::size::mismatch nofet
} -returnCodes error -match glob -result {*gives no threshold mismatch of nofet}

# Pair area from the offset aim
# By hand: 3 x sqrt(2) x 5.456 mV / 15 mV = 1.5432, squared 2.3815 um2, over L = 0.5 um
# is 4.763 um of width.
test comparator-3.1 {the input pair width follows the offset aim} -body {
    dict get [arrtune::size::comparator_design 1 1] W_IN
} -result 4.763

# Sizing end to end
test comparator-4.1 {the comparator sizes within the delay aim at every point} -body {
    lassign [arrtune::size::comparator $capacitors $ota] sizes results slow
    expr {[dict get $results $slow delay_ns] <= [dict get $arrtune::size::comparator_plan delay_aim_ns]}
} -result 1

# The fastest size in the search decides in 8.17 ns at its slowest point.
test comparator-4.2 {a delay aim just above the fastest size is met} -setup {
    set saved $arrtune::size::comparator_plan
    dict set arrtune::size::comparator_plan delay_aim_ns 8.2
} -body {
    lassign [arrtune::size::comparator $capacitors $ota] sizes results slow
    list [dict get $sizes NF_TAIL] [dict get $sizes W_LN]
} -cleanup {
    set arrtune::size::comparator_plan $saved
} -result {8 3.0}

test comparator-4.3 {a delay aim just past what any size meets fails} -setup {
    set saved $arrtune::size::comparator_plan
    dict set arrtune::size::comparator_plan delay_aim_ns 8.1
} -body {
    arrtune::size::comparator $capacitors $ota
} -cleanup {
    set arrtune::size::comparator_plan $saved
} -returnCodes error -match glob -result {size: no comparator size decides 1.0 mV within 8.1 ns at every point}

finish
