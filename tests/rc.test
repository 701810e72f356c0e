# RC netlist reduction

source [file join [file dirname [info script]] setup.tcl]

set rc [file join $cases rc]

# Read and reduce one case
proc reduced {name args} {
    arrtune::rc::reduce [arrtune::rc::read [file join $::rc $name.spice]] {*}$args
}

# List the resistors as sorted {a b ohm} with ohm rounded to 6 digits
proc resistors {netlist} {
    set out {}
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b ohm
        lappend out [list {*}[lsort [list $a $b]] [format %.6g $ohm]]
    }
    lsort $out
}

# List the capacitors as {a b fF} with fF rounded to 4 digits
proc femtofarads {netlist} {
    lmap capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farad
        list $a $b [format %.4g [expr {$farad * 1e15}]]
    }
}

# Effective resistance between two nodes, solved from the conductance matrix
# This is a second calculation for the exactness of the reduction: Gaussian
# elimination on the whole network with node q grounded.
proc effective {resistors p q} {
    set nodes {}
    foreach resistor $resistors {
        foreach node [lrange $resistor 0 1] {
            if {$node ne $q && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set n [llength $nodes]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach resistor $resistors {
        lassign $resistor a b ohm
        set g [expr {1.0 / $ohm}]
        set ia [lsearch -exact $nodes $a]
        set ib [lsearch -exact $nodes $b]
        if {$ia >= 0} { set m($ia,$ia) [expr {$m($ia,$ia) + $g}] }
        if {$ib >= 0} { set m($ib,$ib) [expr {$m($ib,$ib) + $g}] }
        if {$ia >= 0 && $ib >= 0} {
            set m($ia,$ib) [expr {$m($ia,$ib) - $g}]
            set m($ib,$ia) [expr {$m($ib,$ia) - $g}]
        }
    }
    # Drive one ampere into p
    set m([lsearch -exact $nodes $p],$n) 1.0
    for {set k 0} {$k < $n} {incr k} {
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j <= $n} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $f * $m($k,$j)}]
            }
        }
    }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum $m($i,$n)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - $m($i,$j) * $v($j)}]
        }
        set v($i) [expr {$sum / $m($i,$i)}]
    }
    return $v([lsearch -exact $nodes $p])
}

# Numbers
test rc-1.1 {SPICE numbers with and without a scale} -body {
    lmap text {245.597 1.5f 0.42627p 2meg 10k 1e-6 3.3u} {arrtune::rc::number $text}
} -match close -result {245.597 1.5e-15 4.2627e-13 2e6 1e4 1e-6 3.3e-6}

test rc-1.2 {a word that is not a number fails} -body {
    arrtune::rc::number 1x0
} -returnCodes error -result {arrtune: '1x0' is not a number}

# Reading
test rc-2.1 {a missing file fails} -body {
    arrtune::rc::read [file join $rc nothere.spice]
} -returnCodes error -match glob -result {arrtune: RC netlist */nothere.spice is missing}

test rc-2.2 {a resistor with no value fails} -body {
    arrtune::rc::read [file join $rc garbled.spice]
} -returnCodes error -match glob -result {*garbled.spice:3: garbled line: R0 A B}

test rc-2.3 {a resistor whose value is not a number fails} -body {
    arrtune::rc::read [file join $rc garbled_value.spice]
} -returnCodes error -match glob -result {*garbled_value.spice:3: garbled value '1x0'*}

test rc-2.4 {continued lines join, inline comments and zero capacitors go} -body {
    set netlist [arrtune::rc::read [file join $rc continued.spice]]
    list [dict get $netlist ports] [lindex [dict get $netlist devices] 0 1] \
        [dict get $netlist capacitors]
} -result {{A B VSS} {A B VSS VSS} {{A VSS 5e-16}}}

test rc-2.5 {a line of an unknown kind fails} -setup {
    set path [makeFile "* one vsource\n.subckt v A B\nV0 A B 1\n.ends\n" vsource.spice]
} -body {
    arrtune::rc::read $path
} -cleanup {
    removeFile vsource.spice
} -returnCodes error -match glob -result {*vsource.spice:3: garbled line: V0 A B 1}

test rc-2.6 {a file with no complete subcircuit fails} -setup {
    set path [makeFile "* cut short\n.subckt v A B\nR0 A B 1\n" cut.spice]
} -body {
    arrtune::rc::read $path
} -cleanup {
    removeFile cut.spice
} -returnCodes error -match glob -result {arrtune: * holds no complete subcircuit}

# Merges
test rc-3.1 {a chain of three resistors merges to their sum} -body {
    resistors [reduced chain]
} -result {{A t1 600}}

