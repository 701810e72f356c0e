# First integrator

source [file join [file dirname [info script]] setup.tcl]

set sizing [arrtune::netlist::read_sizing build/size/dsm.tcl]
set schematic build/netlist/dsm_frontend.spice
set extracted build/rc/dsm_frontend.spice
set work [file join [configure -tmpdir] frontend]

# Ratio checks
test frontend-1.1 {a ratio of 1.59 passes and 1.61 fails, either way} -body {
    list [arrtune::check::within_factor 1.59 1.0] [arrtune::check::within_factor 1.0 1.59] \
        [arrtune::check::within_factor 1.61 1.0] [arrtune::check::within_factor 1.0 1.61]
} -result {1 1 0 0}

test frontend-1.2 {a factor of 2 fails either way} -body {
    list [arrtune::check::within_factor 0.02 0.01] [arrtune::check::within_factor 0.01 0.02]
} -result {0 0}

test frontend-1.3 {a zero, a negative or a garbled figure fails} -body {
    set failed 0
    foreach pair {{0.0 1.0} {1.0 -0.5} {1.0 nan} {abc 1.0}} {
        if {[catch {arrtune::check::within_factor {*}$pair}]} {
            incr failed
        }
    }
    set failed
} -result 4

# Bounds, least figure and tolerance
test frontend-1.4 {a figure just past a bound fails and one just inside passes, from above and from below} -body {
    list [arrtune::check::at_most 0.0501 0.05] [arrtune::check::at_most 0.0499 0.05] \
        [arrtune::check::at_least 0.968 0.969] [arrtune::check::at_least 0.970 0.969]
} -result {0 1 0 1}

test frontend-1.5 {a garbled or missing figure or bound fails} -body {
    set failed 0
    foreach command {at_most at_least} {
        foreach pair {{0.05x 0.05} {0.04 abc} {nan 0.05} {{} 0.05} {0.04 {}}} {
            if {[catch {arrtune::check::$command {*}$pair}]} {
                incr failed
            }
        }
    }
    set failed
} -result 10

test frontend-1.6 {the least of two unequal figures is found in either order, and a garbled or empty list fails} -body {
    list [arrtune::check::least {0.97 0.96}] [arrtune::check::least {0.96 0.97}] \
        [catch {arrtune::check::least {0.97 x}}] [catch {arrtune::check::least {}}]
} -result {0.96 0.96 1 1}

test frontend-1.7 {a table figure 4.9 % off ngspice agrees within 5 %, one 5.1 % off or a factor of 2 off does not} -body {
    set share 0.05
    list [arrtune::check::agrees 1.049 1.0 $share] [arrtune::check::agrees 0.951 1.0 $share] \
        [arrtune::check::agrees 1.051 1.0 $share] [arrtune::check::agrees 0.949 1.0 $share] \
        [arrtune::check::agrees 2.0 1.0 $share] [arrtune::check::agrees 0.5 1.0 $share]
} -result {1 1 0 0 0 0}

# Finding the bootstrapped input switches
test frontend-1.8 {the input switches are six fingers on one gate in the RC netlist and one instance on GP and GN in the schematic} -body {
    set found {}
    foreach netlist [list $extracted $schematic] {
        foreach {input plate} {INP AP INN AN} {
            set fingers [arrtune::check::input_switch $netlist $input $plate]
            lappend found [llength $fingers] [llength [lsort -unique [lmap finger $fingers {lindex $finger 1}]]]
        }
    }
    lappend found [lindex [arrtune::check::input_switch $schematic INP AP] 0 1] \
        [lindex [arrtune::check::input_switch $schematic INN AN] 0 1]
} -result {6 1 6 1 1 1 1 1 gp gn}

test frontend-1.9 {the subnodes of an RC netlist count as their net, and other nets do not} -body {
    arrtune::check::input_switch [file join $cases switch split.spice] INP AP
} -result {{ap__t21 g__t1 inp__t1} {inp__n5 g__t2 ap}}

test frontend-1.10 {a netlist without the switch, without dsm_frontend, with a garbled switch or missing fails} -body {
    set matched {}
    foreach {netlist input plate expected} [list \
            [file join $cases switch no_switch.spice] INP AP "has no NMOS between INP and AP in dsm_frontend" \
            [file join $cases switch no_switch.spice] INN AN "has no NMOS between INN and AN in dsm_frontend" \
            [file join $cases switch other_cell.spice] INP AP "holds no dsm_frontend" \
            [file join $cases switch three_nodes.spice] INP AP "transistor without four nodes: XSIP" \
            [file join $cases switch missing.spice] INP AP "missing.spice is missing"] {
        set code [catch {arrtune::check::input_switch $netlist $input $plate} message]
        puts "frontend-1.10: [file tail $netlist] $input: $message"
        lappend matched [expr {$code == 1 && [string match "*$expected" $message]}]
    }
    set matched
} -result {1 1 1 1 1}

