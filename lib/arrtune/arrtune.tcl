# arrtune common procedures

namespace eval arrtune {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable kits {sky130A}
}

# Print a progress line
proc arrtune::say {args} {
    puts "arrtune: [join $args]"
    flush stdout
}

# Find the kit's combined model library
proc arrtune::model_library {} {
    variable kits
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    if {$kit ni $kits} {
        error "arrtune: kit '$kit' is not supported; arrtune designs on [join $kits {, }] only"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "arrtune: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "arrtune: model library $library is missing"
    }
    return $library
}

# Count the worker slots
proc arrtune::workers {} {
    if {[info exists ::env(ARRTUNE_JOBS)]} {
        return $::env(ARRTUNE_JOBS)
    }
    if {[catch {exec nproc} count]} {
        return 2
    }
    return $count
}

# Run shell commands in parallel, each in its own folder
# Each job is a list {folder command}. Fails when any command fails.
proc arrtune::run_parallel {jobs} {
    variable pending $jobs
    variable running 0
    variable failures {}
    set slots [workers]
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $slots && [llength $pending] > 0} {
            set pending [lassign $pending job]
            lassign $job folder command
            set channel [open "|sh -c [list "cd '$folder' && $command"] 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list arrtune::drain $channel $folder]
            incr running
        }
        vwait arrtune::running
    }
    if {[llength $failures] > 0} {
        error "arrtune: [llength $failures] run(s) failed: [join $failures {, }]"
    }
}

proc arrtune::drain {channel folder} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$folder ($message)"
    }
    incr running -1
}
