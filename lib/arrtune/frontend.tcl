# Sizing of the first integrator's switches and capacitors

namespace eval arrtune::size {
    # Switch resistances are shares of the one settling budget of OTA1, so the
    # DAC and summing-node switches in series with Cs1 are sized together with
    # it at every point; the sampling and calibration switches work in p1.
    variable switch_plan {
        length 0.35
        dac_ohms 400.0
        dac_p_ohms 1500.0
        sum_ohms 700.0
        sample_ohms 1500.0
        vcmi_share 0.67
        cal_ohms 20000.0
        probe_vds 0.025
        fingers_most 64
        boost_least 0.85
        wiring_f 15e-15
        logic_n 1.0
        logic_p 1.0
        logic_p_length 0.5
        pull 0.5
        bootstrap_n 1.0
        bootstrap_p 4.0
        bootstrap_in 0.5
        discharge 4.0
        bottom_discharge 8.0
        clock_drive 4.0
        cmfb_switch 1.0
        n_cc 4
        n_cr 1
        n_ca 8
        n_cx 1
        x_pull 4.0
        shrink 0.8
        rounds 8
    }
}

# Resistance of one um of switch width near zero drain voltage, ohm um
proc arrtune::size::switch_ohm_um {device corner temperature vgs vsb {l ""}} {
    variable switch_plan
    set vds [dict get $switch_plan probe_vds]
    if {$l eq ""} {
        set l [dict get $switch_plan length]
    }
    set vsb [expr {max(0.0, min(0.4, $vsb))}]
    set vgs [expr {min(1.275, $vgs)}]
    set id_w [dict get [arrtune::gmid::point $device $corner $temperature $l $vsb $vgs $vds] id_w]
    if {$id_w <= 0.0} {
        error "size: $device at $corner, $temperature C does not conduct at VGS [format %.3f $vgs] V"
    }
    return [expr {$vds / $id_w}]
}

# Resistances of the switches at one point
# The bootstrapped switch sees VDD less the charge shared with its gate; its
# source can sit up to 0.9 V high, but the tables stop at a VSB of 0.4 V.
proc arrtune::size::switch_ohms {sizes corner temperature vdd} {
    set vcmi [expr {$vdd / 4.0}]
    set mid [expr {$vdd / 2.0}]
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    dict with sizes {}
    set boost [dict get $sizes boost]
    set dac_n [expr {[switch_ohm_um $n $corner $temperature $vdd 0.0] / $W_DN}]
    set dac_p [expr {[switch_ohm_um $p $corner $temperature $vdd 0.0 $L_DP] / $W_DP}]
    set sum [expr {[switch_ohm_um $n $corner $temperature [expr {$vdd - $vcmi}] $vcmi] / $W_SS}]
    set vcmi_switch [expr {[switch_ohm_um $n $corner $temperature [expr {$vdd - $vcmi}] $vcmi] / $W_SC}]
    set input [expr {[switch_ohm_um $n $corner $temperature [expr {$boost * $vdd}] 0.4] / $W_SI}]
    set cal_n [switch_ohm_um $n $corner $temperature [expr {$vdd - $mid}] $mid]
    set cal_p [switch_ohm_um $p $corner $temperature [expr {$vdd - $mid}] $mid]
    set cal [expr {1.0 / ($W_CAL / $cal_n + $W_CAL / $cal_p)}]
    return [dict create dac [expr {max($dac_n, $dac_p)}] sum $sum sample [expr {$input + $vcmi_switch}] \
        cal $cal series [expr {max($dac_n, $dac_p) + $sum}]]
}

# Fingers of a switch that meets a resistance at every point
proc arrtune::size::switch_fingers {device vgs_of vsb_of ohms {l ""}} {
    variable switch_plan
    variable points
    set worst 0.0
    dict for {name point} $points {
        lassign $point corner temperature vdd
        set value [switch_ohm_um $device $corner $temperature [{*}$vgs_of $vdd] [{*}$vsb_of $vdd] $l]
        set worst [expr {max($worst, $value)}]
    }
    set count [expr {int(ceil($worst / $ohms / $arrtune::gmid::width - 1e-9))}]
    if {$count > [dict get $switch_plan fingers_most]} {
        error "size: a $device switch of [format %.0f $ohms] ohm needs $count fingers"
    }
    return [expr {max(1, $count)}]
}