test frontend-1.11 {the gate drive fails on a missing netlist and on a bench without its long window, CPU report or cell} -body {
    set matched {}
    foreach {netlist bench expected} [list \
            [file join $cases switch missing.spice] benches/settling.sp "missing.spice is missing" \
            $extracted [file join $cases switch no_window.sp] "has no long window to cut" \
            $extracted [file join $cases switch no_cpu.sp] "has no CPU report" \
            $extracted [file join $cases switch no_cell.sp] "places no dsm_frontend as XDUT" \
            $extracted [file join $cases switch short_pins.sp] "wires 19 pins of dsm_frontend, which has 20"] {
        set code [catch {arrtune::check::gate_drive $netlist [file join $work broken] tt 27 1.2 "" $bench} message]
        puts "frontend-1.11: [file tail $bench]: $message"
        lappend matched [expr {$code == 1 && [string match "check: *$expected" $message]}]
    }
    set matched
} -result {1 1 1 1 1}

# Bench runs at sign-off's corners
# Sign-off takes the kit's resistors and capacitors high at ss and low at ff.
# Every run is kept by point and res/cap, so that no bench runs twice here.
set rescaps {tt {} ss high ff low}
set settling_runs {}
set gate_runs {}

proc point_name {point} {
    lassign [dict get $arrtune::size::points $point] corner temperature
    return "$corner, $temperature C"
}

proc settling_run {point {rescap ""}} {
    global settling_runs extracted work
    set key [list $point $rescap]
    if {![dict exists $settling_runs $key]} {
        lassign [dict get $arrtune::size::points $point] corner temperature vdd
        set label [expr {$rescap eq "" ? "nominal" : $rescap}]
        puts "frontend: running the settling bench on the RC netlist at [point_name $point], $vdd V, $label res and cap"
        set figures [arrtune::check::bench_figures benches/settling.sp $extracted \
            [file join $work settling_$point$rescap] $corner $temperature $vdd {error_pct cpu_s} $rescap]
        puts [format "frontend: settling error %.4f %% at %s with %s res and cap, cpu_s %.2f" \
            [dict get $figures error_pct] [point_name $point] $label [dict get $figures cpu_s]]
        dict set settling_runs $key $figures
    }
    return [dict get $settling_runs $key]
}

proc gate_run {point rescap} {
    global gate_runs extracted work
    set key [list $point $rescap]
    if {![dict exists $gate_runs $key]} {
        lassign [dict get $arrtune::size::points $point] corner temperature vdd
        puts "frontend: measuring the input switches' gate drive on the RC netlist at [point_name $point], $vdd V"
        dict set gate_runs $key [arrtune::check::gate_drive $extracted [file join $work gate_$point$rescap] \
            $corner $temperature $vdd $rescap]
    }
    return [dict get $gate_runs $key]
}

# Settling against the sizing's aim
# The sizing loops until its model settles within 0.05 % at every point, so
# the bench is held to the same aim. Sign-off's own row allows 0.1 %. At ss,
# where the capacitors are high, the bench gives 0.055 % at -40 C and at
# 125 C, which are listed misses.
set settling_misses {ss_-40 ss_125}
dict for {point values} $arrtune::size::points {
    set rescap [dict get $rescaps [lindex $values 0]]
    set label [expr {$rescap eq "" ? "nominal" : $rescap}]
    [expr {$point in $settling_misses ? "miss" : "test"}] frontend-2.1.$point \
        "the settling error on the RC netlist at [point_name $point] with $label res and cap is within the sizing's aim" -body {
        set aim [dict get $arrtune::size::plan settle_target_pct]
        set error_pct [dict get [settling_run $point $rescap] error_pct]
        puts [format "frontend-2.1.%s: %.4f %% against %.2f %%" $point $error_pct $aim]
        arrtune::check::at_most $error_pct $aim
    } -result 1
}

