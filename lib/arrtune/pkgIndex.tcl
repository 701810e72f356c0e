# arrtune package index
package ifneeded arrtune 0.1 [list apply {{dir} {
    foreach file {arrtune gmid size frontend comparator netlist check fingers fft model rc stress noise} {
        source [file join $dir $file.tcl]
    }
    package provide arrtune 0.1
}} $dir]