# Gate capacitance that the bootstrap capacitor shares its charge with
proc arrtune::size::boost_ratio {sizes cb} {
    variable switch_plan
    set point [arrtune::gmid::point nfet_01v8_lvt tt 27 [dict get $switch_plan length] 0.0 1.2 0.05]
    set gates [expr {[dict get $sizes W_SI] + 2.0 * [dict get $switch_plan bootstrap_n]}]
    set load [expr {[dict get $point cgg_w] * $gates + [dict get $switch_plan wiring_f]}]
    return [expr {$cb / ($cb + $load)}]
}

# Size the switches, bootstrap and CMFB capacitors of the first integrator
# The shares shrink until the settling model, with the drawn switch resistance
# in series with Cs1, meets the target at all nine points.
proc arrtune::size::frontend {capacitors ota_sizes} {
    variable switch_plan
    variable plan
    dict with switch_plan {}
    set unit [dict get $capacitors unit_f]
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set vcmi_gate {apply {{vdd} {expr {0.75 * $vdd}}}}
    set vcmi_body {apply {{vdd} {expr {0.25 * $vdd}}}}
    set rail_gate {apply {{vdd} {expr {$vdd}}}}
    set no_body {apply {{vdd} {expr {0.0}}}}
    set mid_gate {apply {{vdd} {expr {0.5 * $vdd}}}}
    set mid_body {apply {{vdd} {expr {0.5 * $vdd}}}}

    for {set round 0} {$round < $rounds} {incr round} {
        # Switches in series with Cs1
        set sizes [dict create L_SW $length L_DP $logic_p_length UNIT [dict get $capacitors unit_side_um] \
            N_CS1 [dict get $capacitors n_cs1] N_CF1 [dict get $capacitors n_cf1] N_CC $n_cc N_CR $n_cr N_CA $n_ca N_CX $n_cx]
        # The DAC PMOS is long, because at L = 0.35 um an off pfet_01v8_lvt
        # leaks 0.41 uA per um at ff, 125 C. It is also given more resistance
        # than the NMOS: the charge of its channel lands on a floating plate
        # at VDD when it opens, and must not lift the plate far past VDD.
        foreach {name device gate body ohms l} [list DN $n $rail_gate $no_body $dac_ohms $length \
                DP $p $rail_gate $no_body $dac_p_ohms $logic_p_length SS $n $vcmi_gate $vcmi_body $sum_ohms $length \
                SC $n $vcmi_gate $vcmi_body [expr {$sample_ohms * $vcmi_share}] $length] {
            set count [switch_fingers $device $gate $body $ohms $l]
            dict set sizes NF_$name $count
            dict set sizes W_$name [expr {$count * $arrtune::gmid::width}]
        }

        # Bootstrapped input switch at its own share of the sampling budget
        # The switch to VCMI takes the larger share: its gate edge at the
        # start of p1 kicks the floating plates, and a narrow switch kicks less.
        set boost_gate [list apply {{ratio vdd} {expr {$ratio * $vdd}}} $boost_least]
        set count [switch_fingers $n $boost_gate {apply {{vdd} {expr {0.4}}}} [expr {$sample_ohms * (1.0 - $vcmi_share)}]]
        dict set sizes NF_SI $count
        dict set sizes W_SI [expr {$count * $arrtune::gmid::width}]
        set n_cb 1
        while {[boost_ratio $sizes [expr {$n_cb * $unit}]] < $boost_least} {
            incr n_cb
        }
        dict set sizes N_CB $n_cb
        dict set sizes boost [boost_ratio $sizes [expr {$n_cb * $unit}]]

        # Calibration short at mid-rail, NMOS and PMOS in parallel
        set worst 0.0
        dict for {name point} $arrtune::size::points {
            lassign $point corner temperature vdd
            set both [expr {1.0 / (1.0 / [switch_ohm_um $n $corner $temperature [expr {$vdd / 2.0}] [expr {$vdd / 2.0}]]
                + 1.0 / [switch_ohm_um $p $corner $temperature [expr {$vdd / 2.0}] [expr {$vdd / 2.0}]])}]
            set worst [expr {max($worst, $both)}]
        }
        set count [expr {max(1, int(ceil($worst / $cal_ohms / $arrtune::gmid::width - 1e-9)))}]
        dict set sizes NF_CAL $count
        dict set sizes W_CAL [expr {$count * $arrtune::gmid::width}]

        # Logic, bootstrap and CMFB devices of fixed size
        dict set sizes W_GN $logic_n
        dict set sizes W_GP $logic_p
        dict set sizes W_PU $pull
        dict set sizes L_GP $logic_p_length
        dict set sizes W_BN $bootstrap_n
        dict set sizes W_BP $bootstrap_p
        dict set sizes W_BI $bootstrap_in
        dict set sizes W_BB $bottom_discharge
        dict set sizes NF_BB [expr {max(1, int(round($bottom_discharge / $arrtune::gmid::width)))}]
        dict set sizes W_BX $x_pull
        dict set sizes NF_BX [expr {max(1, int(round($x_pull / $arrtune::gmid::width)))}]
        dict set sizes W_BD $discharge
        dict set sizes NF_BD [expr {max(1, int(round($discharge / $arrtune::gmid::width)))}]
        dict set sizes W_KN $clock_drive
        dict set sizes NF_KN [expr {max(1, int(round($clock_drive / $arrtune::gmid::width)))}]
        dict set sizes W_KP [expr {$clock_drive / 2.0}]
        dict set sizes NF_KP [expr {max(1, [dict get $sizes NF_KN] / 2)}]
        dict set sizes W_CM $cmfb_switch

        # Settling with the switches at every point
        # In p2 the outputs carry the CMFB capacitors and the wiring; the
        # second integrator samples them in p1 only.
        set load [expr {($n_cc + $n_cr) * $unit + [dict get $plan wiring_load]}]
        set results {}
        set missed {}
        dict for {name point} $arrtune::size::points {
            lassign $point corner temperature vdd
            set ohms [switch_ohms $sizes $corner $temperature $vdd]
            set figures [evaluate $ota_sizes $corner $temperature $vdd [dict get $ohms series] $load]
            foreach key {dac sum sample cal series} {
                dict set figures ${key}_ohm [dict get $ohms $key]
            }
            dict set figures load_f $load
            dict set results $name $figures
            if {[dict get $figures settle_pct] > [dict get $plan settle_target_pct]} {
                lappend missed $name
            }
        }
        set slow [slowest [column $results settle_pct]]
        arrtune::say [format "size: switches of %.0f and %.0f ohm settle to %.4f %% at %s" \
            [dict get $results $slow dac_ohm] [dict get $results $slow sum_ohm] \
            [dict get $results $slow settle_pct] $slow]
        if {[llength $missed] == 0} {
            return [list $sizes $results $slow]
        }
        set dac_ohms [expr {$dac_ohms * $shrink}]
        set dac_p_ohms [expr {$dac_p_ohms * $shrink}]
        set sum_ohms [expr {$sum_ohms * $shrink}]
    }
    error "size: no switch size within $rounds rounds settles the first integrator to [dict get $plan settle_target_pct] %"
}

