# ----------------------------------------------------------------------
# spec.tcl            specification reader of the ring amplifier
# ----------------------------------------------------------------------

package provide staramp::spec 1.0
package require json::write

namespace eval ::staramp::spec {
    namespace export number read corner worst_corner noise_corner to_json
}

# ----------------------------------------------------------------------
# Ranges
# ----------------------------------------------------------------------

# key, least and greatest value, both ends allowed
# The area is in square metres, as SPICE gives AD and AS, so 2500p stands
# for 2500 um2.
variable ::staramp::spec::ranges {
    load                    10f     10p
    gain                    1       16
    step                    0.05    1.2
    settle_window           1n      1u
    settle_band             10u     10m
    clock                   1meg    500meg
    output_range            0       1.98
    corners.vdd             1.5     2.0
    corners.temp            -55     150
    limits.static_error     10u     100m
    limits.noise            1u      10m
    limits.supply_current   1u      100m
    limits.settle_yield     0       1
    limits.area             1p      1u
    limits.settle_in_phase  10u     100m
    limits.startup          1       100
}

variable ::staramp::spec::whole_numbers {limits.startup}

# keys of the file
variable ::staramp::spec::keys {
    load gain step settle_window settle_band clock
    output_range corners design_corners limits
}

variable ::staramp::spec::scalar_keys {
    load gain step settle_window settle_band clock
}

variable ::staramp::spec::limit_keys {
    static_error noise supply_current settle_yield area settle_in_phase startup
}

variable ::staramp::spec::corner_keys {name process vdd temp res cap}
variable ::staramp::spec::required_corner_keys {name process vdd temp}
variable ::staramp::spec::processes {tt ss ff sf fs}

# decade exponent of each suffix
variable ::staramp::spec::suffixes {
    ""   0
    f    -15
    p    -12
    n    -9
    u    -6
    m    -3
    k    3
    meg  6
    g    9
    t    12
}

# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

proc ::staramp::spec::number {text} {
    variable suffixes
    set pattern {^([+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+))(?:[eE]([+-]?[0-9]+))?(.*)$}
    if {![regexp $pattern $text -> mantissa own rest]} {
        return -code error -errorcode {STARAMP NUMBER} "\"$text\" has no number"
    }
    if {[regexp {\s} $rest]} {
        return -code error -errorcode {STARAMP NUMBER} "\"$text\" has a space in it"
    }
    set suffix [string tolower $rest]
    if {![dict exists $suffixes $suffix]} {
        return -code error -errorcode {STARAMP NUMBER} \
            "\"$text\" has unknown suffix $rest"
    }

    # The exponents are added and the decimal text converted once, so that
    # 2500p gives the same double as 2.5e-9. Scanning keeps 08 decimal.
    set exponent [dict get $suffixes $suffix]
    if {$own ne ""} {
        incr exponent [scan $own %d]
    }
    set value [expr {double("${mantissa}e$exponent")}]
    if {$value in {Inf -Inf}} {
        return -code error -errorcode {STARAMP NUMBER} "\"$text\" is too large"
    }
    return $value
}

# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

proc ::staramp::spec::fail {path key reason} {
    return -code error -level 2 -errorcode {STARAMP SPEC} \
        "specification $path: key $key: $reason"
}

proc ::staramp::spec::fail_file {path reason} {
    return -code error -level 2 -errorcode {STARAMP SPEC} \
        "specification $path: $reason"
}

proc ::staramp::spec::bounds {range} {
    variable ranges
    foreach {name least greatest} $ranges {
        if {$name eq $range} {
            return [list $least $greatest]
        }
    }
    error "no range for $range"
}

# value of TEXT in the range of RANGE, or a failure under KEY
proc ::staramp::spec::measure {path key label text range} {
    variable whole_numbers
    if {[catch {number $text} value]} {
        fail $path $key "$label$value"
    }

    lassign [bounds $range] least greatest
    if {$value < [number $least]} {
        fail $path $key "$label$text is below the minimum $least"
    }
    if {$value > [number $greatest]} {
        fail $path $key "$label$text is above the maximum $greatest"
    }
    if {$range in $whole_numbers && $value != floor($value)} {
        fail $path $key "$label$text is not a whole number"
    }
    return $value
}

# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

proc ::staramp::spec::read {path} {
    if {![file exists $path]} {
        fail_file $path "no such file"
    }
    if {![file isfile $path] || [catch {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
    } message]} {
        fail_file $path "cannot be read"
    }

    # The file is evaluated under catch inside the safe interpreter, so
    # that the line of a failure counts from the top of the file.
    set sandbox [interp create -safe]
    set broken [catch {
        set status [$sandbox eval [list ::catch $text ::spec_result ::spec_options]]
        set raw [$sandbox eval {::set ::spec_result}]
        if {$status == 1} {
            set line [$sandbox eval {::dict get $::spec_options -errorline}]
        }
    }]
    interp delete $sandbox
    if {$broken || $status ni {0 1 2}} {
        fail_file $path "does not give a value"
    }
    if {$status == 1} {
        fail_file $path "Tcl error at line $line: $raw"
    }

    if {[catch {dict size $raw}]} {
        fail_file $path "does not give a dict"
    }
    return [check $path $raw]
}

proc ::staramp::spec::check {path raw} {
    variable keys
    variable scalar_keys

    foreach key [dict keys $raw] {
        if {$key ni $keys} {
            fail $path $key "unknown key"
        }
    }
    foreach key $keys {
        if {![dict exists $raw $key]} {
            fail $path $key "missing"
        }
    }

    set spec [dict create]
    foreach key $scalar_keys {
        dict set spec $key [measure $path $key "" [dict get $raw $key] $key]
    }
    dict set spec output_range [check_output_range $path $raw [dict get $spec step]]
    dict set spec corners [check_corners $path [dict get $raw corners]]
    dict set spec design_corners \
        [check_design_corners $path [dict get $raw design_corners] [dict get $spec corners]]
    dict set spec limits [check_limits $path [dict get $raw limits]]
    return $spec
}

proc ::staramp::spec::check_output_range {path raw step} {
    set ends [dict get $raw output_range]
    if {[catch {llength $ends} count] || $count != 2} {
        fail $path output_range "needs two values, the low end and the high end"
    }
    lassign $ends low_text high_text
    set low  [measure $path output_range "low end " $low_text output_range]
    set high [measure $path output_range "high end " $high_text output_range]
    if {$low >= $high} {
        fail $path output_range "low end $low_text is not below high end $high_text"
    }

    # The width is a difference of two decimals, so a step equal to it
    # is allowed within 1e-12 V.
    if {$step - ($high - $low) > 1e-12} {
        fail $path step \
            "[dict get $raw step] is wider than the output range $low_text to $high_text"
    }
    return [list $low $high]
}

proc ::staramp::spec::check_corners {path raw} {
    if {[catch {llength $raw} count]} {
        fail $path corners "not a list"
    }
    if {$count == 0} {
        fail $path corners "no corner given"
    }

    set corners {}
    set names {}
    set index 0
    foreach item $raw {
        incr index
        set corner [check_corner $path $item $index]
        set name [dict get $corner name]
        if {$name in $names} {
            fail $path "corners ($name)" "name given twice"
        }
        lappend names $name
        lappend corners $corner
    }
    return $corners
}

proc ::staramp::spec::check_corner {path item index} {
    variable corner_keys
    variable required_corner_keys
    variable processes

    if {[catch {dict size $item}]} {
        fail $path "corners (#$index)" "not a dict"
    }
    if {![dict exists $item name]} {
        fail $path "corners (#$index)" "name is missing"
    }
    set name [dict get $item name]
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        fail $path "corners (#$index)" "name \"$name\" is not a plain word"
    }
    set key "corners ($name)"

    foreach field [dict keys $item] {
        if {$field ni $corner_keys} {
            fail $path $key "unknown key $field"
        }
    }
    foreach field $required_corner_keys {
        if {![dict exists $item $field]} {
            fail $path $key "$field is missing"
        }
    }

    set process [dict get $item process]
    if {$process ni $processes} {
        fail $path $key "process $process is not one of $processes"
    }
    set corner [dict create \
        name    $name \
        process $process \
        vdd     [measure $path $key "vdd "  [dict get $item vdd]  corners.vdd] \
        temp    [measure $path $key "temp " [dict get $item temp] corners.temp]]

    # parasitic corner
    set given {}
    foreach field {res cap} {
        if {[dict exists $item $field]} {
            set level [dict get $item $field]
            if {$level ni {low high}} {
                fail $path $key "$field $level is not low or high"
            }
            lappend given $field
        }
    }
    switch -- $given {
        res { fail $path $key "res is given without cap" }
        cap { fail $path $key "cap is given without res" }
        {res cap} {
            set res [dict get $item res]
            set cap [dict get $item cap]
            if {$res ne $cap} {
                fail $path $key "res $res and cap $cap differ"
            }
            dict set corner res $res
            dict set corner cap $cap
        }
    }
    return $corner
}

