# Multi-finger kit devices

namespace eval arrtune::fingers {
    variable devices {
        nfet {model sky130_fd_pr__nfet_01v8_lvt sign 1}
        pfet {model sky130_fd_pr__pfet_01v8_lvt sign -1}
    }
    variable bias {w 2 l 0.5 vgs 0.6 vds 0.6}
    variable counts {11 15 198}
    variable tolerance 1e-9
    variable copies 400
    variable mismatch_count 4
    variable standard_errors 3.0

    # The project's form of a device of @N@ fingers
    variable form {
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=@W@ L=@L@ m=@N@ mult=@N@
XM2 D G S B sky130_fd_pr__pfet_01v8_lvt W=@W@ L=@L@ m=@N@ mult=@N@
    }
}

# Read a form from its instance lines
# Returns a dict of model to the parameter text that follows it. @W@ and @L@
# stand for one finger's width and length, @N@ for the number of fingers. The
# name and nodes of a line are not used, because every deck places its own.
proc arrtune::fingers::parse_form {text} {
    variable devices
    set models [lmap {device entry} $devices {dict get $entry model}]
    set form {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words name
        set model [string tolower [lindex $words 5]]
        if {[llength $words] < 6 || ![string match -nocase x* $name] || $model ni $models} {
            error "fingers: not an instance of a kit transistor: $line"
        }
        if {[dict exists $form $model]} {
            error "fingers: $model is given twice"
        }
        set parameters [lrange $words 6 end]
        foreach parameter $parameters {
            if {![regexp {^[A-Za-z]\w*=\S+$} $parameter]} {
                error "fingers: '$parameter' is not a parameter: $line"
            }
        }
        if {![string match *@N@* $parameters]} {
            error "fingers: the form does not use the count @N@: $line"
        }
        dict set form $model [join $parameters]
    }
    foreach model $models {
        if {![dict exists $form $model]} {
            error "fingers: the form has no instance of $model"
        }
    }
    return $form
}

# Read a form from a netlist file, whose first line is its title
proc arrtune::fingers::read_form {path} {
    if {![file readable $path]} {
        error "fingers: form $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse_form [string range $text [string first \n $text] end]]
}

# Fill a form's parameters for one device
proc arrtune::fingers::Fill {parameters count} {
    variable bias
    set filled [string map [list @W@ [dict get $bias w] @L@ [dict get $bias l] @N@ $count] $parameters]
    if {[regexp {@\w*@} $filled leftover]} {
        error "fingers: placeholder $leftover is left unfilled"
    }
    return $filled
}

# Check a form name, which becomes part of node and vector names
proc arrtune::fingers::Name {name} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name] || $name in {single separate}} {
        error "fingers: '$name' cannot name a form"
    }
}

# Write the title, model and temperature lines of a deck
proc arrtune::fingers::Head {channel title section temperature} {
    puts $channel "* $title"
    puts $channel [join [lrange [split [arrtune::check::corner_lines $section $temperature 0] \n] 0 end-1] \n]
}

# Close a deck with its control lines and run it
proc arrtune::fingers::Run {channel deck labels} {
    Control $channel [dict keys $labels]
    close $channel
    arrtune::check::spiceinit [file dirname $deck]
    return [arrtune::check::run_deck $deck {#branch = }]
}

# Write the control lines that print the drain currents and the analysis time
# Only the drain sources are saved, and they are printed at once. A let or a
# print of each source searches the whole plot, which took over a minute on
# 3,200 sources.
proc arrtune::fingers::Control {channel labels} {
    foreach label $labels {
        puts $channel ".save i(vd_$label)"
    }
    puts $channel ".control\nset num_threads=1\nop\nset numdgt=15\nprint all\nrusage time\n.endc\n.end"
}

# Read the figures printed as name = number, each of them once
proc arrtune::fingers::figures {text names} {
    set printed {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] && ![dict exists $printed $name]} {
            dict set printed $name $value
        }
    }
    set found {}
    foreach name $names {
        if {![dict exists $printed $name]} {
            error "fingers: the simulation printed no value of $name"
        }
        set value [dict get $printed $name]
        if {![arrtune::check::Finite $value]} {
            error "fingers: $name is not a number: '$value'"
        }
        dict set found $name $value
    }
    return $found
}