# Lines of the sizing file for the first integrator
proc arrtune::size::frontend_entries {sizes results slow} {
    set lines {}
    set parameters {}
    dict for {key value} $sizes {
        if {$key eq "boost"} {
            lappend lines [list set sizing(dsm_frontend.check.boost) [format %.4g $value]]
            continue
        }
        if {[string match W_* $key] || [string match L_* $key]} {
            set value [format %.4g $value]
        }
        lappend lines [list set sizing(dsm_frontend.$key) $value]
        lappend parameters $key

        # Give the width of one finger too, which the template writes with m=NF
        set name [string range $key 2 end]
        if {[string match W_* $key] && [dict exists $sizes NF_$name]} {
            set finger [format %.4g [expr {[dict get $sizes $key] / [dict get $sizes NF_$name]}]]
            lappend lines [list set sizing(dsm_frontend.WF_$name) $finger]
            lappend parameters WF_$name
        }
    }
    lappend lines [list set sizing(dsm_frontend.slowest) $slow]
    lappend lines [list set sizing(dsm_frontend.parameters) $parameters]
    dict for {name figures} $results {
        foreach figure {settle_pct slew_ns tau_ns series_ohm dac_ohm sum_ohm sample_ohm cal_ohm load_f} {
            lappend lines [list set sizing(dsm_frontend.check.$name.$figure) \
                [format %.4g [dict get $figures $figure]]]
        }
    }
    return $lines
}
