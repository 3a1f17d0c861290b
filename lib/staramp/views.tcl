# ----------------------------------------------------------------------
# views.tcl           Verilog-A settling model, its fit and check
# ----------------------------------------------------------------------

package require Tcl 8.6
package provide staramp::views 1.0
package require staramp::ngspice
package require staramp::benches
package require staramp::spec
package require sha256

namespace eval ::staramp::views {
    namespace export fit check compare extreme_corner

    variable root [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]]
    variable template [file join $root lib staramp settle_model.va]

    # The model is held to the extracted step run within this share, on
    # each edge's settling time and final error and on the supply current.
    variable tolerance 0.2
    variable compared {settle_rise_ns settle_fall_ns error_rise_mv error_fall_mv iavg_ua}

    # Figures of the search and their weights. The overshoot weighs least,
    # because a ring amplifier's first overshoot is set in its slewing
    # regime and its settling tail in its dead zone, and one linear damping
    # follows both only at some corners. At ff_1v62_125 equal weights left
    # both settling times 16 % to 19 % short and an overshoot weight of 0.1
    # 7 % to 12 % short.
    variable weights {
        settle_rise_ns    1.0
        settle_fall_ns    1.0
        slew_rise_ns      0.5
        slew_fall_ns      0.5
        overshoot_rise_mv 0.1
        overshoot_fall_mv 0.1
    }

    # search
    variable start {islew_rise 300e-6 islew_fall 300e-6 gm 4e-3 tdelay 1e-9}
    variable search_step 0.3
    variable search_runs 60
    variable search_floor 1e-4
    variable verbose 0

    # static error and supply current
    variable probe_error 1e-3
    variable corrections 2
    variable digits 4
}

proc ::staramp::views::fail {text} {
    return -code error -errorcode {STARAMP VIEWS} $text
}

proc ::staramp::views::read_text {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "$path cannot be read: $message"
    }
    return $text
}

