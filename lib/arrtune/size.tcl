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
        settle_target_pct 0.05
        ibias 2e-6
        gain_aim_db 55.0
        gain_accept_db 50.0
        phase_min_deg 60.0
        swing_below_vcm 0.21
        swing_above_vcm 0.21
        offset_share_pair_mv 1.1
        offset_share_source_mv 0.75
        offset_share_load_mv 0.7
        offset_sigma_max_mv 1.7
        tail_length 1.0
        gmid_tail 14.0
        gmid_ncas 16.0
        gmid_pcas 16.0
        saturation_margin 0.025
        vdsat_least 0.13
        stack_n 6
        stack_p 2
        input_lengths {0.5 0.75 1.0}
        mirror_gmid_least 14.0
        mirror_fingers_most 24
        mirror_lengths {0.5 0.75 1.0 1.5 2.0}
        tail_currents {20e-6 24e-6 28e-6 32e-6 36e-6 40e-6 44e-6 48e-6 56e-6 64e-6}
        cascode_lengths {0.35 0.5 0.75 1.0 1.5 2.0}
        junction_nfet 0.115e-15
        junction_pfet 0.18e-15
    }

    # Integration window of the clock generator
    # The clock generator is not drawn yet, so the window is the short half of a
    # 45 % duty clock less three times the fast corner's non-overlap and early
    # edge: those gate delays grow at ss, 1.14 V, -40 C.
    variable clock {
        period 125e-9
        duty_least 0.45
        nonoverlap_fast 2e-9
        early_edge_fast 1e-9
        delay_growth 3.0
    }

    variable points {
        tt_-40 {tt -40 1.2} tt_27 {tt 27 1.2} tt_125 {tt 125 1.2}
        ss_-40 {ss -40 1.14} ss_27 {ss 27 1.14} ss_125 {ss 125 1.14}
        ff_-40 {ff -40 1.26} ff_27 {ff 27 1.26} ff_125 {ff 125 1.26}
    }
}

