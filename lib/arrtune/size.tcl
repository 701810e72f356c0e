# Sizing of the modulator

namespace eval arrtune::size {
    variable output build/size/dsm.tcl

    # Loads and budgets
    variable plan {
        osr 128
        hot_kelvin 398.15
        ktc_budget_uv 26.0
        ota_thermal_budget_uv 25.0
        ota_flicker_budget_uv 40.0
        unit_side 5.0
        mim_area_f 2.0e-15
        mim_grow_um 0.15
        a1 0.125
        a2 0.25
        b2 0.0625
        cmfb_load 0.26e-12
        wiring_load 0.15e-12
        plate_step 0.9
        switch_ohms 1500.0
        window 52e-9
        settle_target_pct 0.05
        ibias 2e-6
        gain_aim_db 55.0
        gain_accept_db 50.0
        phase_min_deg 60.0
        swing_below_vcm 0.21
        swing_above_vcm 0.21
        gmid_input 14.0
        gmid_source 15.0
        gmid_load 14.0
        gmid_ncas 16.0
        gmid_pcas 14.0
        saturation_margin 0.025
        stack_n 6
        stack_p 2
        length_input 0.5
        tail_currents {20e-6 24e-6 28e-6 32e-6 36e-6 40e-6 44e-6 48e-6 56e-6 64e-6}
        source_lengths {0.5 0.75 1.0 1.5 2.0}
        cascode_lengths {0.35 0.5 0.75 1.0 1.5 2.0}
        finger_max 3.0
        finger_min 1.0
    }
    variable points {
        tt_-40 {tt -40 1.2} tt_27 {tt 27 1.2} tt_125 {tt 125 1.2}
        ss_-40 {ss -40 1.14} ss_27 {ss 27 1.14} ss_125 {ss 125 1.14}
        ff_-40 {ff -40 1.26} ff_27 {ff 27 1.26} ff_125 {ff 125 1.26}
    }
}

# Return the point with the largest value
proc arrtune::size::slowest {values} {
    set worst ""
    dict for {point value} $values {
        if {$worst eq "" || $value > [dict get $values $worst]} {
            set worst $point
        }
    }
    if {$worst eq ""} {
        error "size: no point to choose from"
    }
    return $worst
}

# Return the point with the smallest value
proc arrtune::size::least {values} {
    set negated {}
    dict for {point value} $values {
        dict set negated $point [expr {-$value}]
    }
    return [slowest $negated]
}

# Solve the VGS of a device that carries a current
proc arrtune::size::vgs {device corner temperature l vsb vds current width} {
    set path [arrtune::gmid::table_file $device $corner $temperature]
    set vsb [expr {max(0.0, min(0.4, $vsb))}]
    return [arrtune::gmid::solve_vgs $path id_w [expr {$current / $width}] $l $vsb $vds]
}

# Operating point of a device that carries a current
proc arrtune::size::operate {device corner temperature l vsb vds current width} {
    set vds [expr {max(0.0, min(1.275, $vds))}]
    set vsb [expr {max(0.0, min(0.4, $vsb))}]
    set vgs [vgs $device $corner $temperature $l $vsb $vds $current $width]
    set point [arrtune::gmid::point $device $corner $temperature $l $vsb $vgs $vds]
    set gm [expr {[dict get $point gm_id] * $current}]
    dict set point vgs $vgs
    dict set point vds $vds
    dict set point gm $gm
    dict set point gds [expr {$gm / max(1e-3, [dict get $point gm_gds])}]
    dict set point cgg [expr {[dict get $point cgg_w] * $width}]
    dict set point vdsat [expr {max(0.08, 2.0 / [dict get $point gm_id])}]

    # Body transconductance from the change of current with VSB
    set step 0.05
    set lower [expr {max(0.0, $vsb - $step)}]
    set upper [expr {min(0.4, $vsb + $step)}]
    set below [dict get [arrtune::gmid::point $device $corner $temperature $l $lower $vgs $vds] id_w]
    set above [dict get [arrtune::gmid::point $device $corner $temperature $l $upper $vgs $vds] id_w]
    dict set point gmb [expr {max(0.0, ($below - $above) / ($upper - $lower) * $width)}]
    return $point
}

