# Sizing of the comparator

namespace eval arrtune::size {
    variable comparator_plan {
        offset_aim_mv 15.0
        delay_aim_ns 20.0
        delay_limit_ns 40.0
        decision_mv 1.0
        l_input 0.5
        l_nmos 0.35
        l_pmos 0.5
        finger 2.0
        tail_fingers {1 2 3 4 6 8}
        latch_scales {1 2 3}
        output_load_f 10e-15
        wiring_f 10e-15
        pair_floor_v 0.05
    }
}

# Read the mismatch coefficient of a device from the kit
proc arrtune::size::mismatch {device} {
    set path [file join [file dirname [arrtune::model_library]] continuous models_global.spice]
    if {![file readable $path]} {
        error "size: kit file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp "sw_mm_vth0_sky130_fd_pr__${device}\\s*=\\s*(\[0-9.eE+-\]+)" $text -> value]} {
        error "size: $path gives no threshold mismatch of $device"
    }
    return $value
}

# Choose the comparator sizes for a tail and a latch scale
proc arrtune::size::comparator_design {tail_count scale} {
    variable comparator_plan
    dict with comparator_plan {}

    # Input pair from the offset aim
    set sigma_device [mismatch nfet_01v8_lvt]
    set area [expr {pow(3.0 * sqrt(2.0) * $sigma_device / ($offset_aim_mv * 1e-3), 2)}]
    set w_in [expr {$area / $l_input}]
    set nf_in [expr {max(2, 2 * int(ceil($w_in / (2.0 * $finger))))}]
    set w_in [expr {$nf_in * max(1.0, $w_in / $nf_in)}]

    return [dict create \
        W_IN [format %.3f $w_in] L_IN $l_input NF_IN $nf_in \
        W_TAIL [expr {$finger * $tail_count}] L_TAIL $l_nmos NF_TAIL $tail_count \
        W_LN [expr {1.0 * $scale}] L_LN $l_nmos NF_LN 1 \
        W_LP [expr {2.0 * $scale}] L_LP $l_pmos NF_LP 1 \
        W_PRE 1.0 W_GN 1.0 W_GP 2.0]
}

