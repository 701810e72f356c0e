# Test setup

package require tcltest 2.5
namespace import -force ::tcltest::*

# Load arrtune from this tree
set root [file normalize [file join [file dirname [info script]] ..]]
set library [file join $root lib]
if {$library ni $auto_path} {
    lappend auto_path $library
}
package require arrtune
cd $root
set cases [file join $root tests cases]

# Report each test as it starts and ends
configure -verbose {start pass skip error} {*}$argv

# Keep made files out of the tree
if {![info exists scratch]} {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] arrtune-tests-[pid]]
    file mkdir $scratch
    configure -tmpdir $scratch
}

# Known misses
# A case that fails today is declared with miss in place of test, with the same
# options. It runs in every run and its outcome is printed, but it stays out of
# the counts. all.tcl sums up the outcomes kept here and counts every broken
# declaration as a failure.
namespace eval misses {
    variable outcomes
    if {![info exists outcomes]} {
        set outcomes {}
    }
    variable options {-setup -body -cleanup -result -match -returnCodes}
    variable codes {ok 0 normal 0 error 1 return 2 break 3 continue 4}
}

# Read the options of a miss
proc misses::declaration {arguments} {
    variable options
    variable codes
    if {[llength $arguments] % 2 != 0} {
        error "miss: options must come in pairs: $arguments"
    }
    set declaration [dict create -setup {} -body {} -cleanup {} -result {} -match exact -returnCodes {ok return}]
    foreach {option value} $arguments {
        if {$option ni $options} {
            error "miss: bad option \"$option\": must be [join $options {, }]"
        }
        dict set declaration $option $value
    }

    # Take the match modes that test knows, customMatch names included
    # These are tcltest's own CustomMatch table and CompareStrings, which are not
    # documented, so a new tcltest can break them. misses.test fails if it does.
    set mode [dict get $declaration -match]
    if {![info exists ::tcltest::CustomMatch($mode)]} {
        error "miss: bad -match value \"$mode\": must be [join [lsort [array names ::tcltest::CustomMatch]] {, }]"
    }

    # Turn return codes into numbers
    set numbers {}
    foreach code [dict get $declaration -returnCodes] {
        if {[dict exists $codes $code]} {
            lappend numbers [dict get $codes $code]
        } elseif {[string is integer -strict $code]} {
            lappend numbers $code
        } else {
            error "miss: bad -returnCodes value \"$code\": must be an integer or one of [join [dict keys $codes] {, }]"
        }
    }
    if {[llength $numbers] == 0} {
        error "miss: -returnCodes names no code"
    }
    dict set declaration -returnCodes $numbers
    return $declaration
}

# Run a miss at a stack level
# Returns the state (passes, fails or errored) and what the case did.
proc misses::evaluate {level declaration} {
    set state ""
    if {[catch {uplevel $level [dict get $declaration -setup]} message]} {
        set state errored
        set detail "setup raised \"$message\""
    }

    # Run and judge the body
    if {$state eq ""} {
        set code [catch {uplevel $level [dict get $declaration -body]} result]
        set expected [dict get $declaration -result]
        set mode [dict get $declaration -match]
        set verb [expr {$code == 1 ? "raised" : "returned"}]
        if {$code ni [dict get $declaration -returnCodes]} {
            if {$code == 1} {
                set state errored
                set detail "raised \"$result\""
            } else {
                set state fails
                set detail "returned \"$result\" with code $code, expected code [join [dict get $declaration -returnCodes] { or }]"
            }
        } elseif {[catch {::tcltest::CompareStrings $result $expected $mode} matched]} {
            set state errored
            set detail "-match $mode raised \"$matched\""
        } elseif {$matched} {
            set state passes
            set detail "$verb \"$result\""
        } else {
            set state fails
            set detail "$verb \"$result\", expected \"$expected\" (-match $mode)"
        }
    }

    # Clean up after every outcome
    if {[catch {uplevel $level [dict get $declaration -cleanup]} message] && $state ne "errored"} {
        set state errored
        set detail "cleanup raised \"$message\""
    }
    return [list $state $detail]
}

# Declare, run and report a known miss
proc miss {name description args} {
    set channel [outputChannel]
    set level "#[expr {[info level] - 1}]"
    if {[catch {misses::declaration $args} declaration]} {
        puts $channel "==== $name known miss is broken: $declaration"
        flush $channel
        lappend misses::outcomes [list $name broken $declaration]
        return
    }

    puts $channel "---- $name start (known miss)"
    flush $channel
    lassign [misses::evaluate $level $declaration] state detail
    switch -- $state {
        passes {
            puts $channel "++++ $name known miss PASSES, promote it to an ordinary test: $detail"
        }
        fails {
            puts $channel "++++ $name known miss still fails: $detail"
        }
        errored {
            puts $channel "++++ $name known miss errored: $detail"
        }
    }
    flush $channel
    lappend misses::outcomes [list $name $state $detail]
}

# Compare numbers to a relative tolerance
proc matches_within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach wanted $expected found $actual {
        if {![string is double -strict $found] || ![string is double -strict $wanted]} {
            return 0
        }
        if {abs($found - $wanted) > $tolerance * abs($wanted)} {
            return 0
        }
    }
    return 1
}
customMatch close {matches_within 1e-9}
customMatch percent {matches_within 0.01}

# End a test file
# A file run on its own also removes the scratch folder; all.tcl does that for the suite.
proc finish {} {
    cleanupTests
    if {![info exists ::suite]} {
        file delete -force $::scratch
    }
}