# Return the integration window that the clock generator leaves
proc arrtune::size::window {} {
    variable clock
    dict with clock {}
    return [expr {$duty_least * $period - $delay_growth * ($nonoverlap_fast + $early_edge_fast)}]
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

# Find the root of a rising function between two bounds
# Regula falsi with the Illinois step, so a bracket closes in a few calls
# where bisection takes twenty.
proc arrtune::size::root {command low high {tolerance 1e-6}} {
    set f_low [{*}$command $low]
    set f_high [{*}$command $high]
    if {$f_low > 0.0 || $f_high < 0.0} {
        error "size: no root of [lindex $command 0] between $low and $high"
    }
    set side 0
    foreach iteration [lrepeat 60 {}] {
        set x [expr {($low * $f_high - $high * $f_low) / ($f_high - $f_low)}]
        set f [{*}$command $x]
        if {$f > 0.0} {
            set high $x
            set f_high $f
            if {$side == 1} { set f_low [expr {$f_low / 2.0}] }
            set side 1
        } else {
            set low $x
            set f_low $f
            if {$side == -1} { set f_high [expr {$f_high / 2.0}] }
            set side -1
        }
        if {$high - $low < $tolerance || $f == 0.0} {
            break
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Solve the VGS of a device that carries a current
proc arrtune::size::vgs {device corner temperature l vsb vds current width} {
    set path [arrtune::gmid::table_file $device $corner $temperature]
    set vsb [expr {max(0.0, min(0.4, $vsb))}]
    return [arrtune::gmid::solve_vgs $path id_w [expr {$current / $width}] $l $vsb $vds]
}

# Operating point of a device that carries a current
proc arrtune::size::operate {device corner temperature l vsb vds current width} {
    variable plan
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
    # A device in weak inversion is held to vdsat_least, five kT/q at 27 C: 2/(gm/ID)
    # is less than that there, and the tables show the drain capacitance and
    # conductance still rising steeply below it.
    dict set point vdsat [expr {max([dict get $plan vdsat_least], 2.0 / [dict get $point gm_id])}]

    # Body transconductance from the change of current with VSB
    set step 0.05
    set lower [expr {max(0.0, $vsb - $step)}]
    set upper [expr {min(0.4, $vsb + $step)}]
    set below [dict get [arrtune::gmid::point $device $corner $temperature $l $lower $vgs $vds] id_w]
    set above [dict get [arrtune::gmid::point $device $corner $temperature $l $upper $vgs $vds] id_w]
    dict set point gmb [expr {max(0.0, ($below - $above) / ($upper - $lower) * $width)}]
    return $point
}

# Solve the VGS of one diode-connected device
proc arrtune::size::diode {device corner temperature l current width} {
    set vgs 0.6
    foreach iteration {1 2 3 4} {
        set vgs [vgs $device $corner $temperature $l 0.0 $vgs $current $width]
    }
    return $vgs
}

# Solve the voltage across a diode-connected stack
# Every gate sits on the top drain, so the lower devices work in triode with
# their sources lifted. Each device is solved at its own VGS, VDS and VSB;
# taking the stack as one long device misses the body effect of the upper ones.
# The top device may differ from the others (top is {length width}).
proc arrtune::size::stack {device corner temperature l width current count {top ""}} {
    set path [arrtune::gmid::table_file $device $corner $temperature]
    set density [expr {$current / $width}]
    if {$top eq ""} {
        set top [list $l $width]
    }
    lassign $top top_l top_width
    set top_density [expr {$current / $top_width}]

    # The gate lies above the top device's diode voltage at its current per width
    set low [arrtune::gmid::solve_vgs $path id_w $top_density $top_l 0.0 0.6 0.05 1.25]
    foreach iteration {1 2 3} {
        set low [arrtune::gmid::solve_vgs $path id_w $top_density $top_l 0.0 $low 0.05 1.25]
    }
    set high [expr {min(1.25, $low + 0.6)}]
    set command [list arrtune::size::stack_top $path $l $density $count $top_l $top_density]
    set gate [root $command $low $high 1e-5]
    lassign [stack_excess $path $l $density $gate $count $top_l $top_density] excess node
    if {$node > 0.4} {
        error "size: a $device stack of $count at L = $l um lifts its top source to [format %.3f $node] V, above the tables' VSB of 0.4 V"
    }
    return $gate
}

proc arrtune::size::stack_top {path l density count top_l top_density gate} {
    return [lindex [stack_excess $path $l $density $gate $count $top_l $top_density] 0]
}

# Current of the top device of a stack above the target, and its source voltage
# The lower devices are solved first; one that can't carry the current at any
# VDS below its VGS, or a node past the tables, means that the gate is too low.
proc arrtune::size::stack_excess {path l density gate count top_l top_density} {
    set node 0.0
    for {set index 1} {$index < $count} {incr index} {
        set vgs [expr {$gate - $node}]
        if {$node > 0.4 || $vgs <= 0.0} {
            return [list [expr {-$top_density}] $node]
        }
        if {[dict get [arrtune::gmid::lookup $path $l $node $vgs $vgs] id_w] < $density} {
            return [list [expr {-$top_density}] $node]
        }
        set node [expr {$node + [arrtune::gmid::solve_vds $path id_w $density $l $node $vgs 0.0 $vgs]}]
    }
    set vgs [expr {$gate - $node}]
    if {$node > 0.4 || $vgs <= 0.0} {
        return [list [expr {-$top_density}] $node]
    }
    set carried [dict get [arrtune::gmid::lookup $path $top_l $node $vgs $vgs] id_w]
    return [list [expr {$carried - $top_density}] $node]
}

# Width per ampere at a gm/ID and length, nominal point
proc arrtune::size::width_for {device l gmid current vds {vsb 0.0}} {
    set path [arrtune::gmid::table_file $device tt 27]
    set vgs [arrtune::gmid::solve_vgs $path gm_id $gmid $l $vsb $vds 0.05 1.2]
    set id_w [dict get [arrtune::gmid::lookup $path $l $vsb $vgs $vds] id_w]
    return [expr {$current / $id_w}]
}

# Count the fingers of a width
# Every finger is drawn at the tables' own width: within one bin of the kit's
# models a 1 um finger still sits 10 mV off a 2 um one in threshold.
proc arrtune::size::fingers {width {even 0}} {
    set count [expr {max(1, int(round($width / $arrtune::gmid::width)))}]
    if {$even && $count % 2} {
        incr count
    }
    return $count
}

# Threshold sigma of a device, V
proc arrtune::size::sigma_vth {device width length} {
    return [expr {[mismatch $device] / sqrt($width * $length)}]
}

# Size the input pair from its offset share
# The pair's area is set by the share. Each length gives one option, listed
# fastest first at the nominal point: a longer pair has less width and overlap
# but a lower gm/ID at the same current.
proc arrtune::size::input_pairs {half} {
    variable plan
    variable memo
    if {[info exists memo(pair,$half)]} {
        return $memo(pair,$half)
    }
    dict with plan {}
    set share [expr {$offset_share_pair_mv * 1e-3}]
    set area [expr {2.0 * pow([mismatch pfet_01v8_lvt] / $share, 2)}]
    set options {}
    foreach l $input_lengths {
        set count [fingers [expr {$area / $l}] 1]
        set width [expr {$count * $arrtune::gmid::width}]
        set point [operate pfet_01v8_lvt tt 27 $l 0.4 0.6 $half $width]
        set beta [expr {$cf1 / ($cf1 + $cs1 + [dict get $point cgg])}]
        set tau [expr {($load1 + (1.0 - $beta) * $cf1) / ($beta * [dict get $point gm])}]
        lappend options [dict create W_IN $width L_IN $l NF_IN $count tau $tau gm [dict get $point gm]]
    }
    set memo(pair,$half) [lsort -real -command {apply {{a b} {
        expr {[dict get $a tau] < [dict get $b tau] ? -1 : 1}
    }}} $options]
    return $memo(pair,$half)
}

# Size a mirror group from its offset share
# Each unit is a whole number of fingers that carries the bias current, so the
# group is whole units of the diode in the bias chain. Units that work below
# the least gm/ID leave too little headroom; of the rest, the smallest gate
# area that holds the share wins.
proc arrtune::size::mirror {device current gm_in share_mv} {
    variable plan
    variable memo
    set key mirror,$device,$current,$gm_in,$share_mv
    if {[info exists memo($key)]} {
        return $memo($key)
    }
    dict with plan {}
    set units [expr {int(round($current / $ibias))}]
    set best {}
    foreach l $mirror_lengths {
        for {set count 1} {$count <= $mirror_fingers_most} {incr count} {
            set unit_width [expr {$count * $arrtune::gmid::width}]
            if {[catch {operate $device tt 27 $l 0.0 0.2 $ibias $unit_width} point]} {
                continue
            }
            set gmid [dict get $point gm_id]
            if {$gmid < $mirror_gmid_least} {
                continue
            }
            set width [expr {$units * $unit_width}]
            set sigma [expr {sqrt(2.0) * [sigma_vth $device $width $l] * $gmid * $current / $gm_in}]
            if {$sigma > $share_mv * 1e-3} {
                continue
            }
            set area [expr {$width * $l}]
            if {$best eq "" || $area < [dict get $best area]} {
                set best [dict create length $l unit_width $unit_width unit_fingers $count \
                    units $units area $area gmid $gmid]
            }
        }
    }
    if {$best eq ""} {
        error "size: no unit of the $device group of [expr {$current * 1e6}] uA keeps its offset within $share_mv mV"
    }
    set memo($key) $best
    return $best
}

# Size one unit of a mirror at the least count of fingers that reaches a gm/ID
proc arrtune::size::unit {device l gmid} {
    variable plan
    for {set count 1} {$count <= [dict get $plan mirror_fingers_most]} {incr count} {
        set width [expr {$count * $arrtune::gmid::width}]
        set point [operate $device tt 27 $l 0.0 0.3 [dict get $plan ibias] $width]
        if {[dict get $point gm_id] >= $gmid} {
            return [list $width $count]
        }
    }
    error "size: no unit of $device at L = $l um reaches a gm/ID of $gmid"
}

# Choose the sizes of OTA1 for a tail current, cascode lengths and a pair option
# Without bias the cascode stacks are left out, and evaluate_core takes the
# folding and cascode nodes at their ideal voltages; the length search uses it.
proc arrtune::size::design {tail l_ncas l_pcas {option 0} {bias 1}} {
    variable plan
    dict with plan {}
    set half [expr {$tail / 2.0}]
    if {abs($half / $ibias - round($half / $ibias)) > 1e-6} {
        error "size: tail current [expr {$tail * 1e6}] uA does not split into whole units of [expr {$ibias * 1e6}] uA"
    }

    # Input pair, folding sources and loads from the offset shares
    set pair [lindex [input_pairs $half] $option]
    set gm_in [dict get $pair gm]
    set source [mirror nfet_01v8_lvt $tail $gm_in $offset_share_source_mv]
    set load [mirror pfet_01v8_lvt $half $gm_in $offset_share_load_mv]
    foreach group {source load} {
        set $group.width [format %.3f [dict get [set $group] unit_width]]
        set $group.fingers [dict get [set $group] unit_fingers]
        set $group.units [dict get [set $group] units]
    }

    # Cascodes
    set w_ncas [width_for nfet_01v8_lvt $l_ncas $gmid_ncas $half 0.3 0.2]
    set w_pcas [width_for pfet_01v8_lvt $l_pcas $gmid_pcas $half 0.3 0.2]
    set nf_ncas [fingers $w_ncas]
    set nf_pcas [fingers $w_pcas]
    set w_ncas [expr {$nf_ncas * $arrtune::gmid::width}]
    set w_pcas [expr {$nf_pcas * $arrtune::gmid::width}]

    set sizes [dict create tail $tail l_ncas $l_ncas l_pcas $l_pcas \
        W_IN [dict get $pair W_IN] L_IN [dict get $pair L_IN] NF_IN [dict get $pair NF_IN] \
        L_B0 [dict get $source length] L_LOAD [dict get $load length]]
    foreach name {B0 B1 B3 B7} {
        dict set sizes W_$name ${source.width}
        dict set sizes NF_$name ${source.fingers}
    }
    foreach name {B2 B5} {
        dict set sizes W_$name ${load.width}
        dict set sizes NF_$name ${load.fingers}
    }
    dict set sizes W_SRC [expr {${source.units} * ${source.width}}]
    dict set sizes NF_SRC [expr {${source.units} * ${source.fingers}}]
    dict set sizes W_LOAD [expr {${load.units} * ${load.width}}]
    dict set sizes NF_LOAD [expr {${load.units} * ${load.fingers}}]
    lassign [unit pfet_01v8_lvt $tail_length $gmid_tail] tail_width tail_fingers
    dict set sizes L_TAIL $tail_length
    dict set sizes W_B8 $tail_width
    dict set sizes NF_B8 $tail_fingers
    dict set sizes W_TAIL [expr {2 * ${load.units} * $tail_width}]
    dict set sizes NF_TAIL [expr {2 * ${load.units} * $tail_fingers}]
    dict set sizes W_NCAS $w_ncas
    dict set sizes L_NCAS $l_ncas
    dict set sizes NF_NCAS $nf_ncas
    dict set sizes W_PCAS $w_pcas
    dict set sizes L_PCAS $l_pcas
    dict set sizes NF_PCAS $nf_pcas

    if {!$bias} {
        return $sizes
    }

    # Cascode bias stacks at the nominal point
    set tt [evaluate_core $sizes tt 27 1.2]
    set fold_target [expr {[dict get $tt source vdsat] + $saturation_margin}]
    set pnode_target [expr {1.2 - [dict get $tt load vdsat] - $saturation_margin}]
    set vgs_ncas [dict get [operate nfet_01v8_lvt tt 27 $l_ncas $fold_target [expr {0.6 - $fold_target}] $half $w_ncas] vgs]
    set vsg_pcas [dict get [operate pfet_01v8_lvt tt 27 $l_pcas [expr {1.2 - $pnode_target}] [expr {$pnode_target - 0.6}] $half $w_pcas] vgs]
    set nf_b6t [fingers [expr {$w_ncas * $ibias / $half}]]
    set nf_b4t [fingers [expr {$w_pcas * $ibias / $half}]]
    set w_b6t [expr {$nf_b6t * $arrtune::gmid::width}]
    set w_b4t [expr {$nf_b4t * $arrtune::gmid::width}]
    lassign [bias_stack nfet_01v8_lvt [expr {$fold_target + $vgs_ncas}] $ibias $stack_n [list $l_ncas $w_b6t]] w_b6 l_b6
    lassign [bias_stack pfet_01v8_lvt [expr {1.2 - $pnode_target + $vsg_pcas}] $ibias $stack_p [list $l_pcas $w_b4t]] w_b4 l_b4
    dict set sizes W_B6T $w_b6t
    dict set sizes NF_B6T $nf_b6t
    dict set sizes W_B4T $w_b4t
    dict set sizes NF_B4T $nf_b4t
    dict set sizes W_B6 $w_b6
    dict set sizes L_B6 $l_b6
    dict set sizes W_B4 $w_b4
    dict set sizes L_B4 $l_b4
    return $sizes
}

# Size the lower devices of a diode stack that drops a voltage at the bias current
# They are single fingers at the tables' width, so their length sets the
# voltage. Lengths between the tables' own are interpolated, which ngspice
# follows within a millivolt on a stack of six, and are rounded to 10 nm.
proc arrtune::size::bias_stack {device voltage current count top} {
    set lengths $arrtune::gmid::lengths
    set command [list arrtune::size::stack_excess_at $device $current $count $top $voltage]
    if {[{*}$command [lindex $lengths 0]] > 0.0 || [{*}$command [lindex $lengths end]] < 0.0} {
        error "size: no length gives a $device stack of $count of [format %.3f $voltage] V at [expr {$current * 1e6}] uA"
    }
    set l [root $command [lindex $lengths 0] [lindex $lengths end] 1e-4]
    return [list $arrtune::gmid::width [format %.2f $l]]
}

proc arrtune::size::stack_excess_at {device current count top voltage l} {
    return [expr {[stack $device tt 27 $l $arrtune::gmid::width $current $count $top] - $voltage}]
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
        foreach iteration {1 2 3} {
            set i_b1 [expr {$W_B1 * [dict get [arrtune::gmid::lookup $n_path $L_B0 0.0 $vgs_b0 [expr {$vdd - $vsg_b2}]] id_w]}]
            set vsg_b2 [diode $p $corner $temperature $L_LOAD $i_b1 $W_B2]
            set i_b3 [expr {$W_B3 * [dict get [arrtune::gmid::lookup $n_path $L_B0 0.0 $vgs_b0 [expr {$vdd - $vsg_b4}]] id_w]}]
            set vsg_b4 [stack $p $corner $temperature $L_B4 $W_B4 $i_b3 $stack_p [list $L_PCAS $W_B4T]]
            set i_b5 [expr {$W_B5 * [dict get [arrtune::gmid::lookup $p_path $L_LOAD 0.0 $vsg_b2 [expr {$vdd - $vbnc}]] id_w]}]
            set vbnc [stack $n $corner $temperature $L_B6 $W_B6 $i_b5 $stack_n [list $L_NCAS $W_B6T]]
        }
        set vbpc [expr {$vdd - $vsg_b4}]
        set vsg_b8 0.6
        foreach iteration {1 2} {
            set i_b7 [expr {$W_B7 * [dict get [arrtune::gmid::lookup $n_path $L_B0 0.0 $vgs_b0 [expr {$vdd - $vsg_b8}]] id_w]}]
            set vsg_b8 [diode $p $corner $temperature $L_TAIL $i_b7 $W_B8]
        }
    }
    for {set round 0} {$round < $rounds} {incr round} {
        if {[info exists W_B6]} {
            set tail_current [expr {$W_TAIL * [dict get [arrtune::gmid::lookup $p_path $L_TAIL 0.0 $vsg_b8 [expr {$vdd - $tail_node}]] id_w]}]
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
    dict set result tail [operate $p $corner $temperature $L_TAIL 0.0 [expr {$vdd - $tail_node}] $tail_current $W_TAIL]
    return $result
}

# Predicted figures of OTA1 at one process point
proc arrtune::size::evaluate {sizes corner temperature vdd {series ""} {load ""}} {
    variable plan
    set op [evaluate_core $sizes $corner $temperature $vdd]
    dict with plan {}
    if {$series ne ""} {
        set switch_ohms $series
    }
    if {$load ne ""} {
        set load1 $load
    }
    dict with sizes {}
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
    # The folding node carries the cascode's gate and the drains of the pair and
    # the source. Each drain is its intrinsic capacitance from the tables, which
    # is large for a source near the edge of saturation, plus a junction per um
    # of finger width from the kit's model cards (cj) with a 0.29 um strip
    # shared by two fingers.
    set c_fold [expr {$cgg(ncas) + ([dict get $op input cdd_w] + $junction_pfet) * $W_IN
        + ([dict get $op source cdd_w] + $junction_nfet) * $W_SRC}]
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
    set remaining [expr {[window] - $slew}]
    set error_pct [expr {$remaining <= 0 ? 100.0 : 100.0 * $start / $step * exp(-$remaining / $tau)}]

    # Input-referred offset sigma from threshold mismatch
    # The kit draws only threshold mismatch; the cascodes add little, so they are left out.
    set offset [expr {sqrt(2.0 * (pow([sigma_vth pfet_01v8_lvt $W_IN $L_IN], 2)
        + pow($gm(source) / $gm(input) * [sigma_vth nfet_01v8_lvt $W_SRC $L_B0], 2)
        + pow($gm(load) / $gm(input) * [sigma_vth pfet_01v8_lvt $W_LOAD $L_LOAD], 2)))}]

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
        offset_sigma_mv [expr {$offset * 1e3}] \
        c_in_ff [expr {$c_in * 1e15}] \
        fold_v $fold pnode_v $pnode tail_v $tail_node \
        out_low_v [expr {$fold + $vdsat(ncas)}] out_high_v [expr {$pnode - $vdsat(pcas)}] \
        margin_v [dict get $margins [least $margins]] margin_of [least $margins]]
}

# Gate area of the main devices, um2
proc arrtune::size::gate_area {sizes} {
    set area 0.0
    foreach {width length count} {W_IN L_IN 2 W_TAIL L_TAIL 1 W_LOAD L_LOAD 2 W_SRC L_B0 2 W_NCAS L_NCAS 2 W_PCAS L_PCAS 2
            W_B0 L_B0 4 W_B2 L_LOAD 2 W_B8 L_TAIL 1 W_B4 L_B4 1 W_B6 L_B6 5 W_B4T L_PCAS 1 W_B6T L_NCAS 1} {
        if {[dict exists $sizes $width]} {
            set area [expr {$area + $count * [dict get $sizes $width] * [dict get $sizes $length]}]
        }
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
        if {$offset_sigma_mv > [dict get $plan offset_sigma_max_mv]} {
            lappend found "$name offset sigma [format %.2f $offset_sigma_mv] mV"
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
    variable memo
    array unset memo
    dict with plan {}

    # Pair option and cascode lengths at a middle tail current
    # The fastest pair comes first, then the smallest cascodes. Gain is lowest
    # hot, so the search reads the three 125 C points with ideal bias; the tail
    # search below holds every design to all nine.
    set candidates {}
    foreach option {0 1 2} {
        foreach l_ncas $cascode_lengths {
            foreach l_pcas $cascode_lengths {
                if {[catch {design 32e-6 $l_ncas $l_pcas $option 0} sizes]} {
                    continue
                }
                lappend candidates [list $option [gate_area $sizes] $l_ncas $l_pcas $sizes]
            }
        }
    }
    set candidates [lsort -real -index 1 $candidates]
    set candidates [lsort -integer -index 0 $candidates]
    set chosen {}
    foreach bar {gain_aim_db gain_accept_db} {
        foreach candidate $candidates {
            lassign $candidate option area l_ncas l_pcas sizes
            set passed 1
            foreach point {tt_125 ss_125 ff_125} {
                lassign [dict get $arrtune::size::points $point] corner temperature vdd
                if {[catch {evaluate $sizes $corner $temperature $vdd} figures]
                        || [dict get $figures gain_db] < [dict get $plan $bar]
                        || [dict get $figures pm_deg] < $phase_min_deg} {
                    set passed 0
                    break
                }
            }
            if {$passed} {
                set chosen [list $option $l_ncas $l_pcas]
                break
            }
        }
        if {$chosen ne ""} { break }
    }
    if {$chosen eq ""} {
        error "size: no pair and cascode lengths of OTA1 reach [dict get $plan gain_accept_db] dB of DC gain and $phase_min_deg degrees at 125 C"
    }
    lassign $chosen option l_ncas l_pcas
    arrtune::say "size: OTA1 pair option $option, cascode lengths [format %.2f $l_ncas] um (NMOS) and [format %.2f $l_pcas] um (PMOS)"

    # Least tail current that settles at the slowest point
    foreach tail $tail_currents {
        if {[catch {design $tail $l_ncas $l_pcas $option} sizes]} {
            arrtune::say "size: tail [format %.0f [expr {$tail * 1e6}]] uA: $sizes"
            continue
        }
        if {[catch {survey $sizes} results]} {
            arrtune::say "size: tail [format %.0f [expr {$tail * 1e6}]] uA: $results"
            continue
        }
        set slow [slowest [column $results settle_pct]]
        arrtune::say "size: tail [format %.0f [expr {$tail * 1e6}]] uA settles to [format %.4f [dict get $results $slow settle_pct]] % at $slow"
        set missed [misses $results gain_accept_db]
        if {[llength $missed] == 0} {
            return [list $sizes $results $slow]
        }
        arrtune::say "size: tail [format %.0f [expr {$tail * 1e6}]] uA misses [join $missed {; }]"
    }
    error "size: no tail current up to [expr {[lindex $tail_currents end] * 1e6}] uA settles OTA1 to [dict get $plan settle_target_pct] % in [format %.2f [expr {[window] * 1e9}]] ns at every point"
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
            set name [string range $key 2 end]
            set fingers [expr {[dict exists $sizes NF_$name] ? [dict get $sizes NF_$name] : 1}]
            set finger [expr {round(100.0 * $value / $fingers) / 100.0}]
            set value [format %.6g [expr {$fingers * $finger}]]
            # Give the width of one finger too, which the templates write with m=NF
            if {[dict exists $sizes NF_$name]} {
                lappend lines [list set sizing($cell.WF_$name) [format %.6g $finger]]
            }
        } elseif {[string is upper -strict [string index $key 0]]} {
            set value [format %.4g $value]
        } elseif {$key in {l_ncas l_pcas}} {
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
    lappend lines [list set sizing(dsm.window_ns) [format %.4g [expr {[window] * 1e9}]]]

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

    # Switches and capacitors of the first integrator
    lassign [frontend $capacitors $sizes] frontend_sizes frontend_results frontend_slow
    lappend lines {*}[frontend_entries $frontend_sizes $frontend_results $frontend_slow]
    dict for {name figures} $frontend_results {
        arrtune::say [format "size: %-7s switches %4.0f ohm in series  tau %.2f ns  slew %.2f ns  settle %.4f %%" \
            $name [dict get $figures series_ohm] [dict get $figures tau_ns] [dict get $figures slew_ns] \
            [dict get $figures settle_pct]]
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
