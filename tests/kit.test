# Kit name

source [file join [file dirname [info script]] setup.tcl]

set kit_at_start [array get env PDK]

# Save and restore the kit variable
proc keep_kit {} {
    set ::kit_before [array get ::env PDK]
}
proc restore_kit {} {
    unset -nocomplain ::env(PDK)
    array set ::env $::kit_before
}

test kit-1.1 {an unsupported kit fails naming the kit} -setup {
    keep_kit
    set env(PDK) nokit
} -body {
    arrtune::model_library
} -cleanup {
    restore_kit
} -returnCodes error -match glob -result {*kit 'nokit' is not supported*}

test kit-1.2 {sky130A gives the combined model library of the kit} -setup {
    keep_kit
    set env(PDK) sky130A
} -body {
    arrtune::model_library
} -cleanup {
    restore_kit
} -result [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

test kit-1.3 {no kit variable falls back to sky130A} -setup {
    keep_kit
    unset -nocomplain env(PDK)
} -body {
    arrtune::model_library
} -cleanup {
    restore_kit
} -result [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

test kit-1.4 {the kit variable is back after the tests} -body {
    array get env PDK
} -result $kit_at_start

finish
