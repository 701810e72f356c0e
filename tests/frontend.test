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

# Sizing
test frontend-2.1 {the sizing predicts settling within its target at all nine points} -body {
    set over {}
    dict for {name point} $arrtune::size::points {
        if {[dict get $sizing dsm_frontend.check.$name.settle_pct] > [dict get $arrtune::size::plan settle_target_pct]} {
            lappend over $name
        }
    }
    set over
} -result {}

test frontend-2.2 {the bootstrap capacitor keeps the boosted gate within 15 % of VDD} -body {
    expr {[dict get $sizing dsm_frontend.check.boost] >= 0.85}
} -result 1

# Switch resistance from the tables against ngspice
# One DAC NMOS at tt, 27 C with its gate at 1.2 V and 25 mV across it; the
# sizing reads the same device from the gm/ID tables.
test frontend-3.1 {the DAC NMOS resistance of the sizing is within 5 % of ngspice} -body {
    set width [dict get $sizing dsm_frontend.W_DN]
    set fingers [dict get $sizing dsm_frontend.NF_DN]
    set folder [file join $work switch]
    file mkdir $folder
    set channel [open [file join $folder switch.sp] w]
    puts $channel "* DAC NMOS resistance\n[arrtune::check::corner_lines tt 27 1.2]"
    puts $channel "VG G 0 1.2\nVD D 0 0.025\nXM D G 0 0 sky130_fd_pr__nfet_01v8_lvt W=[dict get $sizing dsm_frontend.WF_DN] L=0.35 m=$fingers mult=$fingers"
    puts $channel ".control\nset num_threads=1\nop\nlet ohm = 0.025 / abs(i(vd))\nprint ohm\n.endc\n.end"
    close $channel
    arrtune::check::spiceinit $folder
    set ngspice_ohm [dict get [arrtune::check::figures [arrtune::check::run_deck [file join $folder switch.sp] ohm] ohm] ohm]
    set table_ohm [expr {[arrtune::size::switch_ohm_um nfet_01v8_lvt tt 27 1.2 0.0] / $width}]
    puts "frontend-3.1: DAC NMOS [format %.1f $table_ohm] ohm from the tables, [format %.1f $ngspice_ohm] ohm in ngspice"
    expr {abs($table_ohm - $ngspice_ohm) / $ngspice_ohm <= 0.05}
} -result 1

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
    global sizing extracted work
    lassign [dict get $arrtune::size::points $point] corner temperature vdd
    set bench_pct [dict get [arrtune::check::bench_figures benches/settling.sp $extracted \
        [file join $work settling_$point$rescap] $corner $temperature $vdd error_pct $rescap] error_pct]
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