# Solve a diode-connected stack of devices
proc arrtune::size::diode {device corner temperature l current width {stack 1}} {
    set vgs 0.6
    foreach iteration {1 2 3 4} {
        set vgs [vgs $device $corner $temperature $l 0.0 $vgs [expr {$current * $stack}] $width]
    }
    return $vgs
}

# Width per ampere at a gm/ID and length, nominal point
proc arrtune::size::width_for {device l gmid current vds {vsb 0.0}} {
    set path [arrtune::gmid::table_file $device tt 27]
    set vgs [arrtune::gmid::solve_vgs $path gm_id $gmid $l $vsb $vds 0.2 1.2]
    set id_w [dict get [arrtune::gmid::lookup $path $l $vsb $vgs $vds] id_w]
    return [expr {$current / $id_w}]
}

# Split a width into fingers
proc arrtune::size::fingers {width {even 0}} {
    variable plan
    set count [expr {max(1, int(ceil($width / [dict get $plan finger_max])))}]
    if {$even && $count % 2} {
        incr count
    }
    return $count
}

# Choose the sizes of OTA1 for a tail current and lengths
proc arrtune::size::design {tail l_current l_cascode} {
    variable plan
    dict with plan {}
    set half [expr {$tail / 2.0}]
    set unit $ibias
    if {abs($half / $unit - round($half / $unit)) > 1e-6} {
        error "size: tail current [expr {$tail * 1e6}] uA does not split into whole fingers of [expr {$unit * 1e6}] uA"
    }

    # Input pair
    set w_in [width_for pfet_01v8_lvt $length_input $gmid_input $half 0.5 0.25]
    set nf_in [fingers $w_in 1]
    set w_in [expr {$nf_in * max($finger_min, $w_in / $nf_in)}]

    # Mirror groups, one finger per bias current
    set finger_n [width_for nfet_01v8_lvt $l_current $gmid_source $unit 0.2]
    set finger_p [width_for pfet_01v8_lvt $l_current $gmid_load $unit 0.2]
    if {$finger_n < 0.42 || $finger_p < 0.42} {
        error "size: a current-source finger falls under 0.42 um at L = $l_current"
    }
    set n_source [expr {int(round($tail / $unit))}]
    set n_load [expr {int(round($half / $unit))}]

    # Cascodes
    set w_ncas [width_for nfet_01v8_lvt $l_cascode $gmid_ncas $half 0.3 0.2]
    set w_pcas [width_for pfet_01v8_lvt $l_cascode $gmid_pcas $half 0.3 0.2]
    set nf_ncas [fingers $w_ncas]
    set nf_pcas [fingers $w_pcas]
    set w_ncas [expr {$nf_ncas * max($finger_min, $w_ncas / $nf_ncas)}]
    set w_pcas [expr {$nf_pcas * max($finger_min, $w_pcas / $nf_pcas)}]

    set sizes [dict create tail $tail l_current $l_current l_cascode $l_cascode \
        W_IN $w_in L_IN $length_input NF_IN $nf_in \
        W_B0 $finger_n L_B0 $l_current NF_B0 1 W_B1 $finger_n NF_B1 1 W_B3 $finger_n NF_B3 1 \
        W_SRC [expr {$finger_n * $n_source}] NF_SRC $n_source \
        W_B2 $finger_p L_LOAD $l_current NF_B2 1 W_B5 $finger_p NF_B5 1 \
        W_LOAD [expr {$finger_p * $n_load}] NF_LOAD $n_load \
        W_TAIL [expr {$finger_p * 2 * $n_load}] NF_TAIL [expr {2 * $n_load}] \
        W_NCAS $w_ncas L_NCAS $l_cascode NF_NCAS $nf_ncas \
        W_PCAS $w_pcas L_PCAS $l_cascode NF_PCAS $nf_pcas]

    # Cascode bias diodes at the nominal point
    set tt [evaluate_core $sizes tt 27 1.2]
    set source_vdsat [dict get $tt source vdsat]
    set load_vdsat [dict get $tt load vdsat]
    set fold_target [expr {$source_vdsat + $saturation_margin}]
    set pnode_target [expr {1.2 - $load_vdsat - $saturation_margin}]
    set vgs_ncas [dict get [operate nfet_01v8_lvt tt 27 $l_cascode $fold_target [expr {0.6 - $fold_target}] $half $w_ncas] vgs]
    set vsg_pcas [dict get [operate pfet_01v8_lvt tt 27 $l_cascode [expr {1.2 - $pnode_target}] [expr {$pnode_target - 0.6}] $half $w_pcas] vgs]
    lassign [bias_diode nfet_01v8_lvt [expr {$fold_target + $vgs_ncas}] $ibias $stack_n] w_b6 l_b6
    lassign [bias_diode pfet_01v8_lvt [expr {1.2 - $pnode_target + $vsg_pcas}] $ibias $stack_p] w_b4 l_b4
    dict set sizes W_B6 $w_b6
    dict set sizes L_B6 $l_b6
    dict set sizes W_B4 $w_b4
    dict set sizes L_B4 $l_b4
    return $sizes
}

