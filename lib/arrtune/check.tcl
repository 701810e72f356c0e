# Predicted against simulated figures

namespace eval arrtune::check {
    variable limit 0.15
}

# Relative difference of a prediction, as a share of the simulated value
proc arrtune::check::relative {predicted simulated} {
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value]} {
            error "check: '$value' is not a number"
        }
    }
    if {$simulated == 0} {
        error "check: the simulated value is zero"
    }
    return [expr {abs($predicted - $simulated) / abs($simulated)}]
}

# Turn a figure into the unit that it is judged in
# Gain is judged in V/V, gm in uS and SQNR in dB, which is already a ratio of
# powers. A share of a gain in dB would let a factor of 2.7 in V/V pass.
proc arrtune::check::linear {figure value} {
    if {![string is double -strict $value]} {
        error "check: '$value' is not a number"
    }
    switch -- $figure {
        gain_db { return [expr {pow(10.0, $value / 20.0)}] }
        gm_us - sqnr_db { return $value }
        default { error "check: no unit of agreement is known for $figure" }
    }
}

# Hold a predicted figure against a simulated one in its own unit
proc arrtune::check::figure_agrees {figure predicted simulated {share ""}} {
    return [agrees [linear $figure $predicted] [linear $figure $simulated] $share]
}

# Hold a prediction against a simulation
proc arrtune::check::agrees {predicted simulated {share ""}} {
    variable limit
    if {$share eq ""} {
        set share $limit
    }
    return [expr {[relative $predicted $simulated] <= $share}]
}

# Read the figures that an ngspice log prints as name = number
proc arrtune::check::figures {text names} {
    set found {}
    foreach name $names {
        if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "check: the simulation printed no value of $name"
        }
        dict set found $name $value
    }
    return $found
}

# Read the cost of a bench run: the CPU of the whole run and the periods simulated
proc arrtune::check::cost {text} {
    set found [figures $text {cpu_s periods}]
    dict for {name value} $found {
        if {![Finite $value]} {
            error "check: $name = $value is not a number"
        }
    }
    if {[dict get $found cpu_s] <= 0} {
        error "check: cpu_s = [dict get $found cpu_s] is not above zero"
    }
    if {[dict get $found periods] < 0} {
        error "check: periods = [dict get $found periods] is negative"
    }
    return $found
}

# Read the clocked bench: x1 at the start and after each of count periods
# Returns x1 as a list of count + 1 values with the cost of the run.
proc arrtune::check::clocked_figures {text count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "check: '$count' is not a number of periods"
    }
    set names {}
    for {set period 0} {$period <= $count} {incr period} {
        lappend names x1_$period
    }
    set values [dict values [figures $text $names]]
    foreach name $names value $values {
        if {![Finite $value]} {
            error "check: $name = $value is not a number"
        }
    }
    return [dict merge [dict create x1 $values] [cost $text]]
}

# Give the direction of each step of x1: -1 down, 1 up, 0 for none
proc arrtune::check::decision_steps {x1} {
    if {[llength $x1] < 2} {
        error "check: a step needs two values of x1, got [llength $x1]"
    }
    foreach value $x1 {
        if {![Finite $value]} {
            error "check: x1 = '$value' is not a number"
        }
    }
    set steps {}
    foreach before [lrange $x1 0 end-1] after [lrange $x1 1 end] {
        lappend steps [expr {$after > $before ? 1 : ($after < $before ? -1 : 0)}]
    }
    return $steps
}

