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
# Every size in the search misses the 20 ns aim at ss_-40 (22.3 ns or more), so
# this stays in as a listed miss until the pair or the wiring changes.
miss comparator-4.1 {the comparator sizes within the delay aim at every point} -body {
    lassign [arrtune::size::comparator $capacitors $ota] sizes results slow
    expr {[dict get $results $slow delay_ns] <= [dict get $arrtune::size::comparator_plan delay_aim_ns]}
} -result 1

# The fastest size in the search, tail 8 and latch x1, decides in 22.337 ns at
# its slowest point, and the next one, tail 6, in 22.391 ns.
test comparator-4.2 {a delay aim just above the fastest size is met} -setup {
    set saved $arrtune::size::comparator_plan
    dict set arrtune::size::comparator_plan delay_aim_ns 22.36
} -body {
    lassign [arrtune::size::comparator $capacitors $ota] sizes results slow
    list [dict get $sizes NF_TAIL] [dict get $sizes W_LN]
} -cleanup {
    set arrtune::size::comparator_plan $saved
} -result {8 1.0}

test comparator-4.3 {a delay aim just past what any size meets falls back to the first size within the limit} -setup {
    set saved $arrtune::size::comparator_plan
    dict set arrtune::size::comparator_plan delay_aim_ns 22.3
} -body {
    lassign [arrtune::size::comparator $capacitors $ota] sizes results slow
    list [dict get $sizes NF_TAIL] [dict get $sizes W_LN] $slow
} -cleanup {
    set arrtune::size::comparator_plan $saved
} -result {1 1.0 ss_-40}

test comparator-4.4 {a delay limit just above the fastest size is met} -setup {
    set saved $arrtune::size::comparator_plan
    dict set arrtune::size::comparator_plan delay_limit_ns 22.36
} -body {
    lassign [arrtune::size::comparator $capacitors $ota] sizes results slow
    list [dict get $sizes NF_TAIL] [dict get $sizes W_LN]
} -cleanup {
    set arrtune::size::comparator_plan $saved
} -result {8 1.0}

test comparator-4.5 {a delay limit just past what any size meets fails} -setup {
    set saved $arrtune::size::comparator_plan
    dict set arrtune::size::comparator_plan delay_limit_ns 22.3
} -body {
    arrtune::size::comparator $capacitors $ota
} -cleanup {
    set arrtune::size::comparator_plan $saved
} -returnCodes error -match glob -result {size: no comparator size decides 1.0 mV within 22.3 ns at every point}

# Delay model against a schematic transient
# The figures are the delay_ns that `signoff sim signoff/dsm.toml comparator
# --schematic` printed with --corner ss (ss temp=-40) and --corner tt (tt temp=27)
# for the netlist of tail 1 and latch x1 below. The schematic holds no wiring,
# so the model runs without its wiring allowance.
customMatch quarter {matches_within 0.25}
set schematic_sizes [dict replace [arrtune::size::comparator_design 1 1] W_IN 4.76]
set schematic_delay {ss_-40 11.049 tt_27 2.9647}

proc schematic_delay_ns {point} {
    lassign [dict get $arrtune::size::points $point] corner temperature vdd
    set saved $arrtune::size::comparator_plan
    dict set arrtune::size::comparator_plan wiring_f 0.0
    try {
        set figures [arrtune::size::comparator_evaluate $::schematic_sizes $corner $temperature $vdd 2.5e-13]
    } finally {
        set arrtune::size::comparator_plan $saved
    }
    return [dict get $figures delay_ns]
}

test comparator-5.1 {the predicted delay at ss_-40 is within 25 % of the schematic transient} -body {
    schematic_delay_ns ss_-40
} -match quarter -result [dict get $schematic_delay ss_-40]

test comparator-5.2 {the predicted delay at tt_27 is within 25 % of the schematic transient} -body {
    schematic_delay_ns tt_27
} -match quarter -result [dict get $schematic_delay tt_27]

test comparator-5.3 {a delay off by a factor of 2 either way is outside the band} -body {
    set figure [dict get $schematic_delay ss_-40]
    list [matches_within 0.25 $figure [expr {2.0 * $figure}]] [matches_within 0.25 $figure [expr {0.5 * $figure}]]
} -result {0 0}

# The pair, not the tail, sets the current
# Before the tail search reached 0 V it stopped at 5 mV and took the tail current
# there, three times what the pair carries at ss_-40.
test comparator-5.4 {the tail node at ss_-40 lies below 5 mV} -body {
    set figures [arrtune::size::comparator_evaluate $schematic_sizes ss -40 1.14 2.5e-13]
    expr {[dict get $figures tail_node_v] < 0.005}
} -result 1

# Inputs the model refuses
test comparator-5.5 {a corner without tables fails} -body {
    arrtune::size::comparator_evaluate $schematic_sizes nokit 27 1.2 2.5e-13
} -returnCodes error -match glob -result {gmid: table *nokit_27.tab is missing}

test comparator-5.6 {a pair that loads D more than the latch loads A is refused} -body {
    arrtune::size::comparator_evaluate [dict replace $schematic_sizes W_IN 100.0] tt 27 1.2 2.5e-13
} -returnCodes error -result {size: comparator model needs more capacitance on the latch outputs than on the D nodes}

test comparator-5.7 {a table that gives the pair no output conductance fails} -setup {
    set saved $arrtune::gmid::folder
    set folder [makeDirectory flat_tables]
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        set input [open [arrtune::gmid::table_file $device tt 27] r]
        set output [open [file join $folder ${device}_tt_27.tab] w]
        while {[gets $input line] >= 0} {
            if {![string match #* $line]} {
                set line [lreplace $line 6 6 0.0]
            }
            puts $output $line
        }
        close $input
        close $output
    }
    set arrtune::gmid::folder $folder
} -body {
    arrtune::size::comparator_evaluate $schematic_sizes tt 27 1.2 2.5e-13
} -cleanup {
    set arrtune::gmid::folder $saved
    removeDirectory flat_tables
} -returnCodes error -result {size: table nfet_01v8_lvt_tt_27.tab gives no output conductance of the pair at 0.05 V}

finish
