# Known misses

source [file join [file dirname [info script]] setup.tcl]

# Options of a miss
test misses-1.1 {a miss takes the options of test, with return codes by name} -body {
    set declaration [misses::declaration {-setup {} -body {expr 1} -cleanup {} -result 1 -match glob -returnCodes {ok error 3}}]
    list [dict get $declaration -match] [dict get $declaration -returnCodes]
} -result {glob {0 1 3}}

test misses-1.2 {a miss without -match or -returnCodes takes those of test} -body {
    set declaration [misses::declaration {-body {expr 1} -result 1}]
    list [dict get $declaration -match] [dict get $declaration -returnCodes]
} -result {exact {0 2}}

test misses-1.3 {a misspelt option is refused} -body {
    misses::declaration {-bdy {expr 1} -result 1}
} -returnCodes error -match glob -result {miss: bad option "-bdy": must be -setup, -body, *}

test misses-1.4 {an option without its value is refused} -body {
    misses::declaration {-body {expr 1} -result}
} -returnCodes error -match glob -result {miss: options must come in pairs: *}

test misses-1.5 {the old form of test without options is refused} -body {
    misses::declaration {{expr 1} 1}
} -returnCodes error -match glob -result {miss: bad option "expr 1": *}

test misses-1.6 {a -constraints option is refused} -body {
    misses::declaration {-constraints knownMiss -body {expr 1} -result 1}
} -returnCodes error -match glob -result {miss: bad option "-constraints": *}

test misses-1.7 {a match mode that is not registered is refused} -body {
    misses::declaration {-body {expr 1} -match nomode -result 1}
} -returnCodes error -match glob -result {miss: bad -match value "nomode": must be *}

test misses-1.8 {a customMatch name of the suite is taken} -body {
    dict get [misses::declaration {-body {expr 1} -match percent -result 1}] -match
} -result percent

test misses-1.9 {an unknown return code is refused} -body {
    misses::declaration {-body {expr 1} -returnCodes {ok fine} -result 1}
} -returnCodes error -match glob -result {miss: bad -returnCodes value "fine": *}

test misses-1.10 {an empty list of return codes is refused} -body {
    misses::declaration {-body {expr 1} -returnCodes {} -result 1}
} -returnCodes error -result {miss: -returnCodes names no code}

# Outcome of a miss
proc outcome {args} {
    misses::evaluate #0 [misses::declaration $args]
}
set offset 2

test misses-2.1 {a miss that returns another value still fails} -body {
    outcome -body {expr {1 + $offset}} -result 4
} -result {fails {returned "3", expected "4" (-match exact)}}

test misses-2.2 {a miss that returns its result passes} -body {
    outcome -body {expr {2 + $offset}} -result 4
} -result {passes {returned "4"}}

test misses-2.3 {a miss whose body raises has errored} -body {
    outcome -body {error "no settling figure"} -result 1
} -result {errored {raised "no settling figure"}}

test misses-2.4 {a miss whose input file is missing has errored} -body {
    outcome -body {open [file join $cases misses nothere.txt]} -result 1
} -match glob -result {errored {raised "couldn't open "*nothere.txt": no such file or directory"}}

test misses-2.5 {a setup that raises has errored and the body is not run} -body {
    set ran 0
    list [outcome -setup {error "no netlist"} -body {set ran 1} -result 1] $ran
} -result {{errored {setup raised "no netlist"}} 0}

test misses-2.6 {the cleanup runs after a failure} -body {
    set cleaned 0
    list [lindex [outcome -body {expr 0} -cleanup {set cleaned 1} -result 1] 0] $cleaned
} -result {fails 1}

test misses-2.7 {a cleanup that raises has errored} -body {
    outcome -body {expr 1} -cleanup {error "folder in use"} -result 1
} -result {errored {cleanup raised "folder in use"}}

test misses-2.8 {a glob miss passes on its pattern and fails just off it} -body {
    list [outcome -body {list 1 0.842} -match glob -result {1 *}] \
        [outcome -body {list 0 0.842} -match glob -result {1 *}]
} -result {{passes {returned "1 0.842"}} {fails {returned "0 0.842", expected "1 *" (-match glob)}}}

test misses-2.9 {a regexp miss passes on its pattern} -body {
    lindex [outcome -body {format 22.337} -match regexp -result {^22\.3[0-9]+$}] 0
} -result passes

