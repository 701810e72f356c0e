# Netlist writer

source [file join [file dirname [info script]] setup.tcl]

set sizing [file join $cases cell.sizing.tcl]
set template [file join $cases cell.spice.in]

# Sizing files
test netlist-1.1 {read_sizing reads every value of the sizing file} -body {
    set values [arrtune::netlist::read_sizing $sizing]
    lsort -stride 2 $values
} -result {other_cell.W_IN 9 other_cell.parameters {W_IN WF_IN L_IN NF_IN W_LOAD} test_cell.L_IN 0.5 test_cell.NF_IN 2 test_cell.WF_IN 2.25 test_cell.W_IN 4.5 test_cell.W_LOAD 1.25 test_cell.parameters {W_IN WF_IN L_IN NF_IN W_LOAD tail_ua} test_cell.tail_ua 20.0}

test netlist-1.2 {a missing sizing file fails naming the file} -body {
    arrtune::netlist::read_sizing [file join $cases absent.sizing.tcl]
} -returnCodes error -match glob -result "*sizing file [file join $cases absent.sizing.tcl] is missing*"

test netlist-1.3 {a garbled sizing file fails naming the file} -body {
    arrtune::netlist::read_sizing [file join $cases garbled.sizing.tcl]
} -returnCodes error -match glob -result "*sizing file [file join $cases garbled.sizing.tcl] does not read*"

test netlist-1.4 {a sizing file that runs a command fails} -body {
    arrtune::netlist::read_sizing [file join $cases command.sizing.tcl]
} -returnCodes error -match glob -result {*command.sizing.tcl does not read*}

# Filling
set values [arrtune::netlist::read_sizing $sizing]

test netlist-2.1 {a good fill replaces every placeholder} -body {
    arrtune::netlist::fill $template test_cell $values
} -result {* test_cell, a small template for tests/netlist.test

.subckt test_cell VDD VSS INP OUT
XM1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.25 L=0.5 m=2 mult=2
XM2 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.25 L=0.5 nf=1
.ends test_cell
}

test netlist-2.2 {a missing value fails naming the placeholder and the cell} -body {
    arrtune::netlist::fill $template test_cell [dict remove $values test_cell.NF_IN]
} -returnCodes error -match glob -result {*no value for NF_IN in the sizing of test_cell}

test netlist-2.3 {a value of another cell does not fill the placeholder} -body {
    arrtune::netlist::fill $template other_cell $values
} -returnCodes error -match glob -result {*no value for L_IN, NF_IN, WF_IN, W_LOAD in the sizing of other_cell}

test netlist-2.4 {a placeholder without its closing @ is caught} -body {
    arrtune::netlist::fill [file join $cases unclosed.spice.in] test_cell $values
} -returnCodes error -match glob -result {*placeholder @W_IN is left unfilled}

test netlist-2.5 {an unknown placeholder fails naming the placeholder} -body {
    arrtune::netlist::fill [file join $cases unknown.spice.in] test_cell $values
} -returnCodes error -match glob -result {*unknown placeholder @W_INPUT@, which the sizing does not declare}

test netlist-2.9 {a cell whose sizing declares no parameters fails} -body {
    arrtune::netlist::fill $template test_cell [dict remove $values test_cell.parameters]
} -returnCodes error -match glob -result {*unknown placeholder *, which the sizing does not declare}

test netlist-2.10 {a continued instance line of an own cell with m= is refused} -setup {
    set continued [makeFile "* continued instance\nXU1 VDD VSS INP\n+ OUT test_inner m=2\n" continued.spice.in]
} -body {
    arrtune::netlist::fill $continued test_cell $values
} -returnCodes error -match glob -result {*an instance of test_inner carries m= or mult=*}

test netlist-2.6 {an instance of an own cell with m= is refused} -body {
    arrtune::netlist::fill [file join $cases multiplier.spice.in] test_cell $values
} -returnCodes error -match glob -result {*an instance of test_inner carries m= or mult=*}

test netlist-2.7 {an instance of an own cell with M= is refused} -body {
    arrtune::netlist::fill [file join $cases multiplier_upper.spice.in] test_cell $values
} -returnCodes error -match glob -result {*an instance of test_inner carries m= or mult=*}

test netlist-2.11 {a transistor of two fingers at its total width is refused} -body {
    arrtune::netlist::fill [file join $cases total_width.spice.in] test_cell $values
} -returnCodes error -match glob -result {*a transistor of nf=2 is written at its total width*}

test netlist-2.12 {a kit transistor with m= and mult= unequal or alone is refused} -body {
    set results {}
    foreach words {{m=2 mult=3} {m=3 mult=2} {m=2} {mult=2}} {
        lappend results [catch {arrtune::netlist::check_multiplier test \
            "XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 $words"} message] $message
    }
    set results
} -result {1 {netlist: test: m=2 and mult=3 differ: XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=2 mult=3} 1 {netlist: test: m=3 and mult=2 differ: XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=3 mult=2} 1 {netlist: test: m=2 and mult=1 differ: XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=2} 1 {netlist: test: m=1 and mult=2 differ: XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 mult=2}}