# Read the drain current of each label from ngspice's print of all sources
# Labels is a dict of label to device. The sources are at the drains, so an
# nfet draws a negative current from its own and a pfet a positive one.
proc arrtune::fingers::drain_currents {text labels} {
    variable devices
    set names [lmap label [dict keys $labels] {string cat vd_$label#branch}]
    set currents {}
    foreach {label device} $labels {name value} [figures $text $names] {
        dict set currents $label [expr {-[dict get $devices $device sign] * $value}]
    }
    return $currents
}

# Read ngspice's total analysis time in seconds
proc arrtune::fingers::analysis_time {text} {
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds] || ![arrtune::check::Finite $seconds]} {
        error "fingers: the simulation printed no analysis time"
    }
    return $seconds
}

# Ratio of an instance's current to count times one finger's current
proc arrtune::fingers::ratio {single current count} {
    foreach value [list $single $current] {
        if {![arrtune::check::Finite $value]} {
            error "fingers: '$value' is not a number"
        }
        if {$value <= 0.0} {
            error "fingers: a drain current of $value A is not a current drawn"
        }
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "fingers: '$count' is not a number of fingers"
    }
    return [expr {$current / ($count * $single)}]
}

# Tell whether a ratio holds within the tolerance of 1
proc arrtune::fingers::ratio_holds {ratio} {
    variable tolerance
    if {![arrtune::check::Finite $ratio]} {
        error "fingers: '$ratio' is not a ratio"
    }
    return [expr {abs($ratio - 1.0) <= $tolerance}]
}

# Simulate the drain current of every form at one corner
# Every form and count sits with one single finger of each device in one deck,
# so the models load once. Returns a dict of seconds, the analysis time, and
# ratios, a dict of form to a list of device, count and ratio.
proc arrtune::fingers::currents {folder section temperature forms} {
    variable devices
    variable bias
    variable counts
    dict for {name form} $forms {
        Name $name
    }

    file mkdir $folder
    set deck [file join $folder currents.sp]
    set channel [open $deck w]
    Head $channel "drain current of the forms at $section, $temperature C" $section $temperature
    set labels {}
    dict for {device entry} $devices {
        set model [dict get $entry model]
        set sign [dict get $entry sign]
        puts $channel "VG_$device g_$device 0 [expr {$sign * [dict get $bias vgs]}]"

        # Place one finger, then each form at each count
        set instances [list single_$device "W=[dict get $bias w] L=[dict get $bias l]"]
        dict for {name form} $forms {
            foreach count $counts {
                lappend instances ${name}_${device}_$count [Fill [dict get $form $model] $count]
            }
        }
        foreach {label parameters} $instances {
            puts $channel "VD_$label d_$label 0 [expr {$sign * [dict get $bias vds]}]"
            puts $channel "X$label d_$label g_$device 0 0 $model $parameters"
            dict set labels $label $device
        }
    }
    set text [Run $channel $deck $labels]
    set currents [drain_currents $text $labels]
    set ratios {}
    dict for {name form} $forms {
        dict set ratios $name {}
        foreach device [dict keys $devices] {
            set single [dict get $currents single_$device]
            foreach count $counts {
                set current [dict get $currents ${name}_${device}_$count]
                dict lappend ratios $name $device $count [ratio $single $current $count]
            }
        }
    }
    return [dict create seconds [analysis_time $text] ratios $ratios]
}

# List the ratios of a form that do not hold, each as a sentence
proc arrtune::fingers::current_misses {ratios} {
    variable tolerance
    set misses {}
    foreach {device count ratio} $ratios {
        if {![ratio_holds $ratio]} {
            lappend misses [format "%s of %d fingers draws %.12f times their current, off by more than %g" \
                $device $count $ratio $tolerance]
        }
    }
    return $misses
}

# Mean, relative sigma and the standard error of each, for a list of currents
# The standard error of the relative sigma c of n normal draws is taken as
# c sqrt((1 + 2 c^2) / 2n), where the 2 c^2 term comes from the error of the mean.
proc arrtune::fingers::spread {values} {
    set sigma [arrtune::check::sigma $values]
    set count [llength $values]
    set mean [expr {double([tcl::mathop::+ {*}$values]) / $count}]
    if {$mean <= 0.0} {
        error "fingers: a mean drain current of $mean A is not a current drawn"
    }
    set relative [expr {$sigma / $mean}]
    return [dict create count $count mean $mean mean_error [expr {$sigma / sqrt($count)}] \
        relative $relative relative_error [expr {$relative * sqrt((1.0 + 2.0 * $relative ** 2) / (2.0 * $count))}]]
}