# a plain decimal number, which nan and inf are not
proc ::staramp::views::number {text} {
    regexp $::staramp::ngspice::number_pattern $text
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# The step deck with a corner header and the cell before .control, and
# CONTROL right after it.
proc ::staramp::views::deck {step corner cell control} {
    set lines [split $step \n]
    set at [lsearch -exact $lines .control]
    if {$at < 0} {
        fail "the step deck has no .control section"
    }
    set header [::staramp::benches::corner_header $corner]
    set lines [linsert $lines [expr {$at + 1}] {*}$control]
    set lines [linsert $lines $at $header ".option klu" $cell ""]
    return [join $lines \n]
}

proc ::staramp::views::transistor_deck {step corner netlist} {
    return [deck $step $corner $netlist {}]
}

proc ::staramp::views::model_deck {step corner osdi parameters} {
    set cell [join [list \
        ".subckt ringamp vdd vss in out" \
        "nsettle vdd vss in out settle" \
        ".ends ringamp" \
        [card_text settle $parameters]] \n]
    return [deck $step $corner $cell [list "pre_osdi $osdi"]]
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

proc ::staramp::views::figures {} {
    return [list {*}$::staramp::benches::step_figures v_reference]
}

# Runs JOBS, a list of dicts of name and deck, with signoff's settings,
# and returns the figures of each. A failed run stops the fit.
proc ::staramp::views::run {jobs} {
    set batch [lmap job $jobs {
        dict create name [dict get $job name] deck [dict get $job deck] \
            figures [figures] spiceinit $::staramp::ngspice::signoff_spiceinit
    }]
    set results {}
    foreach result [::staramp::ngspice::execute $batch 0] {
        if {[dict get $result status] ne "ok"} {
            fail "run [dict get $result name] failed: [dict get $result reason]\
                (log [dict get $result log])"
        }
        lappend results [dict get $result figures]
    }
    return $results
}

proc ::staramp::views::round {value} {
    variable digits
    return [format %.[expr {$digits - 1}]e $value]
}

# ----------------------------------------------------------------------
# Corner choice
# ----------------------------------------------------------------------

# The corner other than tt whose slower edge takes longest among those that
# settle within the window, from FIGURES, a dict of corner to step figures.
# A corner that does not settle in the window rings or creeps to the end of
# its phase, and a settling model has nothing to fit there.
proc ::staramp::views::extreme_corner {figures window_ns} {
    set worst ""
    dict for {corner values} $figures {
        if {$corner eq "tt"} {
            continue
        }
        set settle [dict get $values settle_ns]
        if {![number $settle]} {
            fail "settle_ns of $corner is not a number: \"$settle\""
        }
        if {$settle > $window_ns} {
            continue
        }
        if {$worst eq "" || $settle > $longest} {
            set worst $corner
            set longest $settle
        }
    }
    if {$worst eq ""} {
        fail "no design corner other than tt settles within [format %g $window_ns] ns"
    }
    return $worst
}

# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

proc ::staramp::views::cost {model target} {
    variable weights
    set sum 0.0
    dict for {name weight} $weights {
        set ratio [expr {max([dict get $model $name], 1e-3) / max([dict get $target $name], 1e-3)}]
        set sum [expr {$sum + $weight * log($ratio) ** 2}]
    }
    return $sum
}

# A point of the search in the parameters of the model.
proc ::staramp::views::point_parameters {point} {
    variable start
    set parameters [dict create]
    foreach key [dict keys $start] coordinate $point {
        dict set parameters $key [round [expr {exp($coordinate)}]]
    }
    return $parameters
}

# Nelder-Mead search over the logarithms of the dynamic parameters, run as
# a coroutine. Each yield hands out a list of points and takes back their
# costs, so the driver runs the points of every corner as one batch.
proc ::staramp::views::search {} {
    variable start
    variable search_step
    variable search_runs
    variable search_floor

    set origin [lmap value [dict values $start] {expr {log($value)}}]
    set size [llength $origin]
    set points [list $origin]
    for {set i 0} {$i < $size} {incr i} {
        lappend points [lreplace $origin $i $i \
            [expr {[lindex $origin $i] + $search_step}]]
    }
    set costs [yield $points]
    set runs [llength $points]

    while {$runs + 2 <= $search_runs} {

        # order
        set order [lsort -real -indices $costs]
        set points [lmap i $order {lindex $points $i}]
        set costs [lmap i $order {lindex $costs $i}]
        if {[lindex $costs end] - [lindex $costs 0] < $search_floor} {
            break
        }

        # centroid of all but the worst
        set centre [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set centre [lmap c $centre x $point {expr {$c + $x / $size}}]
        }
        set worst [lindex $points end]
        set away [lmap c $centre w $worst {expr {$c - $w}}]

        # reflection, expansion, contraction
        set reflected [lmap c $centre d $away {expr {$c + $d}}]
        set reflected_cost [lindex [yield [list $reflected]] 0]
        incr runs
        if {$reflected_cost < [lindex $costs 0]} {
            set expanded [lmap c $centre d $away {expr {$c + 2.0 * $d}}]
            set expanded_cost [lindex [yield [list $expanded]] 0]
            incr runs
            if {$expanded_cost < $reflected_cost} {
                lset points end $expanded
                lset costs end $expanded_cost
            } else {
                lset points end $reflected
                lset costs end $reflected_cost
            }
        } elseif {$reflected_cost < [lindex $costs end-1]} {
            lset points end $reflected
            lset costs end $reflected_cost
        } else {
            set contracted [lmap c $centre d $away {expr {$c - 0.5 * $d}}]
            set contracted_cost [lindex [yield [list $contracted]] 0]
            incr runs
            if {$contracted_cost < [lindex $costs end]} {
                lset points end $contracted
                lset costs end $contracted_cost
            } else {
                if {$runs + $size > $search_runs} {
                    break
                }
                set best [lindex $points 0]
                set shrunk [lmap point [lrange $points 1 end] {
                    lmap b $best x $point {expr {$b + 0.5 * ($x - $b)}}
                }]
                set shrunk_costs [yield $shrunk]
                incr runs $size
                set points [list $best {*}$shrunk]
                set costs [list [lindex $costs 0] {*}$shrunk_costs]
            }
        }
    }

    set best [lindex [lsort -real -indices $costs] 0]
    return [list done [lindex $points $best] $runs]
}

# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

# The model deck of each request, run as one batch, with the figures of
# each handed back to its corner.
proc ::staramp::views::run_models {requests step corners osdi tag} {
    set jobs {}
    set owners {}
    dict for {corner list} $requests {
        set index 0
        foreach parameters $list {
            lappend jobs [dict create name views_${tag}_${corner}_[incr index] \
                deck [model_deck $step [dict get $corners $corner] $osdi $parameters]]
            lappend owners $corner
        }
    }
    set answers [dict create]
    foreach corner $owners figures [run $jobs] {
        dict lappend answers $corner $figures
    }
    return $answers
}

# Fits the model at each corner of CORNERS (a dict of name to corner) to
# TARGETS (a dict of name to the extracted step figures), and returns a
# dict of name to the fitted parameters and the model's own figures.
proc ::staramp::views::fit {step corners targets osdi levels} {
    variable verbose
    variable probe_error
    variable corrections

    # dynamics
    set pending [dict create]
    set fixed [dict create]
    dict for {name corner} $corners {
        set trip [expr {[dict get $targets $name v_reference] / [dict get $corner vdd]}]
        dict set fixed $name [dict create trip [round $trip] {*}$levels]
        set routine [namespace current]::search_$name
        dict set pending $name [coroutine $routine ::staramp::views::search]
    }
    set found [dict create]
    set round 0
    while {[dict size $pending] > 0} {
        set requests [dict create]
        set shapes [dict create]
        dict for {name points} $pending {
            dict set requests $name [lmap point $points {
                dict merge [point_parameters $point] [dict get $fixed $name]
            }]
        }
        set answers [run_models $requests $step $corners $osdi search[incr round]]
        set next [dict create]
        dict for {name points} $pending {
            set costs [lmap model [dict get $answers $name] {
                cost $model [dict get $targets $name]
            }]
            set reply [search_$name $costs]
            if {[lindex $reply 0] eq "done"} {
                dict set found $name [dict merge [point_parameters [lindex $reply 1]] \
                    [dict get $fixed $name]]
            } else {
                dict set next $name $reply
            }
        }
        set pending $next
        if {$verbose} {
            set best [lmap {name list} $answers {
                format "%s %.4f" $name [tcl::mathfunc::min {*}[lmap model $list {cost $model [dict get $targets $name]}]]
            }]
            puts "views: search round $round, [join $best {, }]"
            flush stdout
        }
    }

    # static error and supply current
    set fitted [dict create]
    dict for {name parameters} $found {
        dict set fitted $name [dict merge $parameters \
            {error_rise 0 error_fall 0 idd 0}]
    }
    for {set pass 0} {$pass <= $corrections} {incr pass} {
        set requests [dict create]
        dict for {name parameters} $fitted {
            set probe $parameters
            foreach side {rise fall} {
                dict set probe error_$side [round [expr {[dict get $parameters error_$side] + $probe_error}]]
            }
            dict set requests $name [list $parameters $probe]
        }
        set answers [run_models $requests $step $corners $osdi static$pass]
        dict for {name parameters} $fitted {
            lassign [dict get $answers $name] model probed
            set target [dict get $targets $name]
            foreach side {rise fall} {
                set slope [expr {([dict get $probed error_${side}_mv] \
                    - [dict get $model error_${side}_mv]) / $probe_error}]
                if {$slope == 0} {
                    fail "the $side error of the model at $name does not move with error_$side"
                }
                dict set parameters error_$side [round [expr {[dict get $parameters error_$side] \
                    + ([dict get $target error_${side}_mv] - [dict get $model error_${side}_mv]) / $slope}]]
            }
            set current [expr {[dict get $parameters idd] \
                + 1e-6 * ([dict get $target iavg_ua] - [dict get $model iavg_ua])}]
            dict set parameters idd [round [expr {max(0.0, $current)}]]
            dict set fitted $name $parameters
        }
    }

    # the written parameters, run once more for the model's figures
    set requests [dict create]
    dict for {name parameters} $fitted {
        dict set requests $name [list $parameters]
    }
    set answers [run_models $requests $step $corners $osdi final]
    set result [dict create]
    dict for {name parameters} $fitted {
        dict set result $name [dict create parameters $parameters \
            figures [lindex [dict get $answers $name] 0] rounds $round]
    }
    return $result
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

# The misses of MODEL against TRANSISTOR, two dicts of step figures: each
# compared figure further than the tolerance from the transistor's, as a
# share of the transistor's. A figure that is missing or not a number in
# either stops the comparison.
proc ::staramp::views::compare {model transistor} {
    variable tolerance
    variable compared
    set misses {}
    foreach name $compared {
        foreach {label figures} [list model $model transistor $transistor] {
            if {![dict exists $figures $name]} {
                fail "the $label figures have no $name"
            }
            if {![number [dict get $figures $name]]} {
                fail "$name of the $label is not a number: \"[dict get $figures $name]\""
            }
        }
        set reference [dict get $transistor $name]
        set value [dict get $model $name]
        if {abs($value - $reference) > $tolerance * abs($reference)} {
            lappend misses $name
        }
    }
    return $misses
}

proc ::staramp::views::comparison_table {rows} {
    variable compared
    set format "%-16s %-16s %12s %12s %9s"
    set lines [list [format $format Corner Figure Transistor Model Share]]
    foreach row $rows {
        lassign $row corner model transistor
        foreach name $compared {
            set reference [dict get $transistor $name]
            set value [dict get $model $name]
            set share [expr {$reference == 0 ? "" : [format %+.1f%% [expr {100.0 * ($value - $reference) / abs($reference)}]]}]
            lappend lines [format $format $corner $name $reference $value $share]
        }
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Written views
# ----------------------------------------------------------------------

proc ::staramp::views::parameter_order {} {
    return {islew_rise islew_fall gm tdelay trip error_rise error_fall vout_rise vout_fall idd}
}

# The model template with the fitted defaults of PARAMETERS, each of whose
# keys must be a parameter of the template.
proc ::staramp::views::model_text {parameters banner} {
    variable template
    set text [read_text $template]

    dict for {key value} $parameters {
        set pattern "(parameter real $key +=) +\[^ ;]+"
        if {[regsub -line $pattern $text "\\1 $value" text] != 1} {
            fail "the model template has no parameter $key"
        }
    }
    set lines [split $text \n]
    set body [lrange $lines [lsearch -exact $lines "`include \"disciplines.vams\""] end]
    return "[join $banner \n]\n\n[join $body \n]"
}

proc ::staramp::views::card_text {name parameters} {
    set lines [list ".model $name ringamp_settle"]
    foreach key [parameter_order] {
        if {[dict exists $parameters $key]} {
            lappend lines [format "+ %-10s = %s" $key [dict get $parameters $key]]
        }
    }
    return [join $lines \n]
}

# Model cards of a cards file: a dict of card name to its parameters. A
# line that is neither a comment, a .model line nor a parameter of the
# card before it stops the read.
proc ::staramp::views::read_cards {path} {
    set text [read_text $path]
    set cards [dict create]
    set card ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match "\\**" $line]} {
            continue
        }
        if {[regexp {^\.model\s+(\S+)\s+ringamp_settle\s*$} $line -> card]} {
            dict set cards $card [dict create]
        } elseif {$card ne "" && [regexp {^\+\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]
                  && $key in [parameter_order] && [number $value]} {
            dict set cards $card $key $value
        } else {
            fail "$path line $number is not a model card line: $line"
        }
    }
    if {[dict size $cards] == 0} {
        fail "$path holds no model card"
    }
    return $cards
}

# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

proc ::staramp::views::compile {source osdi} {
    file mkdir [file dirname $osdi]
    if {[catch {exec openvaf $source -o $osdi 2>@1} message]} {
        fail "openvaf cannot compile $source: $message"
    }
    if {![file exists $osdi]} {
        fail "openvaf wrote no $osdi"
    }
}

proc ::staramp::views::levels {} {
    return [dict create \
        vout_rise [::staramp::benches::value step_high] \
        vout_fall [::staramp::benches::value step_low]]
}

# Fits the model at tt and at the extreme corner from the extracted step
# runs at the specification's design corners, and writes the model and
# its cards into FOLDER. Returns the comparison table and the misses.
proc ::staramp::views::build {spec step_path netlist_path folder source} {
    set step [read_text $step_path]
    set netlist [read_text $netlist_path]
    set osdi [file join $folder fit settle_model.osdi]
    compile [file join $::staramp::views::root lib staramp settle_model.va] $osdi

    # extracted step runs
    set names [dict get $spec design_corners]
    if {"tt" ni $names} {
        fail "the design corners hold no tt"
    }
    set jobs [lmap name $names {
        dict create name views_extracted_$name \
            deck [transistor_deck $step [::staramp::spec::corner $spec $name] $netlist]
    }]
    set targets [dict create]
    foreach name $names figures [run $jobs] {
        dict set targets $name $figures
    }
    set extreme [extreme_corner $targets [expr {1e9 * [dict get $spec settle_window]}]]

    # fit
    set corners [dict create]
    foreach name [list tt $extreme] {
        dict set corners $name [::staramp::spec::corner $spec $name]
    }
    set fitted [fit $step $corners [dict filter $targets key tt $extreme] $osdi [levels]]

    # model with the typical defaults, cards of both corners
    set typical [dict get $fitted tt parameters]
    set banner [list \
        "// ----------------------------------------------------------------------" \
        "// ringamp_settle.va   settling model of the ring amplifier" \
        "// ----------------------------------------------------------------------" \
        "" \
        "// Generated by bin/staramp views from the extracted step runs of" \
        "// $source, do not edit. The defaults are fitted at tt, and" \
        "// views/ringamp_settle.spice holds the cards of tt and $extreme."]
    set model [model_text $typical $banner]
    set cards [list \
        "* ringamp_settle model cards" \
        "* ----------------------------------------------------------------------" \
        "* ringamp_settle.spice  cards of the ring amplifier settling model" \
        "* ----------------------------------------------------------------------" \
        "* Generated by bin/staramp views from the extracted step runs of" \
        "* $source, do not edit. The tt card takes the defaults of" \
        "* views/ringamp_settle.va." \
        "" \
        [card_text ringamp_settle_tt {}] \
        "" \
        [card_text ringamp_settle_$extreme [dict get $fitted $extreme parameters]]]

    file mkdir $folder
    foreach {name text} [list ringamp_settle.va $model ringamp_settle.spice [join $cards \n]] {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
    compile [file join $folder ringamp_settle.va] [file join $folder fit ringamp_settle.osdi]

    set rows {}
    set misses {}
    foreach name [list tt $extreme] {
        set model [dict get $fitted $name figures]
        set transistor [dict get $targets $name]
        lappend rows [list $name $model $transistor]
        foreach figure [compare $model $transistor] {
            lappend misses "$name $figure"
        }
    }
    set runs [dict create]
    dict for {name entry} $fitted {
        dict set runs $name [dict get $entry rounds]
    }
    return [dict create table [comparison_table $rows] misses $misses \
        extreme $extreme targets $targets rounds $runs]
}

# The run log of signoff's step run at CORNER in FOLDER, whose run folders
# are named by the corner and the row's load and clock, with its mismatch
# samples left out. None or more than one stops the check.
proc ::staramp::views::signoff_log {folder corner} {
    set found {}
    foreach path [glob -nocomplain -directory [file join $folder spec step] -type d ${corner}_cload_*] {
        if {![string match *_sample_* [file tail $path]]} {
            lappend found [file join $path run.log]
        }
    }
    if {[llength $found] != 1} {
        fail "signoff's step output in $folder holds [llength $found] runs at $corner, not one"
    }
    return [lindex $found 0]
}

# Runs the committed model at each corner of its cards inside the step deck
# and compares it with signoff's extracted step run of that corner.
proc ::staramp::views::check {spec step_path cards_path osdi signoff} {
    set step [read_text $step_path]
    set cards [read_cards $cards_path]
    if {![file exists $osdi]} {
        fail "$osdi is missing"
    }
    set jobs {}
    set names {}
    dict for {card parameters} $cards {
        if {![regexp {^ringamp_settle_(.+)$} $card -> name]} {
            fail "card $card does not name a corner"
        }
        lappend names $name
        lappend jobs [dict create name views_check_$name \
            deck [model_deck $step [::staramp::spec::corner $spec $name] $osdi $parameters]]
    }
    set rows {}
    set misses {}
    foreach name $names model [run $jobs] {
        set transistor [::staramp::ngspice::parse [read_text [signoff_log $signoff $name]] \
            $::staramp::views::compared]
        lappend rows [list $name $model $transistor]
        foreach figure [compare $model $transistor] {
            lappend misses "$name $figure"
        }
    }
    set report [file join $signoff report.json]
    if {![file isfile $report]} {
        fail "$report is missing"
    }
    return [dict create table [comparison_table $rows] misses $misses rows $rows \
        report_sha256 [::sha2::sha256 -hex -file $report]]
}

# The record of a check for the datasheet: the hash of the sign-off report
# it read, and a line of corner, figure, transistor and model figure each.
proc ::staramp::views::check_text {result} {
    variable compared
    set lines [list \
        "* settling model against signoff's extracted step runs" \
        "* written by bin/staramp views --check" \
        "report_sha256 = [dict get $result report_sha256]"]
    foreach row [dict get $result rows] {
        lassign $row corner model transistor
        foreach name $compared {
            lappend lines [format "%-16s %-16s %12s %12s" $corner $name \
                [dict get $transistor $name] [dict get $model $name]]
        }
    }
    return [join $lines \n]
}