# Predicted offset, delay and kickback of the comparator at one point
proc arrtune::size::comparator_evaluate {sizes corner temperature vdd source_f} {
    variable comparator_plan
    dict with comparator_plan {}
    dict with sizes {}
    set n [arrtune::gmid::table_file nfet_01v8_lvt $corner $temperature]
    set p [arrtune::gmid::table_file pfet_01v8_lvt $corner $temperature]
    set vcm [expr {$vdd / 2.0}]

    # Tail node where the tail and the pair carry the same current
    # The pair sets the current. At the slow cold points it is in weak inversion
    # at VDD/2 and the tail sits in deep triode a millivolt or two above ground,
    # so the search runs down to 0 V.
    set low 0.0
    set high [expr {$vcm - 0.05}]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set node [expr {($low + $high) / 2.0}]
        set tail [expr {$W_TAIL * [dict get [arrtune::gmid::lookup $n $L_TAIL 0.0 $vdd $node] id_w]}]
        set input [arrtune::gmid::lookup $n $L_IN [expr {min(0.4, $node)}] [expr {$vcm - $node}] $vcm]
        set pair [expr {2.0 * $W_IN * [dict get $input id_w]}]
        if {$tail > $pair} {
            set high $node
        } else {
            set low $node
        }
    }
    set current [expr {$pair / 2.0}]
    set gm_input [expr {[dict get $input gm_id] * $current}]

    # Solve the latch nmos VGS at the pair current
    # First with its source on the falling D node, then with the source near ground.
    set vsb 0.4
    foreach iteration {1 2 3} {
        set vgs_on [arrtune::gmid::solve_vgs $n id_w [expr {$current / $W_LN}] $L_LN $vsb 0.3 0.05 1.25]
        set vsb [expr {max(0.0, min(0.4, $vdd - $vgs_on))}]
    }
    set vgs_regenerate [arrtune::gmid::solve_vgs $n id_w [expr {$current / $W_LN}] $L_LN 0.0 0.3 0.05 1.25]

    # Sum the node capacitances
    # A drain or source adds half the gate capacitance of its device at zero
    # bias (overlap and fringe only). Gates count at mid-rail.
    set off_in [dict get [arrtune::gmid::lookup $n $L_IN 0.0 0.0 $vcm] cgg_w]
    set off_n [dict get [arrtune::gmid::lookup $n $L_LN 0.0 0.0 $vcm] cgg_w]
    set off_p [dict get [arrtune::gmid::lookup $p $L_LP 0.0 0.0 $vcm] cgg_w]
    set mid_n [dict get [arrtune::gmid::lookup $n $L_LN 0.0 $vcm $vcm] cgg_w]
    set mid_p [dict get [arrtune::gmid::lookup $p $L_LP 0.0 $vcm $vcm] cgg_w]
    set c_drain [expr {0.5 * ($W_IN * $off_in + $W_LN * $off_n + $W_PRE * $off_p) + $wiring_f}]
    set c_out [expr {0.5 * ($W_LN * $off_n + $W_LP * $off_p + $W_PRE * $off_p) \
        + ($W_LN + $W_GN) * $mid_n + ($W_LP + $W_GP) * $mid_p + $wiring_f}]
    if {$c_out <= $c_drain} {
        error "size: comparator model needs more capacitance on the latch outputs than on the D nodes"
    }

    # Integrate until the latch nmos conducts
    set t_integrate [expr {$c_drain * $vgs_on / $current}]

    # Discharge A and D together until the pair leaves saturation
    set t_discharge [expr {($c_out + $c_drain) * ($vdd - $vgs_on) / $current}]

    # Find the differential on A when regeneration starts
    # With less capacitance on D than on A the latch nmos pair does not
    # regenerate yet, and the input current difference charges C_A - C_D.
    set built [expr {$gm_input * $decision_mv * 1e-3 * ($t_integrate + $t_discharge) / ($c_out - $c_drain)}]

    # Regenerate through the latch nmos in series with the pair in triode
    # The pmos pair is left out, because at the start of regeneration the A nodes
    # sit one nmos VGS above ground, where the pmos carries little current. The
    # pair conductance is read at pair_floor_v, about where the D nodes sit then.
    set latch [arrtune::gmid::lookup $n $L_LN 0.0 $vgs_regenerate $vgs_regenerate]
    set gm_latch [expr {[dict get $latch gm_id] * $current}]
    set floor [arrtune::gmid::lookup $n $L_IN 0.0 $vcm $pair_floor_v]
    if {[dict get $floor gm_gds] <= 0.0} {
        error "size: table [file tail $n] gives no output conductance of the pair at $pair_floor_v V"
    }
    set gds_pair [expr {$W_IN * [dict get $floor id_w] * [dict get $floor gm_id] / [dict get $floor gm_gds]}]
    set gm_regenerate [expr {$gm_latch * $gds_pair / ($gm_latch + $gds_pair)}]
    set tau [expr {$c_out / $gm_regenerate}]
    set t_regenerate [expr {$tau * log($vcm / max($built, 1e-7))}]

    # Add the buffers and the NAND latch
    # The slower output falls one NAND delay after the other rises, and every
    # stage after the first also waits half the edge of the stage before it.
    set drive_n [expr {$W_GN * [dict get [arrtune::gmid::lookup $n $L_LN 0.0 $vdd $vcm] id_w]}]
    set drive_p [expr {$W_GP * [dict get [arrtune::gmid::lookup $p $L_LP 0.0 $vdd $vcm] id_w]}]
    set c_gate [expr {$W_GN * $mid_n + $W_GP * $mid_p + 0.5 * ($W_GN * $off_n + $W_GP * $off_p) + $wiring_f}]
    set c_latch [expr {$c_gate + 0.5 * $W_GP * $off_p + $output_load_f}]
    set stages [list [expr {$c_gate * $vcm / $drive_p}] [expr {$c_gate * $vcm / $drive_n}] \
        [expr {$c_latch * $vcm / $drive_p}] [expr {$c_latch * $vcm / (0.5 * $drive_n)}]]
    set t_output [expr {[tcl::mathop::+ {*}$stages] + [tcl::mathop::+ {*}[lrange $stages 0 2]]}]
    set delay [expr {$t_integrate + $t_discharge + max(0.0, $t_regenerate) + $t_output}]

    # Offset of the pair and kickback onto the source
    set sigma [expr {sqrt(2.0) * [mismatch nfet_01v8_lvt] / sqrt($W_IN * $L_IN)}]
    set cgg_in [dict get $input cgg_w]
    set c_gd [expr {0.2 * $W_IN * $cgg_in}]
    set kick [expr {$c_gd * $vcm / ($source_f + $c_gd + 0.6 * $W_IN * $cgg_in)}]

    return [dict create delay_ns [expr {$delay * 1e9}] offset_sigma_mv [expr {$sigma * 1e3}] \
        kickback_mv [expr {$kick * 1e3}] tail_ua [expr {$pair * 1e6}] tail_node_v $node \
        integrate_ns [expr {$t_integrate * 1e9}] discharge_ns [expr {$t_discharge * 1e9}] \
        regenerate_ns [expr {$t_regenerate * 1e9}] output_ns [expr {$t_output * 1e9}] \
        built_mv [expr {$built * 1e3}]]
}

