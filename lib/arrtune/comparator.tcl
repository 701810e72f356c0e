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
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set vcm [expr {$vdd / 2.0}]
    set n_path [arrtune::gmid::table_file $n $corner $temperature]
    set p_path [arrtune::gmid::table_file $p $corner $temperature]

    # Tail node where the tail and the pair carry the same current
    set low 0.005
    set high [expr {$vcm - 0.05}]
    for {set iteration 0} {$iteration < 30} {incr iteration} {
        set node [expr {($low + $high) / 2.0}]
        set tail [expr {$W_TAIL * [dict get [arrtune::gmid::lookup $n_path $L_TAIL 0.0 $vdd $node] id_w]}]
        set vsb [expr {min(0.4, $node)}]
        set pair [expr {2.0 * $W_IN * [dict get [arrtune::gmid::lookup $n_path $L_IN $vsb [expr {$vcm - $node}] 0.6] id_w]}]
        if {$tail > $pair} {
            set high $node
        } else {
            set low $node
        }
    }
    set current [expr {$tail / 2.0}]

    # Small-signal parts, the latch taken at mid-rail
    set input [operate $n $corner $temperature $L_IN $vsb 0.6 $current $W_IN]
    set latch_n [arrtune::gmid::lookup $n_path $L_LN 0.0 $vcm $vcm]
    set latch_p [arrtune::gmid::lookup $p_path $L_LP 0.0 $vcm $vcm]
    set gm_latch [expr {$W_LN * [dict get $latch_n id_w] * [dict get $latch_n gm_id] \
        + $W_LP * [dict get $latch_p id_w] * [dict get $latch_p gm_id]}]
    set cgg_n [dict get [arrtune::gmid::lookup $n_path $L_LN 0.0 $vdd $vdd] cgg_w]
    set cgg_p [dict get [arrtune::gmid::lookup $p_path $L_LP 0.0 $vdd $vdd] cgg_w]
    set cgg_in [dict get $input cgg_w]
    set c_drain [expr {0.7 * $W_LN * $cgg_n + 0.3 * ($W_IN * $cgg_in + $W_PRE * $cgg_p) + $wiring_f}]
    set c_out [expr {$W_LN * $cgg_n + $W_LP * $cgg_p + $W_GN * $cgg_n + $W_GP * $cgg_p \
        + 0.3 * ($W_LN * $cgg_n + $W_LP * $cgg_p + 2.0 * $W_PRE * $cgg_p) + $wiring_f}]
    set vth_n [dict get [arrtune::gmid::lookup $n_path $L_LN 0.0 $vcm $vcm] vth]
    set vth_p [dict get [arrtune::gmid::lookup $p_path $L_LP 0.0 $vcm $vcm] vth]

    # Integration, discharge, regeneration and the NAND latch
    set t_integrate [expr {$c_drain * $vth_n / $current}]
    set built [expr {[dict get $input gm] * $decision_mv * 1e-3 * $t_integrate / $c_drain}]
    set t_discharge [expr {$c_out * $vth_p / $current}]
    set tau [expr {$c_out / $gm_latch}]
    set t_regenerate [expr {$tau * log(($vdd / 2.0) / max($built, 1e-7))}]
    set gate_current [expr {$W_GN * [dict get [arrtune::gmid::lookup $n_path $L_LN 0.0 $vdd $vcm] id_w]}]
    set c_nand [expr {2.0 * ($W_GN * $cgg_n + $W_GP * $cgg_p) + $output_load_f}]
    set t_nand [expr {$c_nand * $vcm / $gate_current}]
    set delay [expr {$t_integrate + $t_discharge + $t_regenerate + $t_nand}]

    # Offset of the pair and kickback onto the source
    set sigma [expr {sqrt(2.0) * [mismatch $n] / sqrt($W_IN * $L_IN)}]
    set c_gd [expr {0.2 * $W_IN * $cgg_in}]
    set kick [expr {$c_gd * $vcm / ($source_f + $c_gd + 0.6 * $W_IN * $cgg_in)}]

    return [dict create delay_ns [expr {$delay * 1e9}] offset_sigma_mv [expr {$sigma * 1e3}] \
        kickback_mv [expr {$kick * 1e3}] tail_ua [expr {$tail * 1e6}] tail_node_v $node \
        integrate_ns [expr {$t_integrate * 1e9}] regenerate_ns [expr {$t_regenerate * 1e9}]]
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
            arrtune::say "size: comparator tail $tail, latch x$scale decides 1 mV in [format %.1f $delay] ns at $slow"
            if {$delay <= $delay_aim_ns} {
                dict set sizes source_ohms [format %.4g $source_ohms]
                dict set sizes source_f [format %.4g $source_f]
                return [list $sizes $results $slow]
            }
        }
    }
    error "size: no comparator size decides $decision_mv mV within $delay_aim_ns ns at every point"
}
