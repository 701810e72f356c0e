# Sizing

source [file join [file dirname [info script]] setup.tcl]

# Point choice
test size-1.1 {slowest picks the larger value when it comes last} -body {
    arrtune::size::slowest {a 1.0 b 2.0}
} -result b

test size-1.2 {slowest picks the larger value when it comes first} -body {
    arrtune::size::slowest {b 2.0 a 1.0}
} -result b

test size-1.3 {slowest picks the first point when it is the larger} -body {
    arrtune::size::slowest {a 2.0 b 1.0}
} -result a

test size-1.4 {slowest compares negative values} -body {
    arrtune::size::slowest {a -3.0 b -1.0}
} -result b

test size-1.5 {least picks the smaller value when it comes first} -body {
    arrtune::size::least {a 1.0 b 2.0}
} -result a

test size-1.6 {least picks the smaller value when it comes last} -body {
    arrtune::size::least {b 2.0 a 1.0}
} -result a

test size-1.7 {least picks the second point when it is the smaller} -body {
    arrtune::size::least {a 2.0 b 1.0}
} -result b

test size-1.8 {slowest fails on no points} -body {
    arrtune::size::slowest {}
} -returnCodes error -result {size: no point to choose from}

test size-1.9 {least fails on no points} -body {
    arrtune::size::least {}
} -returnCodes error -result {size: no point to choose from}

# Whole runs into a scratch folder
# The first run loads the gm/ID tables, which takes most of its time.
set folder [makeDirectory size $scratch]
set failed_path [file join $folder failed.tcl]
set sized_path [file join $folder dsm.tcl]
set plan $arrtune::size::plan
set clock $arrtune::size::clock

# Integration window of the clock generator's budget
# By hand: 45 % of 125 ns is 56.25 ns, less 3 x (2 + 1) ns, is 47.25 ns.
test size-1.10 {the window is the short half of a 45 % clock less three fast delays} -body {
    arrtune::size::window
} -match close -result 47.25e-9

test size-2.1 {a 5 ns settling window is met by no tail current} -setup {
    dict set arrtune::size::clock period [expr {(5e-9 + 9e-9) / 0.45}]
} -body {
    arrtune::size::run $failed_path
} -cleanup {
    set arrtune::size::clock $clock
} -returnCodes error -match glob -result {*no tail current*in 5.00 ns*}

test size-2.2 {the failed run leaves no sizing file} -body {
    glob -nocomplain -tails -directory $folder *
} -result {}

test size-2.3 {a run at the plan's window writes the OTA1 sizes} -body {
    arrtune::size::run $sized_path
    set channel [open $sized_path r]
    set text [read $channel]
    close $channel
    list [string match "# arrtune sizing*written by arrtune size*" $text] \
        [string match "*sizing(dsm_ota1.W_IN)*" $text]
} -cleanup {
    set arrtune::size::plan $plan
} -result {1 1}

test size-2.4 {the written sizing reads back with a width for the input pair} -body {
    set values [arrtune::netlist::read_sizing $sized_path]
    string is double -strict [dict get $values dsm_ota1.W_IN]
} -result 1

removeDirectory size $scratch
finish