# Gate drive of the bootstrapped input switches
# The sizing keeps its predicted boosted gate at 85 % of VDD, with the gate
# capacitance at tt, 27 C. The bench holds the least gate-source voltage in p1
# of both switches, INP at VDD/4 and INN at 3 VDD/4, to 85 % of the point's VDD.
# On the RC netlist the INN switch reaches 0.77 to 0.84 VDD, and the INP
# switch 0.846 VDD at ff, 125 C, so every point is a listed miss. On the
# schematic both reach 0.90 VDD at tt, 27 C, so the loss is in the layout's
# parasitics.
set gate_misses {tt_-40 tt_27 tt_125 ss_-40 ss_27 ss_125 ff_-40 ff_27 ff_125}
dict for {point values} $arrtune::size::points {
    set rescap [dict get $rescaps [lindex $values 0]]
    [expr {$point in $gate_misses ? "miss" : "test"}] frontend-2.2.$point \
        "the bootstrapped input switches keep their gate within 15 % of VDD above the input at [point_name $point]" -body {
        set vdd [lindex [dict get $arrtune::size::points $point] 2]
        set aim [expr {[dict get $arrtune::size::switch_plan boost_least] * $vdd}]
        set drive [gate_run $point $rescap]
        set least [arrtune::check::least [list [dict get $drive INP] [dict get $drive INN]]]
        puts [format "frontend-2.2.%s: INP %.4f V, INN %.4f V (%.3f VDD) against %.4f V, cpu_s %.2f" $point \
            [dict get $drive INP] [dict get $drive INN] [expr {$least / $vdd}] $aim [dict get $drive cpu_s]]
        arrtune::check::at_least $least $aim
    } -result 1
}

# Switch resistance from the tables against ngspice
# The DAC switches are read at ss, 125 C with their gate at 1.14 V, between
# the tables' VGS nodes at 1.125 and 1.15 V, and with 0.1 V from source to
# bulk, half-way between the nodes at 0 and 0.2 V. The drain sits 25 mV from
# the source, on a VDS node. At tt, 27 C and 1.2 V every axis sits on a node
# and the tables give back ngspice's own figure, so that point is not held.
set switch_bias {corner ss temperature 125 vgs 1.14 vsb 0.1 vds 0.025}
set switch_ohms ""

proc grid_nodes {device axis value} {
    global switch_bias
    set path [arrtune::gmid::read_table [arrtune::gmid::table_file $device \
        [dict get $switch_bias corner] [dict get $switch_bias temperature]]]
    set grid [dict get $arrtune::gmid::grids($path) $axis]
    lassign [arrtune::gmid::bracket $grid $value $axis $path] low high fraction
    puts "frontend: $device $axis $value V lies between the table's nodes at [lindex $grid $low] and [lindex $grid $high] V"
    return [expr {$fraction > 0.0 && $fraction < 1.0}]
}

proc switch_figures {} {
    global switch_ohms switch_bias sizing work
    if {$switch_ohms ne ""} {
        return $switch_ohms
    }
    dict with switch_bias {}
    set folder [file join $work switch]
    file mkdir $folder
    set channel [open [file join $folder switch.sp] w]
    puts $channel "* DAC switch resistance at $corner, $temperature C\n[arrtune::check::corner_lines $corner $temperature $vgs]"
    foreach {name model sign fingers width length} [list \
            N sky130_fd_pr__nfet_01v8_lvt 1 NF_DN WF_DN L_SW P sky130_fd_pr__pfet_01v8_lvt -1 NF_DP WF_DP L_DP] {
        set count [dict get $sizing dsm_frontend.$fingers]
        puts $channel "VG$name G$name 0 [expr {$sign * $vgs}]\nVD$name D$name 0 [expr {$sign * $vds}]\nVB$name B$name 0 [expr {-$sign * $vsb}]"
        puts $channel "XM$name D$name G$name 0 B$name $model W=[dict get $sizing dsm_frontend.$width] L=[dict get $sizing dsm_frontend.$length] m=$count mult=$count"
    }
    puts $channel ".control\nset num_threads=1\nop\nlet n_ohm = $vds / abs(i(vdn))\nlet p_ohm = $vds / abs(i(vdp))\nprint n_ohm p_ohm\n.endc\n.end"
    close $channel
    arrtune::check::spiceinit $folder
    puts "frontend: running one DAC NMOS and one DAC PMOS in ngspice at $corner, $temperature C, VGS $vgs V, VSB $vsb V, VDS $vds V"
    set switch_ohms [arrtune::check::figures [arrtune::check::run_deck [file join $folder switch.sp] p_ohm] {n_ohm p_ohm}]
    return $switch_ohms
}

test frontend-3.1 {the DAC NMOS resistance from the tables between their nodes is within 5 % of ngspice at ss, 125 C} -body {
    dict with switch_bias {}
    set off_grid [list [grid_nodes nfet_01v8_lvt vgs $vgs] [grid_nodes nfet_01v8_lvt vsb $vsb]]
    set ngspice_ohm [dict get [switch_figures] n_ohm]
    set table_ohm [expr {[arrtune::size::switch_ohm_um nfet_01v8_lvt $corner $temperature $vgs $vsb] / [dict get $sizing dsm_frontend.W_DN]}]
    puts [format "frontend-3.1: DAC NMOS %.2f ohm from the tables, %.2f ohm in ngspice (%+.2f %%)" \
        $table_ohm $ngspice_ohm [expr {100.0 * ($table_ohm - $ngspice_ohm) / $ngspice_ohm}]]
    list {*}$off_grid [arrtune::check::agrees $table_ohm $ngspice_ohm 0.05]
} -result {1 1 1}