# Size a diode stack that drops a voltage at the bias current
# A stack of n devices of length L is taken as one device of length nL, so its
# current per width is that of length L divided by n.
proc arrtune::size::bias_diode {device voltage current stack} {
    variable plan
    set path [arrtune::gmid::table_file $device tt 27]
    foreach l $arrtune::gmid::lengths {
        set id_w [dict get [arrtune::gmid::lookup $path $l 0.0 $voltage $voltage] id_w]
        set width [expr {$stack * $current / $id_w}]
        if {$width >= [dict get $plan finger_min]} {
            return [list [format %.3f $width] $l]
        }
    }
    error "size: no length up to 2 um gives a $device stack of $stack of [format %.3f $voltage] V at [expr {$current * 1e6}] uA"
}

# Operating points of OTA1 at one process point
proc arrtune::size::evaluate_core {sizes corner temperature vdd} {
    variable plan
    dict with plan {}
    dict with sizes {}
    set vcm [expr {$vdd / 2.0}]
    set vcmi [expr {$vdd / 4.0}]
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set n_path [arrtune::gmid::table_file $n $corner $temperature]
    set p_path [arrtune::gmid::table_file $p $corner $temperature]

    # Currents of the main branches; the design step takes them as ideal copies
    set tail_current $tail
    set half [expr {$tail / 2.0}]
    set branch $half
    set fold 0.2
    set pnode [expr {$vdd - 0.2}]
    set tail_node [expr {$vcmi + 0.6}]
    if {![info exists W_B6]} {
        set rounds 1
    } else {
        set rounds 4

        # Bias chain from IBIAS, each mirror at its own drain voltage
        set vgs_b0 [diode $n $corner $temperature $L_B0 $ibias $W_B0]
        set vsg_b2 0.6
        set vsg_b4 0.6
        set vbnc 0.8
        foreach iteration {1 2 3 4} {
            set i_b1 [expr {$W_B1 * [dict get [arrtune::gmid::lookup $n_path $L_B0 0.0 $vgs_b0 [expr {$vdd - $vsg_b2}]] id_w]}]
            set vsg_b2 [diode $p $corner $temperature $L_LOAD $i_b1 $W_B2]
            set i_b3 [expr {$W_B3 * [dict get [arrtune::gmid::lookup $n_path $L_B0 0.0 $vgs_b0 [expr {$vdd - $vsg_b4}]] id_w]}]
            set vsg_b4 [diode $p $corner $temperature $L_B4 $i_b3 $W_B4 $stack_p]
            set i_b5 [expr {$W_B5 * [dict get [arrtune::gmid::lookup $p_path $L_LOAD 0.0 $vsg_b2 [expr {$vdd - $vbnc}]] id_w]}]
            set vbnc [diode $n $corner $temperature $L_B6 $i_b5 $W_B6 $stack_n]
        }
        set vbpc [expr {$vdd - $vsg_b4}]
    }

    for {set round 0} {$round < $rounds} {incr round} {
        if {[info exists W_B6]} {
            set tail_current [expr {$W_TAIL * [dict get [arrtune::gmid::lookup $p_path $L_LOAD 0.0 $vsg_b2 [expr {$vdd - $tail_node}]] id_w]}]
            set branch [expr {$W_LOAD * [dict get [arrtune::gmid::lookup $p_path $L_LOAD 0.0 $vsg_b2 [expr {$vdd - $pnode}]] id_w]}]
            set half [expr {$tail_current / 2.0}]

            # Folding node and PMOS cascode node
            foreach iteration {1 2 3} {
                set vgs_c [vgs $n $corner $temperature $L_NCAS $fold [expr {$vcm - $fold}] $branch $W_NCAS]
                set fold [expr {max(0.0, $vbnc - $vgs_c)}]
                set vsg_c [vgs $p $corner $temperature $L_PCAS [expr {$vdd - $pnode}] [expr {$pnode - $vcm}] $branch $W_PCAS]
                set pnode [expr {min($vdd, $vbpc + $vsg_c)}]
            }
        }

        # Input pair and its source node
        foreach iteration {1 2 3} {
            set vsg [vgs $p $corner $temperature $L_IN [expr {$vdd - $tail_node}] [expr {$tail_node - $fold}] $half $W_IN]
            set tail_node [expr {$vcmi + $vsg}]
        }
    }

    set result [dict create fold $fold pnode $pnode tail_node $tail_node \
        tail_current $tail_current branch_current $branch]
    dict set result source [operate $n $corner $temperature $L_B0 0.0 $fold [expr {$half + $branch}] $W_SRC]
    dict set result ncas [operate $n $corner $temperature $L_NCAS $fold [expr {$vcm - $fold}] $branch $W_NCAS]
    dict set result load [operate $p $corner $temperature $L_LOAD 0.0 [expr {$vdd - $pnode}] $branch $W_LOAD]
    dict set result pcas [operate $p $corner $temperature $L_PCAS [expr {$vdd - $pnode}] [expr {$pnode - $vcm}] $branch $W_PCAS]
    dict set result input [operate $p $corner $temperature $L_IN [expr {$vdd - $tail_node}] [expr {$tail_node - $fold}] $half $W_IN]
    dict set result tail [operate $p $corner $temperature $L_LOAD 0.0 [expr {$vdd - $tail_node}] $tail_current $W_TAIL]
    return $result
}