# Give the lines of a deck that set the kit's corner, the temperature and VDD
# The kit's section is written out as its own lines with the include paths
# made absolute, as sign-off writes its decks: ngspice took 5 to 8 s of CPU to
# read a section through .lib, against 0.2 s for the same includes. A rescap
# of high or low takes the kit's resistor and capacitor corner in place of the
# nominal one, as sign-off's ss and ff corners do.
proc arrtune::check::corner_lines {section temperature vdd {rescap ""}} {
    set lines [kit_section $section]
    if {$rescap ne ""} {
        if {$rescap ni {high low}} {
            error "check: no kit corner of resistors and capacitors '$rescap'"
        }
        set swapped 0
        set map [list parameters_res_nom parameters_res_$rescap parameters_cap_nom parameters_cap_$rescap \
            res_typical__cap_typical res_${rescap}__cap_$rescap]
        set changed {}
        foreach line $lines {
            set new [string map $map $line]
            if {$new ne $line} {
                incr swapped
            }
            lappend changed $new
        }
        if {$swapped != 4} {
            error "check: the kit's section $section does not have the four nominal resistor and capacitor files"
        }
        set lines $changed
    }
    foreach line $lines {
        if {[regexp {^\.include (\S+)$} $line -> path] && ![file readable $path]} {
            error "check: kit file $path is missing"
        }
    }
    lappend lines ".temp $temperature" ".param vdd=$vdd"
    return [join $lines \n]
}

# Read the lines of one section of the kit's combined library
# Returns the .param and .include lines with absolute include paths. A section
# that is missing, or a line that is neither, fails.
proc arrtune::check::kit_section {section} {
    set library [arrtune::model_library]
    set channel [open $library]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+(\\S+)$" $line -> name]} {
            set inside [expr {$name eq $section}]
            incr found $inside
            continue
        }
        if {[regexp -nocase {^\.endl} $line]} {
            set inside 0
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.include\s+(\S+)$} $line -> path]} {
            lappend lines ".include [file join [file dirname $library] $path]"
        } elseif {[regexp -nocase {^\.param\s} $line]} {
            lappend lines $line
        } else {
            error "check: $library: section $section has a line that is not read: $line"
        }
    }
    if {$found != 1 || [llength $lines] == 0} {
        error "check: $library has no section $section"
    }
    return $lines
}

# Read the kit's models as sign-off does, with ngspice's HSPICE compatibility
proc arrtune::check::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
}

# Write a run folder of the AC bench's circuit with other control lines
# The lines may hold @BENCH@, which stands for the bench's own control lines.
proc arrtune::check::ota1_deck {folder section temperature vdd lines {seed ""} {copies 0}} {
    set netlist [file normalize build/netlist/dsm_ota1.spice]
    if {![file readable $netlist]} {
        error "check: $netlist is missing; run arrtune netlist first"
    }
    set channel [open benches/ota1_ac.sp r]
    set bench [read $channel]
    close $channel
    if {![regexp -indices {\n\.control\n} $bench start] || ![regexp -indices {\n\.endc} $bench end]} {
        error "check: benches/ota1_ac.sp has no control section"
    }
    set circuit [string range $bench [string first \n $bench] [lindex $start 0]]
    set control [string range $bench [lindex $start 1] [lindex $end 0]]

    # Drop the cost report, which would read the CPU before the other lines run
    set cut [string first "\n* report the periods run" $control]
    if {$cut < 0} {
        error "check: benches/ota1_ac.sp has no cost report to cut"
    }
    set control [string range $control 0 $cut]

    file mkdir $folder
    set channel [open [file join $folder ota1.sp] w]
    puts $channel "* ota1 check run at $section, $temperature C"
    puts $channel [corner_lines $section $temperature $vdd]
    if {$seed ne ""} {
        # ngspice takes the seed of its mismatch draws from the deck; a seed set
        # in .spiceinit did not repeat from one run to the next.
        puts $channel ".option seed=$seed"
    }
    puts $channel ".include $netlist"
    if {$copies > 0} {
        # Wrap the bench so that each copy draws its own mismatch
        puts $channel ".subckt ota1_bench"
        puts $channel $circuit
        puts $channel ".ends ota1_bench"
        for {set copy 1} {$copy <= $copies} {incr copy} {
            puts $channel "XC$copy ota1_bench"
        }
    } else {
        puts $channel $circuit
    }
    puts $channel ".control\nset num_threads=1"
    puts $channel [string map [list @BENCH@ $control] $lines]
    puts $channel ".endc\n.end"
    close $channel

    spiceinit $folder
    return [file join $folder ota1.sp]
}

