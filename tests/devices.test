# ----------------------------------------------------------------------
# devices.test        device fits and the device file
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases devices]
lappend auto_path [file join $root lib]
package require staramp::spec
package require staramp::devices

close [file tempfile scratch staramp-devices]
file delete $scratch
file mkdir $scratch

set spec [::staramp::spec::read [file join $root specs ringamp_g2.tcl]]
set fits [::staramp::devices::read_fits [file join $root design devices.tcl]]
set typical [::staramp::devices::corner_fits $fits tt]
set ut [::staramp::devices::thermal_voltage 27]

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# points of a known EKV device at the fitted finger width
proc synthetic_points {parameters} {
    set points {}
    for {set i 0} {$i <= 72} {incr i} {
        set vgs [expr {0.025 * $i}]
        set id [expr {2.0 * [::staramp::devices::model_current $parameters $vgs $::ut]}]
        set gm [expr {2.0 * [::staramp::devices::model_gm $parameters $vgs $::ut]}]
        lappend points $vgs $id $gm [expr {$id / (1.0 + 2.0 * $vgs)}]
    }
    return $points
}

# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

test devices-1.1 {the fit recovers a known device} -body {
    lassign [::staramp::devices::fit_transistor [synthetic_points {0.6 1.4 5e-6 0.2}] $ut] \
        parameters residual
    lassign $parameters vt n is theta
    list [expr {abs($vt - 0.6) < 2e-3}] [expr {abs($n / 1.4 - 1) < 0.01}] \
        [expr {abs($is / 5e-6 - 1) < 0.02}] [expr {abs($theta - 0.2) < 0.01}] \
        [expr {$residual < 1e-3}]
} -result {1 1 1 1 1}

# By hand the known device carries 1.3 nA/um at 0.3 V and 19 nA/um at
# 0.4 V, so the table starts at 0.4 V; at 1.8 V I_D / g_ds is 1 + 2 V_GS.
test devices-1.2 {the Early table holds I_D / g_ds at each 0.1 V above the floor} -body {
    set table [::staramp::devices::early_table [synthetic_points {0.6 1.4 5e-6 0.2}]]
    list [lindex $table 0] [lrange $table end-1 end]
} -result {0.40 {1.80 4.6}}

test devices-1.3 {a sweep with too few points above the floor cannot be fitted} -body {
    ::staramp::devices::fit_transistor [synthetic_points {3.0 1.4 5e-6 0.2}] $ut
} -returnCodes error -match glob -result {*too few to fit*}

test devices-1.4 {current and gate voltage invert each other} -body {
    set device [::staramp::devices::transistor $typical nfet 0.15]
    set current [::staramp::devices::current $device 0.85 6.0]
    expr {abs([::staramp::devices::vgs_for $device $current 6.0] - 0.85) < 1e-6}
} -result 1

test devices-1.5 {the Early voltage is interpolated and held at the ends} -body {
    set device [dict create early {0.50 1.0 0.60 2.0 0.70 4.0}]
    set values {}
    foreach vgs {0.4 0.55 0.65 0.9} {
        lappend values [format %.6g [::staramp::devices::early $device $vgs]]
    }
    set values
} -result {1 1.5 3 4}

test devices-1.6 {a larger drain voltage gives more current through the Early voltage} -body {
    set device [::staramp::devices::transistor $typical nfet 0.25]
    expr {[::staramp::devices::current $device 0.8 2.0 1.2] \
        > [::staramp::devices::current $device 0.8 2.0 0.6]}
} -result 1

# ----------------------------------------------------------------------
# Sweep files and device files
# ----------------------------------------------------------------------