# Predicted figures of OTA1 at one process point
proc arrtune::size::evaluate {sizes corner temperature vdd} {
    variable plan
    set op [evaluate_core $sizes $corner $temperature $vdd]
    dict with plan {}
    set tail [dict get $op tail_current]
    set half [expr {$tail / 2.0}]
    set pi 3.141592653589793
    foreach part {input source ncas pcas load tail} {
        set gm($part) [dict get $op $part gm]
        set gmb($part) [dict get $op $part gmb]
        set ro($part) [expr {1.0 / [dict get $op $part gds]}]
        set cgg($part) [dict get $op $part cgg]
        set vdsat($part) [dict get $op $part vdsat]
    }
    set fold [dict get $op fold]
    set pnode [dict get $op pnode]
    set tail_node [dict get $op tail_node]

    # Gain
    set below [expr {1.0 / (1.0 / $ro(source) + 1.0 / $ro(input))}]
    set r_down [expr {$ro(ncas) + (1.0 + ($gm(ncas) + $gmb(ncas)) * $ro(ncas)) * $below}]
    set r_up [expr {$ro(pcas) + (1.0 + ($gm(pcas) + $gmb(pcas)) * $ro(pcas)) * $ro(load)}]
    set r_out [expr {$r_down * $r_up / ($r_down + $r_up)}]
    set gain [expr {$gm(input) * $r_out}]

    # Loop of the integration phase
    set c_in $cgg(input)
    set beta [expr {$cf1 / ($cf1 + $cs1 + $c_in)}]
    set c_eff [expr {$load1 + (1.0 - $beta) * $cf1}]
    set ugf [expr {$gm(input) / (2 * $pi * $c_eff)}]
    set c_fold [expr {$cgg(ncas) + 0.5 * ($cgg(input) + $cgg(source))}]
    set f_fold [expr {$gm(ncas) / (2 * $pi * $c_fold)}]
    set phase [expr {90.0 - atan($ugf / $f_fold) * 180.0 / $pi}]

    # Settling: slewing, then linear
    set tau [expr {$c_eff / ($beta * $gm(input)) + $switch_ohms * $cs1}]
    set step [expr {$plate_step * $cs1 / ($cs1 + $cf1 + $c_in)}]
    set linear [expr {$half / $gm(input)}]
    set slew 0.0
    set start $step
    if {$step > $linear} {
        set slew [expr {($step - $linear) * $c_eff / ($beta * $half)}]
        set start $linear
    }
    set remaining [expr {$window - $slew}]
    set error_pct [expr {$remaining <= 0 ? 100.0 : 100.0 * $start / $step * exp(-$remaining / $tau)}]

    # In-band white noise of the OTA, sampled over the closed-loop bandwidth
    set boltzmann 1.380649e-23
    set kelvin [expr {$temperature + 273.15}]
    set excess [expr {1.0 + ($gm(source) + $gm(load)) / $gm(input)}]
    set density [expr {2.0 * 8.0 / 3.0 * $boltzmann * $kelvin / $gm(input) * $excess}]
    set bandwidth [expr {$beta * $gm(input) / (4.0 * $c_eff)}]
    set noise [expr {sqrt($density * $bandwidth / $osr)}]

    # Headroom and swing
    set margins [dict create \
        source [expr {$fold - $vdsat(source)}] \
        input [expr {$tail_node - $fold - $vdsat(input)}] \
        tail [expr {$vdd - $tail_node - $vdsat(tail)}] \
        load [expr {$vdd - $pnode - $vdsat(load)}] \
        swing_low [expr {($vdd / 2.0 - $swing_below_vcm) - ($fold + $vdsat(ncas))}] \
        swing_high [expr {($pnode - $vdsat(pcas)) - ($vdd / 2.0 + $swing_above_vcm)}]]

    return [dict create \
        gm_us [expr {$gm(input) * 1e6}] \
        gain_db [expr {20.0 * log10($gain)}] \
        ugf_mhz [expr {$ugf / 1e6}] \
        pm_deg $phase \
        tail_ua [expr {$tail * 1e6}] \
        slew_ns [expr {$slew * 1e9}] \
        tau_ns [expr {$tau * 1e9}] \
        settle_pct $error_pct \
        noise_uv [expr {$noise * 1e6}] \
        c_in_ff [expr {$c_in * 1e15}] \
        fold_v $fold pnode_v $pnode tail_v $tail_node \
        out_low_v [expr {$fold + $vdsat(ncas)}] out_high_v [expr {$pnode - $vdsat(pcas)}] \
        margin_v [dict get $margins [least $margins]] margin_of [least $margins]]
}