test rc-3.2 {a node with a capacitor or a device terminal is kept} -body {
    resistors [reduced kept]
} -result {{A n1 100} {n1 n2 200} {n2 t1 300}}

test rc-3.3 {two parallel resistors merge to their parallel value} -body {
    resistors [reduced parallel]
} -result {{A t1 75}}

test rc-3.4 {a star of three becomes the exact triangle and a dangling resistor goes} -body {
    # By hand: G = 1/10 + 1/20 + 1/40 = 0.175 S; R_A-t1 = 10 x 20 x 0.175 = 35,
    # R_A-t2 = 10 x 40 x 0.175 = 70, R_t1-t2 = 20 x 40 x 0.175 = 140.
    resistors [reduced star]
} -result {{A t1 35} {A t2 70} {t1 t2 140}}

test rc-3.5 {the reduced mesh keeps the resistance between every two corners} -body {
    set netlist [arrtune::rc::read [file join $rc mesh.spice]]
    set small [arrtune::rc::reduce $netlist short_ohm 0 path_fraction 0]
    set out {}
    foreach {p q} {A t1 A t2 A t3 t1 t2 t1 t3 t2 t3} {
        set before [effective [dict get $netlist resistors] $p $q]
        set after [effective [dict get $small resistors] $p $q]
        lappend out [expr {abs($after - $before) < 1e-9 * $before}]
    }
    list [llength [dict get $small resistors]] $out
} -result {6 {1 1 1 1 1 1}}

test rc-3.6 {the elimination obeys degree_max} -body {
    set small [reduced mesh short_ohm 0 path_fraction 0 degree_max 2]
    dict get $small stats eliminated
} -result 0

# Short resistors
test rc-4.1 {a resistor just under short_ohm joins its ends, one just over stays} -body {
    set small [reduced short]
    list [resistors $small] [dict get $small stats joined]
} -result {{{A t1 100} {n2 t1 1.01} {n2 t2 100}} 1}

test rc-4.2 {two kept nodes are never joined} -body {
    resistors [reduced short short_ohm 2]
} -result {{A t1 100} {n2 t1 1.01} {n2 t2 100}}

# Shadowed resistors
# By hand: eliminating x (1000, 1, 1000, 1 ohm to A, B, C, D) makes A-D of
# 1000 x 1 x 2.002 = 2002 ohm; the path A-B-D is 1/(1 + 1/2002) + 1/(1 + 1/2.002)
# = 1.6658 ohm, 8.3208e-4 of it.
test rc-5.1 {a joined resistor just over path_fraction of a shorter path goes} -body {
    set small [reduced shadow path_fraction 8.33e-4 short_ohm 0]
    list [lsearch -inline -all -index 1 [resistors $small] D] [dict get $small stats removed]
} -result {{{B D 0.666889} {C D 2002}} 1}

test rc-5.2 {a joined resistor just under path_fraction of a shorter path stays} -body {
    set small [reduced shadow path_fraction 8.31e-4 short_ohm 0]
    lsearch -inline -all -index 1 [resistors $small] D
} -result {{A D 2002} {B D 0.666889} {C D 2002}}

# Ports
test rc-6.1 {a network that would join two ports is refused} -body {
    reduced joined
} -returnCodes error -result {arrtune: resistors join ports A and B}

test rc-6.2 {an unknown setting fails} -body {
    reduced chain tau 1
} -returnCodes error -result {arrtune: unknown reduction setting 'tau'}

# Placing the capacitance between nets
test rc-7.1 {each capacitor splits over the anchors with the most tile capacitance} -body {
    set placed [arrtune::rc::place [arrtune::rc::read [file join $rc tiles.spice]] \
        [arrtune::rc::read [file join $rc wiring.spice]]]
    lmap capacitor [dict get $placed capacitors] {
        lassign $capacitor a b farad
        list $a $b [format %.4g [expr {$farad * 1e15}]]
    }
} -result {{A.n1 a_1_2.n1 0.6667} {A a_1_2.t0 0.6667} {A.t0 a_1_2.t1 0.6667} {a_1_2.n1 VSS 0.3333} {a_1_2.t0 VSS 0.3333} {a_1_2.t1 VSS 0.3333}}

test rc-7.2 {the anchors follow the tile capacitance in the other order too} -body {
    set tiles [arrtune::rc::read [file join $rc tiles.spice]]
    dict set tiles capacitors {{A.n1 VSS 1e-15} {A VSS 3e-15} {a_1_2.t1 VSS 2e-15}}
    set placed [arrtune::rc::place $tiles [arrtune::rc::read [file join $rc wiring.spice]]]
    lmap capacitor [lrange [dict get $placed capacitors] 0 2] {lrange $capacitor 0 1}
} -result {{A a_1_2.t1} {A.n1 a_1_2.n1} {A.t0 a_1_2.t0}}