# Run a deck in its own folder on one thread and return what ngspice printed
# ngspice exits non-zero after some warnings, so a run counts as failed only
# when it printed none of the figures it was written for.
proc arrtune::check::run_deck {deck marker} {
    set folder [file dirname $deck]
    if {[catch {exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b [file tail $deck]" 2>@1} text]} {
        if {![regexp $marker $text]} {
            error "check: ngspice failed on $deck"
        }
    }
    return $text
}

# Simulate OTA1's input-pair gm and the AC bench on the schematic netlist
proc arrtune::check::simulate_ota1 {folder corner temperature vdd} {
    set probe "@BENCH@\nlet gm_us = 1e6 * @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt\[gm\]\nprint gm_us"
    set text [run_deck [ota1_deck $folder $corner $temperature $vdd $probe] dc_gain_db]
    return [figures $text {dc_gain_db gm_us}]
}

# Simulate the input-referred offset of OTA1 in mV, one figure a copy
# Every copy of the bench sits in one deck with one seed, so the models load
# once. The bench feeds the output back to the input at DC, so the
# differential output is the input offset times A/(1 + A).
proc arrtune::check::ota1_offsets {folder seed copies {section tt_mm} {temperature 27} {vdd 1.2}} {
    set lines [list op]
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend lines "let offset_mv_$copy = 1000 * (v(xc$copy.outp) - v(xc$copy.outn))" "print offset_mv_$copy"
    }
    set text [run_deck [ota1_deck $folder $section $temperature $vdd [join $lines \n] $seed $copies] offset_mv_]
    set names {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend names offset_mv_$copy
    }
    return [dict values [figures $text $names]]
}

# Sample standard deviation of a list of figures
proc arrtune::check::sigma {values} {
    if {[llength $values] < 2} {
        error "check: a sigma needs at least two values, got [llength $values]"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "check: '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ([llength $values] - 1))}]
}

# Write a bench deck around a given netlist of its cell
# The bench is one of the sign-off decks; it reads {vdd} and the cell by name.
# Returns the deck's path in folder, which also gets the .spiceinit of sign-off.
proc arrtune::check::bench_deck {bench netlist folder section temperature vdd {rescap ""}} {
    foreach path [list $bench $netlist] {
        if {![file readable $path]} {
            error "check: $path is missing"
        }
    }
    set channel [open $bench r]
    set text [read $channel]
    close $channel
    if {![regexp {\n\.control\n} $text]} {
        error "check: $bench has no control section"
    }
    # Drop the title line
    set body [string range $text [string first \n $text] end]

    file mkdir $folder
    set deck [file join $folder [file rootname [file tail $bench]].sp]
    set channel [open $deck w]
    puts $channel "* [file tail $bench] on [file tail $netlist] at $section, $temperature C"
    puts $channel [corner_lines $section $temperature $vdd $rescap]
    puts $channel ".include [file normalize $netlist]"
    puts $channel $body
    close $channel
    spiceinit $folder
    return $deck
}

# Tolerances of the reduced RC netlist against the full one
# Gain is judged in V/V: 0.1 dB is a ratio of 10^(0.1/20), 1.158 %.
namespace eval arrtune::check {
    variable extraction_tolerances {
        dc_gain_db {ratio_db 0.1}
        ugf_mhz {relative 0.01}
        pm_deg {relative 0.01}
        offset_mv {absolute 0.25}
        delay_ns {relative 0.02}
        kickback_mv {relative 0.05}
        error_pct {absolute 0.01}
        input_noise_uv {relative 0.02}
        white_p1_uv {relative 0.02}
        white_p2_uv {relative 0.02}
        flicker_uv {relative 0.02}
    }
}

# Compare the figures of a reduced netlist with those of the full one
# Both are dicts of figure to value; every figure of the tolerances that either
# holds is compared. Returns the list of misses, each as a sentence; a figure
# that only one side holds, or that is not a number, fails.
proc arrtune::check::extraction_misses {full reduced} {
    variable extraction_tolerances
    set misses {}
    set compared 0
    dict for {figure rule} $extraction_tolerances {
        set in_full [dict exists $full $figure]
        set in_reduced [dict exists $reduced $figure]
        if {!$in_full && !$in_reduced} {
            continue
        }
        if {!$in_full || !$in_reduced} {
            error "check: $figure is measured on only one of the two netlists"
        }
        set a [dict get $full $figure]
        set b [dict get $reduced $figure]
        if {![Finite $a] || ![Finite $b]} {
            error "check: $figure is not a number: '$a' and '$b'"
        }
        lassign $rule kind limit
        incr compared
        switch -- $kind {
            ratio_db {
                set deviation [expr {abs(pow(10.0, ($b - $a) / 20.0) - 1.0)}]
                set bound [expr {pow(10.0, $limit / 20.0) - 1.0}]
                set text [format "%s differs by %.3f %% in V/V, over %.3f %% (%.1f dB)" \
                    $figure [expr {100 * $deviation}] [expr {100 * $bound}] $limit]
            }
            relative {
                set deviation [expr {abs($b - $a) / abs($a)}]
                set bound $limit
                set text [format "%s differs by %.3f %%, over %.3g %%" \
                    $figure [expr {100 * $deviation}] [expr {100 * $limit}]]
            }
            absolute {
                set deviation [expr {abs($b - $a)}]
                set bound $limit
                set text [format "%s differs by %.4g, over %.4g" $figure $deviation $limit]
            }
        }
        if {$deviation > $bound} {
            lappend misses "$text (full $a, reduced $b)"
        }
    }
    if {$compared == 0} {
        error "check: no figure to compare"
    }
    return $misses
}

# Tell a finite number from a word, NaN or infinity
proc arrtune::check::Finite {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# Hold a prediction to a simulation within a factor, either way
# A settling error is an exponential of the time constant, so it is judged as
# a ratio: within 1.6 either way, which a factor of 2 fails.
proc arrtune::check::within_factor {predicted simulated {factor 1.6}} {
    Numbers $predicted $simulated
    foreach value [list $predicted $simulated] {
        if {$value <= 0.0} {
            error "check: a ratio needs two positive figures, got $predicted and $simulated"
        }
    }
    return [expr {abs(log($predicted / $simulated)) <= log($factor)}]
}

# Run one bench deck on a netlist at a point and read its figures
proc arrtune::check::bench_figures {bench netlist folder section temperature vdd names {rescap ""}} {
    set deck [bench_deck $bench $netlist $folder $section $temperature $vdd $rescap]
    return [figures [run_deck $deck [lindex $names 0]] $names]
}

# Model's leak of the first integrator, 1 - pole, for a DC gain in dB
proc arrtune::check::model_leak {sizing gain_db} {
    set pole [arrtune::model::pole $gain_db [dict get $sizing dsm.cs1_f] 0.0 [dict get $sizing dsm.cf1_f]]
    return [expr {1.0 - $pole}]
}

# Hold a figure to a bound from above or from below
proc arrtune::check::at_most {figure bound} {
    Numbers $figure $bound
    return [expr {$figure <= $bound}]
}

proc arrtune::check::at_least {figure bound} {
    Numbers $figure $bound
    return [expr {$figure >= $bound}]
}

# Fail on any value that is not a finite number
proc arrtune::check::Numbers {args} {
    foreach value $args {
        if {![Finite $value]} {
            error "check: '$value' is not a number"
        }
    }
}

# Give the least of a list of figures
proc arrtune::check::least {values} {
    if {[llength $values] == 0} {
        error "check: no figure to take the least of"
    }
    Numbers {*}$values
    return [tcl::mathfunc::min {*}$values]
}

# Find the fingers of the switch between an input pin of dsm_frontend and its plate
# An RC netlist splits a net into subnodes named NET__t1, NET__n2 and so on,
# which count as the net. Returns one {drain gate source} a finger.
proc arrtune::check::input_switch {netlist input plate} {
    set read [arrtune::stress::read_netlist $netlist]
    if {![dict exists $read cells dsm_frontend]} {
        error "check: $netlist holds no dsm_frontend"
    }
    set wanted [lsort [list [string tolower $input] [string tolower $plate]]]
    set fingers {}
    foreach entry [dict get $read cells dsm_frontend lines] {
        set words [lindex $entry 1]
        if {[string tolower [lindex $words end]] ne "sky130_fd_pr__nfet_01v8_lvt"} {
            continue
        }
        if {[llength $words] != 6} {
            error "check: $netlist:[lindex $entry 0]: transistor without four nodes: [lindex $words 0]"
        }
        lassign [lmap word [lrange $words 1 3] {string tolower $word}] drain gate source
        set nets [lmap node [list $drain $source] {regsub {__[tn][0-9]+$} $node {}}]
        if {[lsort $nets] eq $wanted} {
            lappend fingers [list $drain $gate $source]
        }
    }
    if {[llength $fingers] == 0} {
        error "check: $netlist has no NMOS between $input and $plate in dsm_frontend"
    }
    return $fingers
}

# Cut a settling deck after its short window
# The prefix names the caller in the error.
proc arrtune::check::short_window {text bench prefix} {
    set cut [string first "\n* long window" $text]
    if {$cut < 0} {
        error "$prefix: $bench has no long window to cut"
    }
    return [string range $text 0 $cut]
}

# Measure the least gate drive of the bootstrapped input switches in the settling bench
# The deck is the bench's first, short window, whose p1 samples INP = VDD/4
# and INN = 3 VDD/4. Every finger's gate is held against both channel
# terminals, so a plate that has not yet followed its input counts as well.
# The window is the second half of p1 up to the fall of p1e (43.5 to 72.5 ns
# in the bench), after the gate has reached its boosted level.
# Returns a dict of the least drive of INP and INN in V, with cpu_s.
proc arrtune::check::gate_drive {netlist folder section temperature vdd {rescap ""} {bench benches/settling.sp} {from 43.5n} {to 72.5n}} {
    set deck [bench_deck $bench $netlist $folder $section $temperature $vdd $rescap]
    set channel [open $deck r]
    set text [read $channel]
    close $channel

    # Keep the short window and the CPU report
    set short [short_window $text $bench check]
    if {![regexp -line {^shell python3 .*$} $text cpu_line]} {
        error "check: $bench has no CPU report"
    }

    # Name the cell's ports as the bench wires them
    if {![regexp -line -nocase {^XDUT\s+(.*\S)\s+dsm_frontend\s*$} $text -> pins]} {
        error "check: $bench places no dsm_frontend as XDUT"
    }
    set ports [dict get [arrtune::stress::read_netlist $netlist] cells dsm_frontend ports]
    if {[llength $pins] != [llength $ports]} {
        error "check: $bench wires [llength $pins] pins of dsm_frontend, which has [llength $ports]"
    }
    set map {}
    foreach port $ports pin $pins {
        dict set map $port [string tolower $pin]
    }

    # Measure each gate against each channel terminal
    set lines {}
    set names {}
    set count 0
    foreach {input plate} {INP AP INN AN} {
        set pairs {}
        foreach finger [input_switch $netlist $input $plate] {
            lassign $finger drain gate source
            foreach terminal [list $drain $source] {
                lappend pairs [lmap node [list $gate $terminal] {
                    expr {[dict exists $map $node] ? [dict get $map $node] : "xdut.$node"}
                }]
            }
        }
        foreach pair [lsort -unique $pairs] {
            incr count
            lassign $pair gate terminal
            lappend lines "let drive_$count = v($gate) - v($terminal)" \
                "meas tran least_$count min drive_$count from=$from to=$to"
            dict lappend names $input least_$count
        }
    }
    lappend lines "print [join [concat {*}[dict values $names]]]" $cpu_line

    set channel [open $deck w]
    puts $channel $short
    puts $channel [join $lines \n]
    puts $channel ".endc\n.end"
    close $channel

    set found [figures [run_deck $deck least_1] [list {*}[concat {*}[dict values $names]] cpu_s]]
    set result [dict create cpu_s [dict get $found cpu_s]]
    dict for {input list} $names {
        dict set result $input [least [lmap name $list {dict get $found $name}]]
    }
    return $result
}