# Size the comparator
proc arrtune::size::comparator {capacitors ota_results} {
    variable comparator_plan
    variable points
    dict with comparator_plan {}

    # Source seen at the comparator inputs, from the second integrator
    set beta2 [expr {[dict get $capacitors cf2_f] / ([dict get $capacitors cf2_f] + [dict get $capacitors cs2_f] + [dict get $capacitors cd2_f])}]
    set source_f [expr {(1.0 - $beta2) * [dict get $capacitors cf2_f] + 50e-15}]
    set typical [dict get $ota_results tt_27]
    set source_ohms [expr {pow(10.0, [dict get $typical gain_db] / 20.0) / ([dict get $typical gm_us] * 1e-6)}]

    # Take the first size within the aim, else the first within the limit
    # At the slow cold point the pair runs in weak inversion, so its current and
    # the delay hardly depend on the tail or the latch. The aim can then be out
    # of reach for every size while the limit is still met.
    set fallback {}
    foreach tail $tail_fingers {
        foreach scale $latch_scales {
            set sizes [comparator_design $tail $scale]
            set results {}
            dict for {name point} $points {
                lassign $point corner temperature vdd
                dict set results $name [comparator_evaluate $sizes $corner $temperature $vdd $source_f]
            }
            set slow [slowest [column $results delay_ns]]
            set delay [dict get $results $slow delay_ns]
            arrtune::say "size: comparator tail $tail, latch x$scale decides $decision_mv mV in [format %.2f $delay] ns at $slow"
            dict set sizes source_ohms [format %.4g $source_ohms]
            dict set sizes source_f [format %.4g $source_f]
            if {$delay <= $delay_aim_ns} {
                return [list $sizes $results $slow]
            }
            if {$fallback eq "" && $delay <= $delay_limit_ns} {
                set fallback [list $sizes $results $slow]
                set fallback_name "tail $tail, latch x$scale"
            }
        }
    }
    if {$fallback eq ""} {
        error "size: no comparator size decides $decision_mv mV within $delay_limit_ns ns at every point"
    }
    arrtune::say "size: no comparator size meets the $delay_aim_ns ns aim; using $fallback_name, the first within the $delay_limit_ns ns limit"
    return $fallback
}