test devices-2.1 {a missing sweep file fails} -body {
    ::staramp::devices::read_sweep [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*cannot be read*}

test devices-2.2 {a sweep row with a word in it fails} -body {
    set row [string repeat "1.0 " 48]
    set rows [lrepeat 12 $row]
    lset rows 5 [string map {{1.0 1.0 1.0} {1.0 nan 1.0}} $row]
    ::staramp::devices::read_sweep [write_text garbled.txt [join $rows \n]]
} -returnCodes error -match glob -result {*"nan" is not a number*}

test devices-2.3 {a sweep row with a column missing fails} -body {
    set rows [lrepeat 12 [string repeat "1.0 " 48]]
    lset rows 3 [string repeat "1.0 " 47]
    ::staramp::devices::read_sweep [write_text short.txt [join $rows \n]]
} -returnCodes error -match glob -result {*47 columns, not 48*}

test devices-2.4 {a cut-off sweep fails} -body {
    ::staramp::devices::read_sweep [write_text cut.txt [string repeat "1.0 " 48]]
} -returnCodes error -match glob -result {*has 1 rows*}

test devices-2.5 {a missing device file fails} -body {
    ::staramp::devices::read_fits [file join $scratch absent.tcl]
} -returnCodes error -match glob -result {*cannot be read*}

test devices-2.6 {a device file that gives no corners fails} -body {
    ::staramp::devices::read_fits [write_text empty.tcl "dict create finger 2.0"]
} -returnCodes error -match glob -result {*no corners or finger*}

test devices-2.7 {the committed file holds every design corner of the default specification} -body {
    list [dict get $fits finger] \
        [lsort [dict keys [dict get $fits corners]]] \
        [lsort [dict get $spec design_corners]]
} -result {2.0 {ff_1v62_125 ff_1v98_125 sf_1v62_m40 ss_1v62_m40 tt} {ff_1v62_125 ff_1v98_125 sf_1v62_m40 ss_1v62_m40 tt}}

test devices-2.8 {a written device file reads back the same} -body {
    set path [file join $scratch again.tcl]
    ::staramp::devices::write_fits $path [dict get $fits corners] "devices.test"
    expr {[dict get [::staramp::devices::read_fits $path] corners] eq [dict get $fits corners]}
} -result 1

test devices-2.9 {the sweep deck of an R and C corner loads its low resistor and capacitor files} -body {
    set deck [::staramp::devices::sweep_deck \
        {name ss_1v62_m40_rlow process ss vdd 1.62 temp -40 res low cap low}]
    list [regexp -all -line {^\.include .*/(parameters_(res|cap)_low|res_low__cap_low(__lin)?)\.spice$} $deck] \
        [regexp -all -line {^\.include .*/(parameters_(res|cap)_nom|res_typical__cap_typical(__lin)?)\.spice$} $deck]
} -result {4 0}

test devices-2.10 {the sweep deck sweeps every fitted device and resistor width} -body {
    set deck [::staramp::devices::sweep_deck [::staramp::spec::corner $spec tt]]
    list [regexp -all -line {^xs_(n|p)fet_} $deck] [regexp -all -line {^xr_} $deck] \
        [regexp -line {^dc vg 0 1.8 0.025$} $deck]
} -result {8 10 1}

# ----------------------------------------------------------------------
# Second calculations at the typical corner
# ----------------------------------------------------------------------

# The kit gives res_xhigh_po about 2 kOhm a square, so a 0.6 um segment
# of the 0.35 um width is about 1.7 squares, less its end correction.
test devices-3.1 {resistor segment near the kit's sheet resistance} -body {
    set resistance [::staramp::devices::resistance $typical 0.35 0.6]
    set square [dict get $typical res_xhigh_po 0.35 square]
    list [expr {$square > 1800 && $square < 2800}] \
        [expr {$resistance > 3000 && $resistance < 5000}]
} -result {1 1}

# thermal noise factor of a short channel lies between 2/3 and 2.5
test devices-3.2 {channel noise factor in its usual range} -body {
    set inside 1
    foreach type {nfet pfet} {
        foreach length {0.15 0.25 0.5 1.0} {
            set gamma [dict get $typical $type $length gamma]
            if {$gamma < 0.4 || $gamma > 2.5} {
                set inside "$type $length: $gamma"
            }
        }
    }
    set inside
} -result 1

file delete -force $scratch
cleanupTests
