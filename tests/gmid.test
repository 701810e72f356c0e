# gm/ID table reader

source [file join [file dirname [info script]] setup.tcl]

set tiny [file join $cases tiny.tab]

# Interpolate between two values
proc between {low high fraction} {
    expr {$low + ($high - $low) * $fraction}
}

# Interpolate four corners over VGS and VDS
# Corners come as {VGS low VDS low} {VGS low VDS high} {VGS high VDS low} {VGS high VDS high}.
proc square {corners vgs_fraction vds_fraction} {
    lassign $corners low_low low_high high_low high_high
    between [between $low_low $low_high $vds_fraction] \
        [between $high_low $high_high $vds_fraction] $vgs_fraction
}

# Work out the point L 0.6, VSB 0.05, VGS 0.8, VDS 0.9 by hand
# L is 0.2 of the way from 0.5 to 1.0, VSB 0.25 from 0 to 0.2, VGS 0.25 from 0.65
# to 1.25 and VDS 0.5 from 0.6 to 1.2; the corners are copied from tiny.tab.
proc by_hand {corners} {
    lassign $corners short_low short_high long_low long_high
    set short [between [square $short_low 0.25 0.5] [square $short_high 0.25 0.5] 0.25]
    set long [between [square $long_low 0.25 0.5] [square $long_high 0.25 0.5] 0.25]
    between $short $long 0.2
}
set id_w_by_hand [by_hand {
    {12e-6 14e-6 36e-6 38e-6} {9e-6 10.5e-6 27e-6 28.5e-6}
    {6e-6 7e-6 18e-6 19e-6} {4.5e-6 5.25e-6 13.5e-6 14.25e-6}
}]
set gm_id_by_hand [by_hand {
    {15 15 6 6} {14 14 5 5}
    {18 19 9 10} {17 18 8 9}
}]

# Interpolation
test gmid-1.1 {lookup between grid values on every axis matches the hand interpolation} -body {
    set point [arrtune::gmid::lookup $tiny 0.6 0.05 0.8 0.9]
    list [dict get $point id_w] [dict get $point gm_id]
} -match close -result [list $id_w_by_hand $gm_id_by_hand]

test gmid-1.2 {the hand interpolation of id_w comes to 16.03125 uA} -body {
    set id_w_by_hand
} -match close -result 16.03125e-6

test gmid-1.3 {lookup on the far corner of the grid returns the table row} -body {
    set point [arrtune::gmid::lookup $tiny 1.0 0.2 1.25 1.2]
    dict values $point
} -match close -result {1.425e-05 9 32 3e+09 3.1e-15 0.46 5e-16}

test gmid-1.4 {lookup names the quantities in table order} -body {
    dict keys [arrtune::gmid::lookup $tiny 0.5 0 0.05 0]
} -result {id_w gm_id gm_gds ft cgg_w vth cdd_w}

# Points outside the grid
test gmid-2.1 {an L just above the grid fails naming the table and the value} -body {
    arrtune::gmid::lookup $tiny 1.01 0 0.65 0.6
} -returnCodes error -match glob -result {*table tiny*l = 1.01 is outside*}

test gmid-2.2 {an L just below the grid fails naming the table and the value} -body {
    arrtune::gmid::lookup $tiny 0.49 0 0.65 0.6
} -returnCodes error -match glob -result {*table tiny*l = 0.49 is outside*}

test gmid-2.3 {a VGS just above the grid fails naming the table and the value} -body {
    arrtune::gmid::lookup $tiny 0.5 0 1.26 0.6
} -returnCodes error -match glob -result {*table tiny*vgs = 1.26 is outside*}

# Bad files
test gmid-3.1 {a missing table fails naming the file} -body {
    arrtune::gmid::lookup [file join $cases absent.tab] 0.5 0 0.65 0.6
} -returnCodes error -match glob -result "*[file join $cases absent.tab] is missing*"

test gmid-3.2 {a garbled line fails naming the file and the line} -body {
    arrtune::gmid::read_table [file join $cases garbled.tab]
} -returnCodes error -match glob -result "*[file join $cases garbled.tab] line 23 is garbled*"

test gmid-3.3 {a line with an open brace fails naming the file and the line} -body {
    arrtune::gmid::read_table [file join $cases brace.tab]
} -returnCodes error -match glob -result "*[file join $cases brace.tab] line 23*"

# VGS solving
test gmid-4.1 {solve_vgs finds the VGS of an id_w between grid values} -body {
    arrtune::gmid::solve_vgs $tiny id_w 8e-6 0.5 0 0.6
} -match close -result 0.35

test gmid-4.2 {solve_vgs finds the VGS of an id_w in the upper interval} -body {
    arrtune::gmid::solve_vgs $tiny id_w 24e-6 0.5 0 0.6
} -match close -result 0.95

test gmid-4.3 {solve_vgs returns the grid VGS of an id_w on the grid} -body {
    arrtune::gmid::solve_vgs $tiny id_w 12e-6 0.5 0 0.6
} -match close -result 0.65

test gmid-4.4 {solve_vgs follows a quantity that falls with VGS} -body {
    arrtune::gmid::solve_vgs $tiny gm_id 10.5 0.5 0 0.6
} -match close -result 0.95

test gmid-4.5 {solve_vgs fails on an id_w the table never reaches} -body {
    arrtune::gmid::solve_vgs $tiny id_w 1e-3 0.5 0 0.6
} -returnCodes error -match glob -result {*id_w = 1e-3 is not reached*}

# VDS solving
# By hand from tiny.tab at L 0.5, VSB 0, VGS 0.65: id_w is 10 uA at VDS 0 and
# 12 uA at VDS 0.6, so 11 uA lies at VDS 0.3.
test gmid-4.6 {solve_vds finds the VDS of an id_w between grid values} -body {
    arrtune::gmid::solve_vds $tiny id_w 11e-6 0.5 0 0.65 0.0 1.2
} -match close -result 0.3

test gmid-4.7 {solve_vds fails on an id_w the table never reaches} -body {
    arrtune::gmid::solve_vds $tiny id_w 1e-3 0.5 0 0.65 0.0 1.2
} -returnCodes error -match glob -result {*id_w = 1e-3 is not reached between VDS 0.0 and 1.2 V*}

finish