# Gate area of the main devices, um2
proc arrtune::size::gate_area {sizes} {
    set area 0.0
    foreach {width length count} {W_IN L_IN 2 W_TAIL L_LOAD 1 W_LOAD L_LOAD 2 W_SRC L_B0 2 W_NCAS L_NCAS 2 W_PCAS L_PCAS 2} {
        set area [expr {$area + $count * [dict get $sizes $width] * [dict get $sizes $length]}]
    }
    return $area
}

# Evaluate a design at the nine points
proc arrtune::size::survey {sizes} {
    variable points
    set results {}
    dict for {name point} $points {
        lassign $point corner temperature vdd
        if {[catch {evaluate $sizes $corner $temperature $vdd} figures]} {
            return -code error "size: at $name: $figures"
        }
        dict set results $name $figures
    }
    return $results
}

# List what a survey misses of the requirements
proc arrtune::size::misses {results {gain_bar gain_aim_db}} {
    variable plan
    set found {}
    dict for {name figures} $results {
        dict with figures {}
        if {$settle_pct > [dict get $plan settle_target_pct]} {
            lappend found "$name settles to [format %.3f $settle_pct] %"
        }
        if {$gain_db < [dict get $plan $gain_bar]} {
            lappend found "$name gain [format %.1f $gain_db] dB"
        }
        if {$pm_deg < [dict get $plan phase_min_deg]} {
            lappend found "$name phase margin [format %.0f $pm_deg] deg"
        }
        if {$noise_uv > [dict get $plan ota_thermal_budget_uv]} {
            lappend found "$name OTA thermal noise [format %.1f $noise_uv] uV in band"
        }
        if {$margin_v < 0.0} {
            lappend found "$name $margin_of short by [format %.0f [expr {-1000 * $margin_v}]] mV"
        }
    }
    return $found
}

