# ----------------------------------------------------------------------
# pkgIndex.tcl        package index of staramp
# ----------------------------------------------------------------------

foreach module {ngspice netlist benches spec devices hand method mc datasheet views} {
    package ifneeded staramp::$module 1.0 [list source [file join $dir $module.tcl]]
}
