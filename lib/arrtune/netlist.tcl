# Netlist writer

namespace eval arrtune::netlist {
    variable templates templates
    variable output build/netlist
    variable cells {dsm_ota1 dsm_comparator dsm_frontend}
    # Cells that instance others carry their definitions in the same file
    variable children {dsm_frontend dsm_ota1}
    variable benches benches
    variable transistors {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
}

# Read a sizing file into a dict
proc arrtune::netlist::read_sizing {path} {
    if {![file readable $path]} {
        error "netlist: sizing file $path is missing; run arrtune size first"
    }
    set reader [interp create -safe]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "netlist: sizing file $path does not read: $message"
    }
    set values [$reader eval {array get sizing}]
    interp delete $reader
    return [dict create {*}$values]
}

# Sizing key of a placeholder; bench templates name the cell in the placeholder
proc arrtune::netlist::key {cell name} {
    if {$cell eq ""} {
        return $name
    }
    return $cell.$name
}

# Fill one template from the sizing values of its cell
proc arrtune::netlist::fill {template cell values} {
    set channel [open $template r]
    set text [read $channel]
    close $channel

    # Check the placeholders against the parameters that the sizing declares
    set names [lsort -unique [regexp -all -inline {@[A-Za-z0-9_.]+@} $text]]
    set missing {}
    set unknown {}
    foreach placeholder $names {
        set name [string trim $placeholder @]
        set owner $cell
        set parameter $name
        if {$cell eq ""} {
            if {![regexp {^([^.]+)\.(.+)$} $name -> owner parameter]} {
                lappend unknown $placeholder
                continue
            }
        }
        if {![dict exists $values $owner.parameters] || $parameter ni [dict get $values $owner.parameters]} {
            lappend unknown $placeholder
        } elseif {![dict exists $values [key $cell $name]]} {
            lappend missing $name
        }
    }
    if {[llength $unknown] > 0} {
        error "netlist: $template: unknown placeholder [join $unknown {, }], which the sizing does not declare"
    }
    if {[llength $missing] > 0} {
        error "netlist: $template: no value for [join $missing {, }] in the sizing of $cell"
    }
    set map {}
    foreach placeholder $names {
        lappend map $placeholder [dict get $values [key $cell [string trim $placeholder @]]]
    }
    set filled [string map $map $text]
    if {[regexp {@[^@\s]*@?} $filled leftover]} {
        error "netlist: $template: placeholder $leftover is left unfilled"
    }
    regsub -all {\n\+} $filled " " joined
    foreach line [split $joined \n] {
        if {[regexp -nocase {^\s*x} $line]} {
            check_multiplier $template [string trim $line]
        }
    }
    return [repeat $template $filled]
}

# Hold an instance line to the one device form
# A kit transistor of N fingers is one instance at one finger's width with
# m=N mult=N: m multiplies the current and mult divides the mismatch. Any
# other instance, such as a cell of the project's own, carries no m=, because
# ngspice can drop it there without a word.
proc arrtune::netlist::check_multiplier {template line} {
    variable transistors
    set words [regexp -all -inline {\S+} $line]
    set values [dict create]
    set model ""
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set values [string tolower $key] $value
        } else {
            set model [string tolower $word]
        }
    }
    set kit [expr {$model in $transistors}]
    if {!$kit} {
        if {[dict exists $values m] || [dict exists $values mult]} {
            error "netlist: $template: an instance of $model carries m= or mult=, which only a kit transistor may: $line"
        }
        return
    }
    foreach key {m mult nf} {
        if {[dict exists $values $key] && (![string is integer -strict [dict get $values $key]] || [dict get $values $key] < 1)} {
            error "netlist: $template: $key=[dict get $values $key] is not a count of one or more: $line"
        }
    }
    if {[dict exists $values nf] && [dict get $values nf] != 1} {
        error "netlist: $template: a transistor of nf=[dict get $values nf] is written at its total width; give one finger's width with m= and mult=: $line"
    }
    set m [expr {[dict exists $values m] ? [dict get $values m] : 1}]
    set mult [expr {[dict exists $values mult] ? [dict get $values mult] : 1}]
    if {$m != $mult} {
        error "netlist: $template: m=$m and mult=$mult differ: $line"
    }
}

# Repeat instances written as XNAME[count]
# An array of equal units is written once with its count, and each unit
# becomes an instance of its own, XNAME_1 to XNAME_count.
proc arrtune::netlist::repeat {template text} {
    set lines {}
    foreach line [split $text \n] {
        if {![regexp {^(\s*[Xx][^\s\[\]]*)\[([^\]]*)\](\s.*)$} $line -> name count rest]} {
            if {[regexp {^\s*[Xx]\S*[\[\]]} $line]} {
                error "netlist: $template: a garbled repeat: [string trim $line]"
            }
            lappend lines $line
            continue
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "netlist: $template: a repeat count of '$count' in [string trim $line]"
        }
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "${name}_$index$rest"
        }
    }
    return [join $lines \n]
}

# Write the netlists of every cell
proc arrtune::netlist::run {{sizing build/size/dsm.tcl}} {
    variable templates
    variable output
    variable cells
    variable benches
    variable children
    set values [read_sizing $sizing]
    file mkdir $output
    foreach cell $cells {
        set text [fill [file join $templates $cell.spice.in] $cell $values]
        if {[dict exists $children $cell]} {
            set child [dict get $children $cell]
            set text "[fill [file join $templates $child.spice.in] $child $values]\n$text"
        }
        set path [file join $output $cell.spice]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        arrtune::say "netlist: wrote $path"
    }

    # Fill the bench templates
    foreach template [lsort [glob -nocomplain -directory $benches *.sp.in]] {
        set path [file join build benches [file rootname [file tail $template]]]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel [fill $template "" $values]
        close $channel
        arrtune::say "netlist: wrote $path"
    }
}