# Pick one figure at every point
proc arrtune::size::column {results figure} {
    set values {}
    dict for {name figures} $results {
        dict set values $name [dict get $figures $figure]
    }
    return $values
}

# Size OTA1
proc arrtune::size::ota1 {} {
    variable plan
    dict with plan {}

    # Lengths for gain at a middle tail current, smallest gate area first
    set candidates {}
    foreach l_current $source_lengths {
        foreach l_cascode $cascode_lengths {
            if {[catch {design 32e-6 $l_current $l_cascode} sizes]} {
                continue
            }
            lappend candidates [list [gate_area $sizes] $l_current $l_cascode]
        }
    }
    set chosen {}
    foreach bar {gain_aim_db gain_accept_db} {
        foreach candidate [lsort -real -index 0 $candidates] {
            lassign $candidate area l_current l_cascode
            if {[catch {survey [design 32e-6 $l_current $l_cascode]} results]} {
                continue
            }
            set least_gain [dict get $results [least [column $results gain_db]] gain_db]
            if {$least_gain >= [dict get $plan $bar]} {
                set chosen [list $l_current $l_cascode]
                break
            }
        }
        if {$chosen ne ""} { break }
    }
    if {$chosen eq ""} {
        error "size: no length of OTA1 reaches [dict get $plan gain_accept_db] dB of DC gain at all nine points"
    }
    lassign $chosen l_current l_cascode
    arrtune::say "size: OTA1 lengths [format %.2f $l_current] um (sources) and [format %.2f $l_cascode] um (cascodes)"

    # Least tail current that settles at the slowest point
    foreach tail $tail_currents {
        if {[catch {design $tail $l_current $l_cascode} sizes] || [catch {survey $sizes} results]} {
            continue
        }
        set slow [slowest [column $results settle_pct]]
        arrtune::say "size: tail [format %.0f [expr {$tail * 1e6}]] uA settles to [format %.4f [dict get $results $slow settle_pct]] % at $slow"
        set missed [misses $results gain_accept_db]
        if {[llength $missed] == 0} {
            return [list $sizes $results $slow]
        }
        arrtune::say "size: tail [format %.0f [expr {$tail * 1e6}]] uA misses [lindex $missed 0]"
    }
    error "size: no tail current up to [expr {[lindex $tail_currents end] * 1e6}] uA settles OTA1 to [dict get $plan settle_target_pct] % in [expr {[dict get $plan window] * 1e9}] ns at every point"
}

# Capacitance of one MIM unit of a given side
proc arrtune::size::mim {side} {
    variable plan
    set grown [expr {$side + [dict get $plan mim_grow_um]}]
    return [expr {[dict get $plan mim_area_f] * $grown * $grown}]
}

# In-band kT/C noise of the first integrator, both phases and both sides
proc arrtune::size::ktc_noise {cs1 temperature osr} {
    set boltzmann 1.380649e-23
    return [expr {sqrt(4.0 * $boltzmann * $temperature / ($cs1 * $osr))}]
}

# Size the capacitors from the kT/C budget and the coefficients
proc arrtune::size::capacitors {} {
    variable plan
    dict with plan {}
    set boltzmann 1.380649e-23
    set cs1_least [expr {4.0 * $boltzmann * $hot_kelvin / ($osr * pow($ktc_budget_uv * 1e-6, 2))}]
    set unit [mim $unit_side]
    set n_cs1 [expr {int(ceil($cs1_least / $unit - 1e-9))}]

    # Whole unit counts for every ratio
    set n_cf1 [expr {$n_cs1 / $a1}]
    set n_cf2 16
    set n_cs2 [expr {$a2 * $n_cf2}]
    set n_cd2 [expr {$b2 * $n_cf2}]
    foreach count [list $n_cf1 $n_cs2 $n_cd2] {
        if {abs($count - round($count)) > 1e-9} {
            error "size: a capacitor ratio does not give a whole number of units"
        }
    }
    set values [dict create n_cs1 $n_cs1 n_cf1 [expr {int($n_cf1)}] n_cs2 [expr {int($n_cs2)}] \
        n_cd2 [expr {int($n_cd2)}] n_cf2 $n_cf2 unit_side_um $unit_side unit_f $unit cs1_least_f $cs1_least]
    foreach name {cs1 cf1 cs2 cd2 cf2} {
        dict set values ${name}_f [expr {[dict get $values n_$name] * $unit}]
    }
    dict set values ktc_uv [expr {1e6 * [ktc_noise [dict get $values cs1_f] $hot_kelvin $osr]}]
    arrtune::say "size: Cs1 [dict get $values n_cs1] units of [format %.1f [expr {$unit * 1e15}]] fF,\
        [format %.1f [dict get $values ktc_uv]] uV of kT/C in band at 125 C"
    dict set plan cs1 [dict get $values cs1_f]
    dict set plan cf1 [dict get $values cf1_f]
    dict set values load1_f [expr {[dict get $values cs2_f] + $cmfb_load + $wiring_load}]
    dict set plan load1 [dict get $values load1_f]
    return $values
}

