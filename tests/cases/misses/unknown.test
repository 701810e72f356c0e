# Known miss outcome of no known state

source [file join [file dirname [info script]] .. .. setup.tcl]

test ordinary-1.1 {an ordinary test passes} -body {
    expr {1 + 1}
} -result 2

# Leave an outcome that miss never writes
lappend misses::outcomes {odd-1.1 vanished {}}

finish