test misses-2.10 {a percent miss passes just within 1 % and fails just past it, either way} -body {
    lmap figure {1.009 0.991 1.011 0.989} {
        lindex [outcome -body [list set figure $figure] -match percent -result 1.0] 0
    }
} -result {passes passes fails fails}

test misses-2.11 {an expected error passes on its message and fails on another} -body {
    list [lindex [outcome -body {error gone} -returnCodes error -result gone] 0] \
        [outcome -body {error moved} -returnCodes error -result gone]
} -result {passes {fails {raised "moved", expected "gone" (-match exact)}}}

test misses-2.12 {a value where an error is expected fails} -body {
    outcome -body {expr 1} -returnCodes error -result 1
} -result {fails {returned "1" with code 0, expected code 1}}

test misses-2.13 {a body that breaks fails with its code} -body {
    outcome -body {break} -result {}
} -result {fails {returned "" with code 3, expected code 0 or 2}}

test misses-2.14 {a body sees and sets the variables of its file} -body {
    set seen ""
    outcome -body {set seen $offset} -result 2
    set seen
} -result 2

# Whole runs of all.tcl
# Each file in tests/cases/misses runs in its own tclsh, so its misses stay out of
# this run's summary.
proc suite_run {file} {
    global cases
    set status 0
    if {[catch {exec [info nameofexecutable] tests/all.tcl -testdir [file join $cases misses] -file $file 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status [split [string trim $output] \n]]
}

puts "misses: running all.tcl on tests/cases/misses/outcomes.test"
flush stdout
lassign [suite_run outcomes.test] outcomes_status outcomes_lines
puts "misses: running all.tcl on tests/cases/misses/garbled.test"
flush stdout
lassign [suite_run garbled.test] garbled_status garbled_lines
puts "misses: running all.tcl on tests/cases/misses/unknown.test"
flush stdout
lassign [suite_run unknown.test] unknown_status unknown_lines

test misses-3.1 {misses of every outcome leave the counts and the exit status alone} -body {
    list $outcomes_status [lindex $outcomes_lines end]
} -result {0 {1 passed, 0 failed}}

test misses-3.2 {the summary of the misses and the skipped count stand above the last line} -body {
    lrange $outcomes_lines end-4 end-1
} -result {{Known misses: 7 ran, 5 still fail, 2 pass} {Known misses that errored: raises-1.1, setup-1.1} {Known misses that pass and should be promoted: right-1.1, glob-1.1} {1 skipped}}

test misses-3.3 {every miss is reported as it runs} -body {
    lsearch -all -inline -glob $outcomes_lines {++++ *-1.? known miss *}
} -match glob -result {{++++ wrong-1.1 known miss still fails: returned "3", expected "4" (-match exact)} {++++ right-1.1 known miss PASSES, promote it to an ordinary test: returned "4"} {++++ raises-1.1 known miss errored: raised "no settling figure"} {++++ setup-1.1 known miss errored: setup raised "couldn't open "*/tests/cases/misses/nothere.txt": no such file or directory"} {++++ glob-1.1 known miss PASSES, promote it to an ordinary test: returned "1 0.842"} {++++ glob-1.2 known miss still fails: returned "0 0.842", expected "1 *" (-match glob)} {++++ percent-1.1 known miss still fails: returned "2.022", expected "2.0" (-match percent)}}

test misses-3.4 {a skipped test is still named} -body {
    lsearch -inline $outcomes_lines {++++ ordinary-1.2 SKIPPED*}
} -result {++++ ordinary-1.2 SKIPPED: neverSet}

test misses-3.5 {a broken miss fails the run and the tests after it still run} -body {
    list $garbled_status [lrange $garbled_lines end-3 end]
} -result {1 {{Known misses: 0 ran, 0 still fail, 0 pass} {Known misses that are broken, counted as failures: garbled-1.1} {0 skipped} {2 passed, 1 failed}}}

test misses-3.6 {a broken miss is reported with its bad option} -body {
    lsearch -inline -glob $garbled_lines {==== garbled-1.1 *}
} -match glob -result {==== garbled-1.1 known miss is broken: miss: bad option "-bdy": *}

test misses-3.7 {an outcome of no known state fails the run} -body {
    list $unknown_status [lrange $unknown_lines end-2 end]
} -result {1 {{Known misses that are broken, counted as failures: odd-1.1} {0 skipped} {1 passed, 1 failed}}}

finish