test netlist-2.13 {a garbled or zero count is refused} -body {
    set results {}
    foreach words {{m=two mult=two} {m=0 mult=0} {m=2.5 mult=2.5} {nf=x}} {
        lappend results [catch {arrtune::netlist::check_multiplier test \
            "XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 $words"}]
    }
    set results
} -result {1 1 1 1}

test netlist-2.14 {a MIM unit with m= is refused, since units are repeated} -body {
    arrtune::netlist::check_multiplier test "XC1 A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2"
} -returnCodes error -match glob -result {*an instance of sky130_fd_pr__cap_mim_m3_1 carries m= or mult=*}

test netlist-2.15 {a kit transistor with m=N mult=N, nf=1 or neither passes} -body {
    list [arrtune::netlist::check_multiplier test "XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=198 mult=198"] \
        [arrtune::netlist::check_multiplier test "XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1"] \
        [arrtune::netlist::check_multiplier test "XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5"]
} -result {{} {} {}}

test netlist-2.8 {a bench template names the cell in its placeholders} -body {
    arrtune::netlist::fill [file join $cases bench.sp.in] "" $values
} -result {* test bench that names the cell in its placeholders
vin inp 0 dc 0.6
xdut vdd 0 inp out test_cell
.param w_in=4.5 tail_ua=20.0
.end
}

# Repeated instances
test netlist-3.1 {a repeat of three writes three numbered instances} -body {
    arrtune::netlist::repeat test "* units\nXC\[3\] A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5\nXM1 A B C D model"
} -result "* units\nXC_1 A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5\nXC_2 A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5\nXC_3 A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5\nXM1 A B C D model"

test netlist-3.2 {a repeat of one writes one instance} -body {
    arrtune::netlist::repeat test "XC\[1\] A B cap"
} -result "XC_1 A B cap"

test netlist-3.3 {a repeat of zero fails} -body {
    arrtune::netlist::repeat test "XC\[0\] A B cap"
} -returnCodes error -match glob -result {*repeat count of '0'*}

test netlist-3.4 {a repeat count that is not a number fails} -body {
    arrtune::netlist::repeat test "XC\[@N@\] A B cap"
} -returnCodes error -match glob -result {*repeat count of '@N@'*}

test netlist-3.5 {an unclosed repeat fails} -body {
    arrtune::netlist::repeat test "XC\[3 A B cap"
} -returnCodes error -match glob -result {*garbled repeat*}

# The first integrator's netlist
test netlist-4.1 {dsm_frontend carries dsm_ota1 and the unit counts of the sizing} -body {
    set values [arrtune::netlist::read_sizing build/size/dsm.tcl]
    set text [arrtune::netlist::fill templates/dsm_frontend.spice.in dsm_frontend $values]
    set counts {}
    foreach prefix {XCSP XCSN XCFP XCFN} {
        lappend counts [regexp -all -line "^${prefix}_\[0-9\]+ " $text]
    }
    list $counts [dict get $values dsm.n_cs1] [dict get $values dsm.n_cf1] [regexp -line {^XOTA .* dsm_ota1$} $text]
} -result {{5 5 40 40} 5 40 1}

test netlist-4.2 {every element of dsm_frontend is a kit lvt device with L of at least 0.35 um or a MIM unit} -body {
    set values [arrtune::netlist::read_sizing build/size/dsm.tcl]
    set text [arrtune::netlist::fill templates/dsm_frontend.spice.in dsm_frontend $values]
    set wrong {}
    foreach line [split $text \n] {
        if {![regexp {^X} $line]} {
            if {[regexp {^[A-Za-wyz]} $line] && ![regexp {^\.} $line]} {
                lappend wrong $line
            }
            continue
        }
        if {[regexp {dsm_ota1$} $line]} {
            continue
        }
        if {[regexp {sky130_fd_pr__cap_mim_m3_1} $line]} {
            continue
        }
        if {![regexp {sky130_fd_pr__[np]fet_01v8_lvt .*L=([0-9.]+)} $line -> length] || $length < 0.35} {
            lappend wrong $line
        }
    }
    set wrong
} -result {}

test netlist-4.3 {OTA1's input pair is one instance a side at one finger's width with m and mult of its fingers} -body {
    set values [arrtune::netlist::read_sizing build/size/dsm.tcl]
    set text [arrtune::netlist::fill templates/dsm_ota1.spice.in dsm_ota1 $values]
    regexp -line {^XM1 .*$} $text line
    set fingers [dict get $values dsm_ota1.NF_IN]
    list [regexp -all {\mnf=} $line] [regexp -inline {W=\S+} $line] \
        [expr {[regexp -inline {m=\S+} $line] eq "m=$fingers"}] [expr {[regexp -inline {mult=\S+} $line] eq "mult=$fingers"}] \
        [expr {abs([dict get $values dsm_ota1.WF_IN] * $fingers - [dict get $values dsm_ota1.W_IN]) < 1e-6}]
} -result {0 W=2 1 1 1}

finish