# Tell whether two estimates agree within their standard errors
proc arrtune::fingers::agree {a a_error b b_error} {
    variable standard_errors
    foreach value [list $a $a_error $b $b_error] {
        if {![arrtune::check::Finite $value]} {
            error "fingers: '$value' is not a number"
        }
    }
    if {$a_error < 0.0 || $b_error < 0.0} {
        error "fingers: a standard error cannot be negative, got $a_error and $b_error"
    }
    return [expr {abs($a - $b) <= $standard_errors * hypot($a_error, $b_error)}]
}

# Simulate the mismatch of separate fingers and of every form at tt_mm
# Each copy is wrapped in a subcircuit of its own, so that it draws its own
# mismatch, and has its own drain source. Returns a dict of seconds and
# spreads, a dict of form (separate for the fingers) to device to spread.
proc arrtune::fingers::mismatch {folder seed forms {selected {nfet pfet}} {section tt_mm} {temperature 27}} {
    variable devices
    variable bias
    variable copies
    variable mismatch_count
    dict for {name form} $forms {
        Name $name
    }
    if {[llength $selected] == 0} {
        error "fingers: no device to run"
    }
    foreach device $selected {
        if {![dict exists $devices $device]} {
            error "fingers: '$device' is not a device, which is one of [join [dict keys $devices] {, }]"
        }
    }

    file mkdir $folder
    set deck [file join $folder mismatch.sp]
    set channel [open $deck w]
    Head $channel "mismatch of $mismatch_count fingers at $section, $temperature C" $section $temperature

    # ngspice takes the seed of its mismatch draws from the deck; a seed set
    # in .spiceinit did not repeat from one run to the next.
    puts $channel ".option seed=$seed"

    set labels {}
    set groups {}
    foreach device $selected {
        set model [dict get $devices $device model]
        set sign [dict get $devices $device sign]
        puts $channel "VG_$device g_$device 0 [expr {$sign * [dict get $bias vgs]}]"

        # Wrap the separate fingers and each form
        puts $channel ".subckt separate_$device d g"
        for {set finger 1} {$finger <= $mismatch_count} {incr finger} {
            puts $channel "XF$finger d g 0 0 $model W=[dict get $bias w] L=[dict get $bias l]"
        }
        puts $channel ".ends separate_$device"
        dict for {name form} $forms {
            puts $channel ".subckt ${name}_$device d g"
            puts $channel "XF1 d g 0 0 $model [Fill [dict get $form $model] $mismatch_count]"
            puts $channel ".ends ${name}_$device"
        }

        # Place the copies
        foreach group [list separate {*}[dict keys $forms]] {
            lappend groups $group $device
            for {set copy 1} {$copy <= $copies} {incr copy} {
                set label ${group}_${device}_$copy
                puts $channel "VD_$label d_$label 0 [expr {$sign * [dict get $bias vds]}]"
                puts $channel "X$label d_$label g_$device ${group}_$device"
                dict set labels $label $device
            }
        }
    }
    set text [Run $channel $deck $labels]
    set currents [drain_currents $text $labels]
    set spreads {}
    foreach {group device} $groups {
        set values {}
        for {set copy 1} {$copy <= $copies} {incr copy} {
            lappend values [dict get $currents ${group}_${device}_$copy]
        }
        dict set spreads $group $device [spread $values]
    }
    return [dict create seconds [analysis_time $text] spreads $spreads]
}

# List where a form's spread does not agree with that of separate fingers
proc arrtune::fingers::mismatch_misses {spreads name} {
    variable standard_errors
    set misses {}
    dict for {device separate} [dict get $spreads separate] {
        set merged [dict get $spreads $name $device]
        foreach {figure error text unit scale} {mean mean_error mean uA 1e6 relative relative_error "relative sigma" % 100} {
            set a [dict get $separate $figure]
            set b [dict get $merged $figure]
            if {![agree $a [dict get $separate $error] $b [dict get $merged $error]]} {
                lappend misses [format "%s %s of %s is %.4g %s against %.4g %s of separate fingers, past %g standard errors" \
                    $device $text $name [expr {$scale * $b}] $unit [expr {$scale * $a}] $unit $standard_errors]
            }
        }
    }
    return $misses
}