test rc-7.3 {the placed capacitance equals the plain extraction's} -body {
    set placed [arrtune::rc::place [arrtune::rc::read [file join $rc tiles.spice]] \
        [arrtune::rc::read [file join $rc wiring.spice]]]
    list [dict get $placed stats farad_in] [dict get $placed stats farad_out]
} -match close -result {3e-15 3e-15}

test rc-7.4 {a net of the plain extraction that the RC netlist lacks fails} -body {
    set wiring [arrtune::rc::read [file join $rc wiring.spice]]
    dict set wiring capacitors {{A a_9_9# 1e-15}}
    arrtune::rc::place [arrtune::rc::read [file join $rc tiles.spice]] $wiring
} -returnCodes error -result {arrtune: net a_9_9 of the capacitance extraction is not in the RC netlist}

# Writing
test rc-8.1 {the written netlist reads back with the schematic's port order} -setup {
    set path [file join [temporaryDirectory] written.spice]
} -body {
    set small [reduced kept]
    arrtune::rc::write $small $path cell {VSS A} test
    set back [arrtune::rc::read $path]
    list [dict get $back name] [dict get $back ports] [resistors $back] \
        [lindex [dict get $back devices] 0 1]
} -cleanup {
    file delete $path
} -result {cell {VSS A} {{A n1 100} {n1 n2 200} {n2 t1 300}} {t1 VSS VSS VSS}}

test rc-8.2 {a schematic port that the layout lacks fails} -body {
    arrtune::rc::write [reduced kept] [file join [temporaryDirectory] x.spice] cell {A VSS VDD} test
} -returnCodes error -result {arrtune: port VDD of cell is not in the extracted netlist}

test rc-8.5 {a labelled inner net of the layout stays a node of its name} -setup {
    set path [file join [temporaryDirectory] inner.spice]
} -body {
    arrtune::rc::write [reduced kept] $path cell {VSS} test
    set back [arrtune::rc::read $path]
    list [dict get $back ports] [expr {[lsearch -exact [join [resistors $back]] A] >= 0}]
} -cleanup {
    file delete $path
} -result {VSS 1}

test rc-8.3 {Magic's NET.tN nodes are written as NET__tN} -body {
    arrtune::rc::node_name a_1_2.t0
} -result a_1_2__t0

test rc-8.4 {the written netlist carries the plain name of a labelled net} -setup {
    set path [file join [temporaryDirectory] plain.spice]
} -body {
    set netlist [arrtune::rc::read [file join $rc plain.spice]]
    dict set netlist labels {A N VSS}
    arrtune::rc::write $netlist $path plain {A VSS} test
    set back [arrtune::rc::read $path]
    lsort [lmap capacitor [dict get $back capacitors] {lindex $capacitor 0}]
} -cleanup {
    file delete $path
} -result {N N__n2 N__t0 N__t0}

# Finger merge
test rc-9.1 {two fingers on the same nodes merge at one finger's width with m=2 mult=2 and their mean areas} -body {
    dict get [reduced fingers] devices
} -result {{X0 {D G S VSS} {sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.435 ps=3.435 w=2 l=0.5 m=2 mult=2}}}

test rc-9.2 {a finger with drain and source swapped merges, its ad going to as} -body {
    dict get [reduced swapped] devices
} -result {{X0 {D G S VSS} {sky130_fd_pr__nfet_01v8_lvt ad=0.245 pd=2.145 as=0.34 ps=2.79 w=2 l=0.5 m=2 mult=2}}}

test rc-9.3 {fingers of another l, model, gate node or width, and MIM capacitors, stay apart} -body {
    set netlist [arrtune::rc::read [file join $rc apart.spice]]
    expr {[dict get [arrtune::rc::reduce $netlist] devices] eq [dict get $netlist devices]}
} -result 1

test rc-9.4 {three fingers give the same instance in either order} -body {
    set netlist [arrtune::rc::read [file join $rc three.spice]]
    set forward [arrtune::rc::merge [dict get $netlist devices]]
    set backward [arrtune::rc::merge [lreverse [dict get $netlist devices]]]
    list [expr {$forward eq $backward}] $forward
} -result {1 {{X7 {D G S VSS} {sky130_fd_pr__nfet_01v8_lvt ad=0.333333 pd=1.33333 as=0.366667 ps=1.36667 w=2 l=0.5 m=3 mult=3}}}}

test rc-9.5 {a garbled w fails} -body {
    reduced garbled_w
} -returnCodes error -result {arrtune: device X1 has a garbled w: '2x'}

test rc-9.6 {a finger with an instance multiplier fails} -body {
    reduced multiplier
} -returnCodes error -result {arrtune: device X0 has m=, which the finger merge cannot sum}

test rc-9.7 {with merge off the fingers stay apart} -body {
    llength [dict get [reduced fingers merge 0] devices]
} -result 2

# Joining kept nodes
test rc-10.1 {join_ohm just above a resistor joins its kept ends, and the fingers merge} -body {
    set small [reduced join join_ohm 100.01]
    list [dict get $small devices] [dict get $small resistors] [femtofarads $small]
} -result {{{X0 {A G VSS VSS} {sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5 m=2 mult=2}}} {} {{A VSS 3}}}

test rc-10.2 {join_ohm just below a resistor leaves it, and the fingers stay apart} -body {
    set small [reduced join join_ohm 99.99]
    list [llength [dict get $small devices]] [resistors $small] [femtofarads $small]
} -result {2 {{A d1 100}} {{d1 VSS 1} {A VSS 2}}}

test rc-10.6 {a net of keep_nets keeps its resistor under a join that takes the others} -body {
    set kept [reduced join join_ohm 1000 keep_nets d1]
    list [llength [dict get $kept devices]] [resistors $kept] [femtofarads $kept]
} -result {2 {{A d1 100}} {{d1 VSS 1} {A VSS 2}}}

test rc-10.7 {keep_nets that names no net of the cell changes nothing} -body {
    expr {[dict get [reduced join join_ohm 1000 keep_nets nokit_net] devices] eq [dict get [reduced join join_ohm 1000] devices]}
} -result 1

test rc-10.8 {a garbled keep_nets fails} -body {
    reduced join join_ohm 1000 keep_nets "d1 \{"
} -returnCodes error -result "arrtune: reduction setting keep_nets is 'd1 \{', not a list of nets"

test rc-10.3 {no join_ohm joins two ports} -body {
    reduced joined join_ohm 1e9
} -returnCodes error -result {arrtune: resistors join ports A and B}

test rc-10.4 {a garbled join_ohm fails} -body {
    reduced join join_ohm 1k0
} -returnCodes error -result {arrtune: reduction setting join_ohm is '1k0', not a number of zero or more}

test rc-10.5 {a cell takes its own settings, an unlisted one the defaults} -body {
    list [dict exists [arrtune::rc::cell_settings dsm_ota1] join_ohm] \
        [dict get [arrtune::rc::cell_settings dsm_frontend] keep_nets] \
        [arrtune::rc::cell_settings nokit_cell]
} -result {1 {INP INN AP AN SP SN VCMI} {}}

# Plain names of labelled nets
test rc-11.1 {the node with the most capacitance takes the plain name} -body {
    set netlist [arrtune::rc::read [file join $rc plain.spice]]
    dict set netlist labels {A N VSS}
    set names [arrtune::rc::names $netlist]
    lmap node {N.t0 N.t1 N.n2 a_1_2.t0 A} {dict get $names $node}
} -result {N__t0 N N__n2 a_1_2__t0 A}

test rc-11.2 {the plain name follows the capacitance in the other order too} -body {
    set netlist [arrtune::rc::read [file join $rc plain.spice]]
    dict set netlist labels {A N VSS}
    dict set netlist capacitors [lreplace [dict get $netlist capacitors] 0 1 \
        {N.t0 VSS 3e-15} {N.t1 VSS 2e-15}]
    set names [arrtune::rc::names $netlist]
    lmap node {N.t0 N.t1} {dict get $names $node}
} -result {N N__t1}

test rc-11.3 {an unlabelled net keeps no plain name} -body {
    set netlist [arrtune::rc::read [file join $rc plain.spice]]
    dict set netlist labels {A N VSS}
    lsearch -all -inline [dict values [arrtune::rc::names $netlist]] a_1_2
} -result {}

test rc-11.4 {a plain name that another node already has fails} -body {
    set netlist [arrtune::rc::read [file join $rc plain.spice]]
    dict set netlist labels {A N VSS}
    dict lappend netlist resistors {N N.t0 10}
    arrtune::rc::names $netlist
} -returnCodes error -result {arrtune: nodes N and N.t1 would both be written as N}

test rc-11.5 {the labels are the nets that Magic did not name} -body {
    set placed [arrtune::rc::place [arrtune::rc::read [file join $rc tiles.spice]] \
        [arrtune::rc::read [file join $rc wiring.spice]]]
    dict get $placed labels
} -result {A B VSS}

finish
