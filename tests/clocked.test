# Clocked bench of the first integrator

source [file join [file dirname [info script]] setup.tcl]

# Figures of one run
set channel [open [file join $cases clocked printed.txt]]
set clocked_printed [read $channel]
close $channel

# Read the run's figures with one line changed
proc clocked_with {line replacement} {
    set index [string first $line $::clocked_printed]
    if {$index < 0} {
        error "test: printed.txt has no line '$line'"
    }
    arrtune::check::clocked_figures [string replace $::clocked_printed $index \
        [expr {$index + [string length $line] - 1}] $replacement] 3
}

test clocked-1.1 {x1 of every period and the cost are read} -body {
    arrtune::check::clocked_figures $clocked_printed 3
} -result {x1 {0.000000e+00 -1.480329e-01 -6.784346e-05 -1.478403e-01} cpu_s 38.50 periods 3}

test clocked-1.2 {a missing period fails} -body {
    clocked_with "x1_2                =  -6.784346e-05" ""
} -returnCodes error -result {check: the simulation printed no value of x1_2}

test clocked-1.3 {more periods than the run printed fail} -body {
    arrtune::check::clocked_figures $clocked_printed 4
} -returnCodes error -result {check: the simulation printed no value of x1_4}

test clocked-1.4 {a word or NaN in place of x1 fails} -body {
    list [catch {clocked_with "x1_1                =  -1.480329e-01" "x1_1 = failed"} first] $first \
        [catch {clocked_with "x1_1                =  -1.480329e-01" "x1_1 = nan"} second] $second
} -result {1 {check: the simulation printed no value of x1_1} 1 {check: x1_1 = nan is not a number}}

test clocked-1.5 {the shell's message in place of the CPU fails} -body {
    clocked_with "cpu_s = 38.50" "cpu_s: no ngspice above the shell"
} -returnCodes error -result {check: the simulation printed no value of cpu_s}

test clocked-1.6 {a CPU of zero or infinity fails, one tick is read} -body {
    list [catch {clocked_with "cpu_s = 38.50" "cpu_s = 0.00"} zero] $zero \
        [catch {clocked_with "cpu_s = 38.50" "cpu_s = inf"} infinite] $infinite \
        [dict get [clocked_with "cpu_s = 38.50" "cpu_s = 0.01"] cpu_s]
} -result {1 {check: cpu_s = 0.00 is not above zero} 1 {check: cpu_s = inf is not a number} 0.01}

test clocked-1.7 {a missing or negative count of periods fails, zero is read} -body {
    list [catch {clocked_with "periods = 3" ""} missing] $missing \
        [catch {clocked_with "periods = 3" "periods = -1"} negative] $negative \
        [dict get [arrtune::check::cost "periods = 0\ncpu_s = 1.5"] periods]
} -result {1 {check: the simulation printed no value of periods} 1 {check: periods = -1 is negative} 0}

test clocked-1.8 {a count asked for that is no whole number above zero fails} -body {
    list [catch {arrtune::check::clocked_figures $clocked_printed 0} zero] $zero \
        [catch {arrtune::check::clocked_figures $clocked_printed 2.5} half] $half
} -result {1 {check: '0' is not a number of periods} 1 {check: '2.5' is not a number of periods}}

# Steps of x1
test clocked-2.1 {down, up and down in this order and reversed} -body {
    list [arrtune::check::decision_steps {0.0 -0.15 0.0 -0.15}] \
        [arrtune::check::decision_steps {-0.15 0.0 -0.15 0.0}]
} -result {{-1 1 -1} {1 -1 1}}

test clocked-2.2 {no change is a step of 0} -body {
    arrtune::check::decision_steps {0.1 0.1 0.2}
} -result {0 1}

test clocked-2.3 {one value or a garbled value fails} -body {
    list [catch {arrtune::check::decision_steps {0.1}} one] $one \
        [catch {arrtune::check::decision_steps {0.1 nan}} garbled] $garbled
} -result {1 {check: a step needs two values of x1, got 1} 1 {check: x1 = 'nan' is not a number}}

# Short run on the RC netlist at tt, 27 C
# Three periods at reltol 1e-3 keep the run to about 40 s of CPU, most of it
# in the operating point and the first period. The bench's own 1e-4 costs
# some 12 s more a period on this netlist.
set clocked_periods 3
set clocked_folder [file join [temporaryDirectory] clocked]
set deck [arrtune::check::bench_deck benches/clocked.sp build/rc/dsm_frontend.spice $clocked_folder tt 27 1.2]
set channel [open $deck]
set text [read $channel]
close $channel
set changed [regsub -line {^\.param periods=32 } $text ".param periods=$clocked_periods " text]
incr changed [regsub -line {^\.option reltol=\S+$} $text ".option reltol=1e-3" text]
if {$changed != 2} {
    error "clocked: benches/clocked.sp has no line of periods=32 or of reltol"
}
set channel [open $deck w]
puts -nonewline $channel $text
close $channel

# Give the CPU seconds of this process's finished children
proc children_cpu {} {
    set channel [open /proc/self/stat]
    set fields [split [string trim [lindex [split [read $channel] )] end]]]
    close $channel
    expr {([lindex $fields 13] + [lindex $fields 14]) / double($::clock_ticks)}
}
set clock_ticks [exec getconf CLK_TCK]

puts "clocked: running $clocked_periods periods on build/rc/dsm_frontend.spice at tt, 27 C"
set before [children_cpu]
set clocked_failure [catch {arrtune::check::clocked_figures [arrtune::check::run_deck $deck x1_] $clocked_periods} clocked]
set children [expr {[children_cpu] - $before}]
if {!$clocked_failure} {
    puts "clocked: x1 [dict get $clocked x1], periods [dict get $clocked periods],\
        cpu_s [dict get $clocked cpu_s] against [format %.2f $children] s of the test's children"
}

test clocked-3.1 {the run printed x1 of every period and its cost} -body {
    list $clocked_failure
} -result 0

test clocked-3.2 {the run simulated the periods asked for} -body {
    expr {[dict get $clocked periods] == $clocked_periods}
} -result 1

test clocked-3.3 {x1 falls with D high and rises with D low} -body {
    arrtune::check::decision_steps [dict get $clocked x1]
} -result {-1 1 -1}

test clocked-3.4 {every step is within 5 % of Cs1/Cf1 times VDD} -body {
    set sizing [arrtune::netlist::read_sizing build/size/dsm.tcl]
    set expected [expr {1.2 * [dict get $sizing dsm.cs1_f] / [dict get $sizing dsm.cf1_f]}]
    set x1 [dict get $clocked x1]
    set off {}
    foreach before [lrange $x1 0 end-1] after [lrange $x1 1 end] {
        set step [expr {abs($after - $before)}]
        if {abs($step - $expected) > 0.05 * $expected} {
            lappend off [format "%.4f V against %.4f V" $step $expected]
        }
    }
    set off
} -result {}

# The children also count the shell and python3 that read /proc and the end of
# the ngspice run after them, some 0.1 to 0.2 s, which cpu_s cannot see. The
# 0.3 s allowance still fails a factor of 2 on this run of about 1.4 s.
test clocked-3.5 {cpu_s is within 10 % and 0.3 s of the CPU of the test's children} -body {
    expr {abs([dict get $clocked cpu_s] - $children) <= 0.1 * $children + 0.3}
} -result 1

file delete -force $clocked_folder
finish