# Lines of the sizing file for one cell
proc arrtune::size::entries {cell sizes results slow} {
    set lines {}
    dict for {key value} $sizes {
        if {[string match W_* $key]} {
            set fingers [expr {[dict exists $sizes NF_[string range $key 2 end]] ? [dict get $sizes NF_[string range $key 2 end]] : 1}]
            set value [format %.6g [expr {$fingers * round(100.0 * $value / $fingers) / 100.0}]]
        } elseif {[string is upper -strict [string index $key 0]]} {
            set value [format %.4g $value]
        } elseif {$key in {l_current l_cascode}} {
            continue
        }
        if {$key eq "tail"} {
            set key tail_ua
            set value [format %.1f [expr {$value * 1e6}]]
        }
        lappend lines [list set sizing($cell.$key) $value]
    }
    lappend lines [list set sizing($cell.slowest) $slow]
    set parameters {}
    foreach line $lines {
        lappend parameters [string range [lindex [split [lindex $line 1] (] 1] [string length $cell.] end-1]
    }
    lappend lines [list set sizing($cell.parameters) $parameters]
    dict for {name figures} $results {
        dict for {figure value} $figures {
            if {[string is double -strict $value]} {
                set value [format %.4g $value]
            }
            lappend lines [list set sizing($cell.check.$name.$figure) $value]
        }
    }
    return $lines
}

# Run every sizing step and write the sizing file
proc arrtune::size::run {{path ""}} {
    variable output
    variable plan
    if {$path eq ""} {
        set path $output
    }
    set start [clock milliseconds]

    # Capacitors
    set capacitors [capacitors]
    set lines [list "# arrtune sizing of the dsm modulator, written by arrtune size" \
        "# Cell sizes are in um; figures are predictions from the gm/ID tables."]
    dict for {key value} $capacitors {
        lappend lines [list set sizing(dsm.$key) [format %.5g $value]]
    }

    # First integrator OTA
    lassign [ota1] sizes results slow
    lappend lines {*}[entries dsm_ota1 $sizes $results $slow]
    lappend lines [list set sizing(dsm.noise.ktc_uv) [format %.4g [dict get $capacitors ktc_uv]]]
    lappend lines [list set sizing(dsm.noise.ota_thermal_uv) [format %.4g [dict get $results $slow noise_uv]]]
    lappend lines [list set sizing(dsm.noise.ota_flicker_budget_uv) [dict get $plan ota_flicker_budget_uv]]
    arrtune::say "size: slowest point of OTA1 is $slow, [format %.4f [dict get $results $slow settle_pct]] % settling error"
    dict for {name figures} $results {
        arrtune::say [format "size: %-7s gm %5.0f uS  gain %4.1f dB  ugf %5.1f MHz  pm %4.1f deg  settle %.4f %%" \
            $name [dict get $figures gm_us] [dict get $figures gain_db] [dict get $figures ugf_mhz] \
            [dict get $figures pm_deg] [dict get $figures settle_pct]]
    }

    # Comparator
    lassign [comparator $capacitors $results] comparator_sizes comparator_results comparator_slow
    lappend lines {*}[entries dsm_comparator $comparator_sizes $comparator_results $comparator_slow]

    # Write the file whole
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
    arrtune::say "size: wrote $path in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
}