test frontend-3.2 {the DAC PMOS resistance from the tables between their nodes is within 5 % of ngspice at ss, 125 C} -body {
    dict with switch_bias {}
    set off_grid [list [grid_nodes pfet_01v8_lvt vgs $vgs] [grid_nodes pfet_01v8_lvt vsb $vsb]]
    set ngspice_ohm [dict get [switch_figures] p_ohm]
    set table_ohm [expr {[arrtune::size::switch_ohm_um pfet_01v8_lvt $corner $temperature $vgs $vsb \
        [dict get $sizing dsm_frontend.L_DP]] / [dict get $sizing dsm_frontend.W_DP]}]
    puts [format "frontend-3.2: DAC PMOS %.2f ohm from the tables, %.2f ohm in ngspice (%+.2f %%)" \
        $table_ohm $ngspice_ohm [expr {100.0 * ($table_ohm - $ngspice_ohm) / $ngspice_ohm}]]
    list {*}$off_grid [arrtune::check::agrees $table_ohm $ngspice_ohm 0.05]
} -result {1 1 1}

# Integrator leak against the model's pole
# The leak bench holds a state of plus and minus 0.2 V with the calibration
# short on and the decisions alternating, so the state decays only through
# the OTA's finite gain. The schematic's own AC gain sets the second figure.
set leak ""
set ac_gain ""
proc leak_figures {} {
    global leak ac_gain work schematic
    if {$leak eq ""} {
        puts "frontend: running the leak bench on the schematic at tt, 27 C"
        set leak [dict get [arrtune::check::bench_figures benches/leak.sp $schematic [file join $work leak] \
            tt 27 1.2 leak] leak]
        set ac_gain [dict get [arrtune::check::simulate_ota1 [file join $work ac] tt 27 1.2] dc_gain_db]
        puts "frontend: leak [format %.4g $leak] a period, OTA1 AC gain [format %.2f $ac_gain] dB"
    }
}

test frontend-4.1 {the leak is within 15 % of 1 - pole with the AC bench's gain} -body {
    leak_figures
    set model [arrtune::check::model_leak $sizing $ac_gain]
    puts "frontend-4.1: 1 - pole [format %.4g $model] with [format %.2f $ac_gain] dB, measured [format %.4g $leak]"
    expr {abs($leak - $model) / $model <= 0.15}
} -result 1

miss frontend-4.2 {the leak is within 15 % of the model's 1 - pole, which takes the sizing's gain} -body {
    leak_figures
    set gain [dict get $sizing dsm_ota1.check.tt_27.gain_db]
    set model [arrtune::check::model_leak $sizing $gain]
    puts "frontend-4.2: 1 - pole [format %.4g $model] with [format %.2f $gain] dB, measured [format %.4g $leak]"
    expr {abs($leak - $model) / $model <= 0.15}
} -result 1

# Predicted settling against the settling bench on the RC netlist
proc settling_against {point {rescap ""}} {
    global sizing
    set bench_pct [dict get [settling_run $point $rescap] error_pct]
    set predicted_pct [dict get $sizing dsm_frontend.check.$point.settle_pct]
    puts "frontend: settling at $point [expr {$rescap eq "" ? "" : "with $rescap res and cap "}]predicted\
        [format %.4g $predicted_pct] %, simulated [format %.4g $bench_pct] %"
    arrtune::check::within_factor $predicted_pct $bench_pct
}

# The RC netlist settles several times slower than the sizing predicts at tt
# and at ss, 125 C, from OTA1's own parasitics, so 5.1 and 5.2 are listed
# misses. The sizing takes the capacitors at nominal, and at sign-off's ss
# corner, where they are high, the bench settles some fifteen times slower
# than predicted (5.4).
miss frontend-5.1 {the predicted settling error at tt, 27 C is within a factor of 1.6 of the bench} -body {
    settling_against tt_27
} -result 1

miss frontend-5.2 {the predicted settling error at the sizing's slowest point is within a factor of 1.6 of the bench} -body {
    settling_against [dict get $sizing dsm_frontend.slowest]
} -result 1

test frontend-5.3 {the predicted settling error at ss, -40 C is within a factor of 1.6 of the bench} -body {
    settling_against ss_-40
} -result 1

miss frontend-5.4 {the predicted settling error at ss, -40 C is within a factor of 1.6 of the bench with sign-off's high res and cap} -body {
    settling_against ss_-40 high
} -result 1

finish