proc ::staramp::spec::check_design_corners {path raw corners} {
    if {[catch {llength $raw} count]} {
        fail $path design_corners "not a list"
    }
    if {$count == 0} {
        fail $path design_corners "no corner given"
    }

    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    set seen {}
    foreach name $raw {
        if {$name ni $names} {
            fail $path design_corners "$name names no corner"
        }
        if {$name in $seen} {
            fail $path design_corners "$name given twice"
        }
        lappend seen $name
    }
    return $seen
}

proc ::staramp::spec::check_limits {path raw} {
    variable limit_keys
    if {[catch {dict size $raw}]} {
        fail $path limits "not a dict"
    }
    foreach key [dict keys $raw] {
        if {$key ni $limit_keys} {
            fail $path limits.$key "unknown limit"
        }
    }
    foreach key $limit_keys {
        if {![dict exists $raw $key]} {
            fail $path limits.$key "missing"
        }
    }

    set limits [dict create]
    foreach key $limit_keys {
        dict set limits $key [measure $path limits.$key "" [dict get $raw $key] limits.$key]
    }
    return $limits
}

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

proc ::staramp::spec::corner {spec name} {
    foreach corner [dict get $spec corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    return -code error -errorcode {STARAMP SPEC} "no corner named $name"
}

proc ::staramp::spec::worst_corner {spec key sense} {
    if {$key ni {vdd temp}} {
        error "worst_corner: key $key is not vdd or temp"
    }
    if {$sense ni {high low}} {
        error "worst_corner: sense $sense is not high or low"
    }

    set worst ""
    foreach corner [dict get $spec corners] {
        set value [dict get $corner $key]
        if {$worst eq ""
            || ($sense eq "high" && $value > [dict get $worst $key])
            || ($sense eq "low"  && $value < [dict get $worst $key])} {
            set worst $corner
        }
    }
    return $worst
}

# hottest corner, and of those the one of least capacitance
proc ::staramp::spec::noise_corner {spec} {
    set rank {low 0 "" 1 high 2}
    set best ""
    foreach corner [dict get $spec corners] {
        set temp [dict get $corner temp]
        set cap  [dict get $rank [expr {[dict exists $corner cap] ? [dict get $corner cap] : ""}]]
        if {$best eq ""
            || $temp > $best_temp
            || ($temp == $best_temp && $cap < $best_cap)} {
            set best      $corner
            set best_temp $temp
            set best_cap  $cap
        }
    }
    return $best
}

# ----------------------------------------------------------------------
# JSON
# ----------------------------------------------------------------------

proc ::staramp::spec::to_json {spec} {
    variable scalar_keys
    variable limit_keys

    set fields {}
    foreach key $scalar_keys {
        lappend fields $key [dict get $spec $key]
    }
    lappend fields output_range [::json::write array {*}[dict get $spec output_range]]

    set corners {}
    foreach corner [dict get $spec corners] {
        set members {}
        dict for {field value} $corner {
            if {$field in {vdd temp}} {
                lappend members $field $value
            } else {
                lappend members $field [::json::write string $value]
            }
        }
        lappend corners [::json::write object {*}$members]
    }
    lappend fields corners [::json::write array {*}$corners]

    set names {}
    foreach name [dict get $spec design_corners] {
        lappend names [::json::write string $name]
    }
    lappend fields design_corners [::json::write array {*}$names]

    set limits {}
    foreach key $limit_keys {
        lappend limits $key [dict get $spec limits $key]
    }
    lappend fields limits [::json::write object {*}$limits]
    return [::json::write object {*}$fields]
}
