# Capacitor sizing

source [file join [file dirname [info script]] setup.tcl]

# kT/C against a hand calculation
# By hand: 4 x 1.380649e-23 J/K x 398.15 K / (0.25 pF x 128) = 6.8714e-10 V2, so 26.213 uV.
test capacitors-1.1 {in-band kT/C of 0.25 pF at 125 C matches the hand figure} -body {
    format %.3f [expr {1e6 * [arrtune::size::ktc_noise 0.25e-12 398.15 128]}]
} -result 26.213

test capacitors-1.2 {halving Cs1 raises the kT/C noise by the square root of 2} -body {
    set full [arrtune::size::ktc_noise 0.5e-12 398.15 128]
    set half [arrtune::size::ktc_noise 0.25e-12 398.15 128]
    format %.4f [expr {$half / $full}]
} -result 1.4142

# MIM unit against the kit's area formula
# By hand: 2 fF/um2 x (5 + 0.15 um)^2 = 53.045 fF.
test capacitors-2.1 {a 5 um MIM unit is 53.045 fF} -body {
    format %.3f [expr {1e15 * [arrtune::size::mim 5.0]}]
} -result 53.045

# Unit counts
test capacitors-3.1 {the counts keep the coefficients of the loop} -body {
    set values [arrtune::size::capacitors]
    list [dict get $values n_cs1] [dict get $values n_cf1] [dict get $values n_cs2] \
        [dict get $values n_cd2] [dict get $values n_cf2]
} -result {5 40 4 1 16}

test capacitors-3.2 {Cs1 meets the kT/C budget of 26 uV at 125 C} -body {
    set values [arrtune::size::capacitors]
    expr {[dict get $values ktc_uv] <= 26.0 && [dict get $values cs1_f] >= [dict get $values cs1_least_f]}
} -result 1

# Five units give 25.45 uV, so a budget of 25.5 uV keeps five and 25.4 uV needs six
test capacitors-3.3 {a budget just above five units' noise keeps five units} -setup {
    set saved $arrtune::size::plan
    dict set arrtune::size::plan ktc_budget_uv 25.5
} -body {
    dict get [arrtune::size::capacitors] n_cs1
} -cleanup {
    set arrtune::size::plan $saved
} -result 5

test capacitors-3.4 {a budget just under five units' noise needs a sixth unit} -setup {
    set saved $arrtune::size::plan
    dict set arrtune::size::plan ktc_budget_uv 25.4
} -body {
    dict get [arrtune::size::capacitors] n_cs1
} -cleanup {
    set arrtune::size::plan $saved
} -result 6

finish
