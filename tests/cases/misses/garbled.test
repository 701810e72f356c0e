# Known miss with a misspelt option

source [file join [file dirname [info script]] .. .. setup.tcl]

test ordinary-1.1 {a test before the broken miss passes} -body {
    expr {1 + 1}
} -result 2

miss garbled-1.1 {a miss whose body option is misspelt} -bdy {
    expr {1 + 1}
} -result 2

test ordinary-1.2 {a test after the broken miss still runs} -body {
    expr {2 + 2}
} -result 4

finish
