# ----------------------------------------------------------------------
# datasheet.test      datasheet generator from a sign-off run
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases datasheet]
lappend auto_path [file join $root lib]
package require staramp::datasheet

close [file tempfile scratch staramp-datasheet]
file delete $scratch
file mkdir $scratch

set spec [file join $cases spec.tcl]
set lef  [file join $cases ringamp.lef]

proc read_case {path} {
    set channel [open [file join $::cases $path] r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder in the scratch area made from the written run, each of
# its three files changed by a string map, with a run record that holds
# the hash of its report.json. A record of "none" leaves the record out,
# and "stale" writes the hash of the written report.
proc run_case {name args} {
    set options [dict merge {-report {} -table {} -values {} -record fresh} $args]
    set folder [file join $::scratch $name]
    file delete -force $folder $folder.run.txt
    foreach {option path} {-report report.json -table spec/table.md -values spec/values.csv} {
        write_file [file join $folder $path] \
            [string map [dict get $options $option] [read_case [file join run $path]]]
    }
    switch -- [dict get $options -record] {
        fresh {
            set hash [::sha2::sha256 -hex -filename [file join $folder report.json]]
        }
        stale {
            set hash [::sha2::sha256 -hex -filename [file join $::cases run report.json]]
        }
        none {
            return $folder
        }
    }
    write_file $folder.run.txt "commit = 1234abc\ncommand = signoff run signoff/ringamp.toml\nreport_sha256 = $hash\n"
    return $folder
}

proc load_case {name args} {
    return [::staramp::datasheet::read_run [run_case $name {*}$args] $::spec $::lef]
}

proc worst_of {model name} {
    set row [::staramp::datasheet::row [dict get $model rows] $name rows]
    return [list [dict get $row worst corner] [dict get $row worst value] \
        [format %.6g [dict get $row margin]] [format %.4g [dict get $row percent]]]
}

# the line of one corner in the table of every corner
proc corner_line {model corner} {
    set text [::staramp::datasheet::corners_section $model]
    return [regexp -all -inline -line "^$corner .*\$" $text]
}

# stand-ins for the pictures, which the flow draws
set pictures [dict create \
    layout [dict create file ringamp_layout.png gds build/layout/ringamp.gds] \
    steps [list \
        [dict create corner tt file ringamp_step_tt.png folder build/runs/datasheet_step_tt \
            deck run/spec/step/tt_cload_0.5p_fclk_50meg/run.sp settle_ns 12.93] \
        [dict create corner sf_1v62_125 file ringamp_step_sf_1v62_125.png \
            folder build/runs/datasheet_step_sf_1v62_125 \
            deck run/spec/step/sf_1v62_125_cload_0.5p_fclk_50meg/run.sp settle_ns 31.2]] \
    check [list \
        [dict create corner tt figure settle_rise_ns extracted 12.63 model 12.12] \
        [dict create corner tt figure error_fall_mv extracted -0.2641 model -0.2584]]]

# ----------------------------------------------------------------------
# Worst corner and margin
# ----------------------------------------------------------------------

set tt_line "settle,tt cload=0.5p fclk=50meg,12.93,ns,layout\n"
set sf_line "settle,sf_1v62_125 cload=0.5p fclk=50meg,31.2,ns,layout\n"
set ss_yield "settle_yield,\"ss_1v62_m40 cload=0.5p fclk=50meg, mean of 40 samples\",0.9,,layout\n"
set ff_yield "settle_yield,\"ff_1v98_125 cload=0.5p fclk=50meg, mean of 40 samples\",1.0,,layout\n"

proc first_corner {model name} {
    set row [::staramp::datasheet::row [dict get $model rows] $name rows]
    return [dict get [lindex [dict get $row entries] 0] corner]
}

proc last_corner {model name} {
    set row [::staramp::datasheet::row [dict get $model rows] $name rows]
    return [dict get [lindex [dict get $row entries] end] corner]
}

test datasheet-1.1 {an at most row with its worst value last} -body {
    set model [load_case settle_last]
    list [last_corner $model settle] [worst_of $model settle]
} -result {sf_1v62_125 {sf_1v62_125 31.2 -6.2 -24.8}}

test datasheet-1.2 {an at most row with its worst value first} -body {
    set model [load_case settle_first -values [list $tt_line $sf_line$tt_line $sf_line ""]]
    list [first_corner $model settle] [worst_of $model settle]
} -result {sf_1v62_125 {sf_1v62_125 31.2 -6.2 -24.8}}

test datasheet-1.3 {an at least row with its worst value first} -body {
    set model [load_case yield_first]
    list [first_corner $model settle_yield] [worst_of $model settle_yield]
} -result {ss_1v62_m40 {ss_1v62_m40 0.9 -0.05 -5.263}}

test datasheet-1.4 {an at least row with its worst value last} -body {
    set model [load_case yield_last -values [list $ss_yield "" $ff_yield $ff_yield$ss_yield]]
    list [last_corner $model settle_yield] [worst_of $model settle_yield]
} -result {ss_1v62_m40 {ss_1v62_m40 0.9 -0.05 -5.263}}

test datasheet-1.5 {a met row has a positive margin} -body {
    worst_of [load_case area] area
} -result {{} 569.1234 1930.88 77.24}

test datasheet-1.6 {of equal worst values the one that table.md names is taken} -body {
    set model [load_case tie -values [list ",ff_1v98_125 cload=0.5p fclk=50meg,14.55," \
        ",ff_1v98_125 cload=0.5p fclk=50meg,31.2,"]]
    worst_of $model settle
} -result {sf_1v62_125 31.2 -6.2 -24.8}

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

test datasheet-2.1 {just past an at most limit is a miss, on it and just within are not} -body {
    lmap value {25.000001 25 24.999999} {::staramp::datasheet::outside most 25 $value}
} -result {1 0 0}

test datasheet-2.2 {just past an at least limit is a miss, on it and just within are not} -body {
    lmap value {0.949999 0.95 0.950001} {::staramp::datasheet::outside least 0.95 $value}
} -result {1 0 0}

test datasheet-2.3 {in the table of every corner just past the limit is marked and just within is not} -body {
    set model [load_case near_limit \
        -values [list ",12.93,ns" ",25.01,ns" ",20.5,ns" ",24.99,ns"] \
        -table [list "| 12.93 | 31.2 |" "| 14.55 | 31.2 |"]]
    list [corner_line $model tt] [corner_line $model ss_1v62_m40]
} -result {{{tt           yes     25.01*}} {{ss_1v62_m40  yes     24.99}}}

test datasheet-2.4 {a yield just below its limit is marked and one on it is not} -body {
    set model [load_case yield_near \
        -values [list ",0.9,,layout" ",0.925,,layout" ",0.975,,layout" ",0.95,,layout"] \
        -table [list "| 0.9 |  | ss" "| 0.925 |  | ss" "| 0.9 | 1 |" "| 0.925 | 1 |"] \
        -report [list {"spec.settle_yield": 0.9} {"spec.settle_yield": 0.925}]]
    regexp -all -inline -line {^settle_yield .*$} [::staramp::datasheet::corners_section $model]
} -result {{settle_yield  ss_1v62_m40  yes     mean       40       0.925*} {settle_yield  tt           yes     mean       40       0.95} {settle_yield  ff_1v98_125  yes     mean       40       1}}

# ----------------------------------------------------------------------
# Tables of the datasheet
# ----------------------------------------------------------------------

test datasheet-3.1 {a miss outside the design corners shows marked in the table of every corner} -body {
    set model [load_case base]
    list [corner_line $model sf_1v62_125] [corner_line $model tt]
} -result {{{sf_1v62_125          31.2*}} {{tt           yes     12.93}}}

test datasheet-3.2 {the sections come in datasheet order} -body {
    set text [::staramp::datasheet::document [load_case base] $pictures]
    regexp -all -inline -line {^[1-9][0-9]? [A-Z].*$} $text
} -result {{1 Design} {2 Pins} {3 Operating conditions} {4 Specification} {5 Figures at every corner} {6 Monte Carlo yield} {7 Area} {8 Layout} {9 Step response} {10 Settling model}}

# the sections of a document that hold a table or a figure but do not
# name the run's commit and command
proc unnamed_sections {text} {
    set unnamed {}
    set parts [regexp -all -inline -indices -line {^[1-9][0-9]? [A-Z].*$} $text]
    foreach part $parts next [lrange $parts 1 end] {
        set end [expr {$next eq "" ? [string length $text] : [lindex $next 0] - 1}]
        set section [string range $text [lindex $part 0] $end]
        set tables [regexp -all -line {^=+(  =+)+$} $section]
        set figures [regexp -all -line {^\.\. figure::} $section]
        set named [regexp -all {commit ``1234abc``\s+\(``signoff\s+run\s+signoff/ringamp.toml``\)} \
            $section]
        if {$named < $tables / 3 + $figures} {
            lappend unnamed [lindex [split $section \n] 0]
        }
    }
    return $unnamed
}

test datasheet-3.3 {every section with a table or a plot names the commit and command of the run} -body {
    set text [::staramp::datasheet::document [load_case base] $pictures]
    list [regexp -all -line {^=+(  =+)+$} $text] [unnamed_sections $text]
} -result {24 {}}

# the cells of a table line, which two spaces or more keep apart
proc cells {line} {
    return [regexp -all -inline {\S+(?: \S+)*} $line]
}

test datasheet-3.4 {the specification table gives limit, worst, place, margin and status} -body {
    set text [::staramp::datasheet::specification_section [load_case base]]
    lmap line [regexp -all -inline -line {^(?:settle|settle_yield|area|ratio_error) .*$} $text] {
        lrange [cells $line] 0 end-1
    }
} -result {{settle {at most 25} 31.2 ns sf_1v62_125 -6.2 -24.8 missed}\
{settle_yield {at least 0.95} 0.9 {ss_1v62_m40, mean of 40 samples} -0.05 -5.3 missed}\
{area {at most 2500} 569.12 um2 {the bounding box of ringamp} 1930.9 77.2 met}\
{ratio_error {at most 0.17} 0.14763 % {tt, 3sigma of 40 samples} 0.022366 13.2 {met (stretch)}}}

test datasheet-3.5 {each yield has its samples and Wilson interval} -body {
    set text [::staramp::datasheet::yield_section [load_case base]]
    regexp -all -inline -line {^(?:tt|ss_1v62_m40|ff_1v98_125) .*$} $text
} -result {{ss_1v62_m40  yes     40       36       0.9*   0.769 to 0.960} {tt           yes     40       39       0.975  0.871 to 0.996} {ff_1v98_125  yes     40       40       1      0.912 to 1.000}}

test datasheet-3.6 {pins come from the LEF abstract with their descriptions} -body {
    set text [::staramp::datasheet::pins_section [load_case base]]
    regexp -all -inline -line {^(?:vdd|vss|in|out) .*$} $text
} -result {{vdd  inout      power   supply, 1.8 V nominal, 1.62 V to 1.98 V} {vss  inout      ground  ground and substrate tie} {in   input      signal  summing node of the switched-capacitor stage} {out  output     signal  residue output}}

test datasheet-3.7 {operating conditions come from the specification} -body {
    ::staramp::datasheet::conditions [::staramp::spec::read $spec]
} -result {{Supply vdd} {1.8 V nominal, 1.62 V to 1.98 V} Temperature {-40, 27 and 125 C} {Process corners} {tt, ss, ff, sf} Corners {4, of which 0 with low or high R and C} {Design corners} {tt, ss_1v62_m40, ff_1v98_125} Clock {50 MHz} Load {0.5 pF} {Closed-loop gain} 2 {Common-mode level vcm} {0.9 V} {Output range} {0.4 V to 1.4 V} {Output step} {0.6 V} {Settling window} {25 ns} {Settling band} {1 mV}}

test datasheet-3.8 {the area is the report's figure against the area row} -body {
    set text [::staramp::datasheet::area_section [load_case base]]
    regexp -inline -line {^ringamp.area_um2 .*$} $text
} -result {{ringamp.area_um2  569.12  um2   at most 2500  1930.9  77.2      met}}

test datasheet-3.9 {the conditions section ends its table with the wiring that the benches set} -body {
    set text [::staramp::datasheet::conditions_section [load_case base]]
    regexp -all -inline -line {^(?:Settling band|Wiring on out) .*$} $text
} -result {{Settling band          1 mV} {Wiring on out          none beyond the stage's switches and capacitors}}

# ----------------------------------------------------------------------
# What the generator cannot read
# ----------------------------------------------------------------------

test datasheet-4.1 {a report without checks.spec fails} -body {
    load_case no_spec -report [list "\"spec\": \{" "\"lvs\": \{"]
} -returnCodes error -match glob -result {*report.json has no checks.spec}

test datasheet-4.2 {a report without figures fails} -body {
    load_case no_figures -report [list {"figures"} {"numbers"}]
} -returnCodes error -match glob -result {*report.json has no figures}

test datasheet-4.3 {a row without its figure in the report fails} -body {
    load_case no_settle_figure -report [list {"spec.settle": 31.2,} {}]
} -returnCodes error -match glob -result {*report.json has no figure spec.settle}

test datasheet-4.4 {a garbled figure in the report fails} -body {
    load_case garbled_figure -report [list {"spec.settle": 31.2} {"spec.settle": "31.2 ns"}]
} -returnCodes error -match glob -result {*report.json: figure spec.settle "31.2 ns" is not a number}

test datasheet-4.5 {a garbled value in values.csv fails} -body {
    load_case garbled_value -values [list ",20.5,ns" ",20.5x,ns"]
} -returnCodes error -match glob -result {*values.csv line 3: settle value "20.5x" is not a number}

test datasheet-4.6 {a value missing from values.csv fails} -body {
    load_case empty_value -values [list ",20.5,ns" ",,ns"]
} -returnCodes error -match glob -result {*values.csv line 3: settle value "" is not a number}

test datasheet-4.7 {an unparsed line of table.md fails} -body {
    load_case short_line -table [list "| 12.93 | 31.2 | missed |" "| 12.93 | 31.2 |"]
} -returnCodes error -match glob -result {*table.md line 3 has 7 cells, not 8:*}

test datasheet-4.8 {a limit that is neither at most nor at least fails} -body {
    load_case odd_limit -table [list "| at most 25 |" "| below 25 |"]
} -returnCodes error -match glob -result {*table.md line 3: limit "below 25" is not*}

test datasheet-4.9 {a corner unknown to the specification fails} -body {
    load_case unknown_corner -values [list "ff_1v98_125 cload" "ff_1v98_m40 cload"]
} -returnCodes error -match glob -result {*values.csv line 4: corner ff_1v98_m40 is unknown to the specification}

test datasheet-4.10 {a load other than the specification's fails} -body {
    load_case other_load -values [list "tt cload=0.5p fclk=50meg,12.93" "tt cload=1p fclk=50meg,12.93"]
} -returnCodes error -match glob -result {*values.csv line 2: cload=1p is not the specification's 5e-13}

test datasheet-4.11 {a missing report fails} -body {
    set folder [run_case no_report]
    file delete [file join $folder report.json]
    ::staramp::datasheet::read_run $folder $spec $lef
} -returnCodes error -match glob -result {*no_report/report.json is missing}

test datasheet-4.12 {a missing table.md fails} -body {
    set folder [run_case no_table]
    file delete [file join $folder spec table.md]
    ::staramp::datasheet::read_run $folder $spec $lef
} -returnCodes error -match glob -result {*no_table/spec/table.md is missing}

test datasheet-4.13 {a missing values.csv fails} -body {
    set folder [run_case no_values]
    file delete [file join $folder spec values.csv]
    ::staramp::datasheet::read_run $folder $spec $lef
} -returnCodes error -match glob -result {*no_values/spec/values.csv is missing}

test datasheet-4.14 {a report that is no JSON fails} -body {
    load_case broken_json -report [list "\"figures\": \{" "\"figures\": \["]
} -returnCodes error -match glob -result {*report.json is no JSON*}

test datasheet-4.15 {a LEF abstract other than the run's fails} -body {
    set other [file join $scratch other.lef]
    write_file $other [string map {"SIZE 22.380" "SIZE 22.400"} [read_case ringamp.lef]]
    ::staramp::datasheet::read_run [run_case other_lef] $spec $other
} -returnCodes error -match glob -result {*other.lef is not the views/ringamp.lef of the sign-off run}

test datasheet-4.16 {a LEF abstract with a pin that the datasheet does not describe fails} -body {
    set extra [file join $scratch extra.lef]
    write_file $extra [string map {"PIN out" "PIN outb" "END out" "END outb"} [read_case ringamp.lef]]
    set folder [run_case extra_pin -report [list \
        [::sha2::sha256 -hex -filename $lef] [::sha2::sha256 -hex -filename $extra]]]
    ::staramp::datasheet::read_run $folder $spec $extra
} -returnCodes error -match glob -result {*extra.lef has no pin out}

# ----------------------------------------------------------------------
# Run record
# ----------------------------------------------------------------------

test datasheet-5.1 {a stale run record fails} -body {
    load_case stale -report [list OPEN FAIL] -record stale
} -returnCodes error -match glob -result {*stale.run.txt is stale, its report_sha256 is not the hash of*}

test datasheet-5.2 {a missing run record fails} -body {
    load_case unrecorded -record none
} -returnCodes error -match glob -result {*unrecorded.run.txt is missing}

test datasheet-5.3 {a run record without its command fails} -body {
    set folder [run_case no_command]
    write_file $folder.run.txt [string map {"command = signoff run signoff/ringamp.toml\n" ""} \
        [read_case run.run.txt]]
    ::staramp::datasheet::read_run $folder $spec $lef
} -returnCodes error -match glob -result {*no_command.run.txt has no command}

test datasheet-5.4 {the record's commit and command are those of the run} -body {
    dict get [load_case recorded] record
} -result {commit 1234abc command {signoff run signoff/ringamp.toml} report_sha256 46971f2f07e1d50397ee7e50488023179f9129eb280bebbca9055bd9240e5511}

# ----------------------------------------------------------------------
# Cross-check with table.md and the report
# ----------------------------------------------------------------------

test datasheet-6.1 {a Worst column that disagrees with values.csv fails} -body {
    load_case other_worst -table [list "| at most 25 | 31.2 |" "| at most 25 | 30 |"]
} -returnCodes error -match glob -result {*table.md line 3: Worst 30 disagrees with 31.2, the worst settle value of*}

test datasheet-6.2 {a Where column that disagrees with values.csv fails} -body {
    load_case other_where -table [list "| sf_1v62_125 cload" "| ss_1v62_m40 cload"]
} -returnCodes error -match glob -result {*table.md line 3: Where "ss_1v62_m40 cload=0.5p fclk=50meg" disagrees with "sf_1v62_125 cload=0.5p fclk=50meg"*}

test datasheet-6.3 {a status that disagrees with the worst value fails} -body {
    load_case other_status -table [list "| 31.2 | missed |" "| 31.2 | met |"]
} -returnCodes error -match glob -result {*table.md line 3: status "met" disagrees with the worst settle value 31.2*}

test datasheet-6.4 {a report figure that disagrees with values.csv fails} -body {
    load_case other_figure -report [list {"spec.settle": 31.2} {"spec.settle": 30.2}]
} -returnCodes error -match glob -result {*figure spec.settle 30.2 disagrees with 31.2*}

test datasheet-6.5 {a unit that disagrees with values.csv fails} -body {
    load_case other_unit -table [list "| 31.2 | ns |" "| 31.2 | us |"]
} -returnCodes error -match glob -result {*table.md line 3 is in "us", row settle of*}

test datasheet-6.6 {a table.md with a row fewer than values.csv fails} -body {
    load_case fewer_rows -table [list "| layout area of the ring amplifier | at most 2500 | 569.12 | um2 | the bounding box of ringamp | 569.12 | 569.12 | met |\n" ""]
} -returnCodes error -match glob -result {*table.md has 3 rows, *values.csv 4}

# ----------------------------------------------------------------------
# Step deck, plot and layout picture
# ----------------------------------------------------------------------

test datasheet-7.1 {the start of each measured phase 2 follows from the deck's parameters} -body {
    set parameters [::staramp::datasheet::deck_parameters [read_case step_params.sp]]
    lmap name {t5 e5 t9 e9} {format %.4g [::staramp::datasheet::deck_value $parameters $name]}
} -result {8.05e-08 1.305e-07 1.61e-07 2.11e-07}

test datasheet-7.2 {a parameter that the deck does not set fails} -body {
    ::staramp::datasheet::deck_value [::staramp::datasheet::deck_parameters ".param t5 = {e4 + tgap}\n"] t5
} -returnCodes error -result {the step deck sets no parameter e4}

# PNG signature and the width of its header
proc png_width {path} {
    set channel [open $path rb]
    set head [read $channel 24]
    close $channel
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n"} {
        return "no PNG"
    }
    binary scan [string range $head 16 19] I width
    return $width
}

test datasheet-7.3 {gnuplot draws both phases of a short rerun} -body {
    set folder [file join $scratch plot]
    file mkdir $folder
    set lines {}
    for {set step 0} {$step <= 40} {incr step} {
        set time [expr {$step * 5e-9}]
        lappend lines [format "%.6e %.6f" $time [expr {$time < 80e-9 ? 0.7 : 1.3}]]
    }
    write_file [file join $folder load.txt] "[join $lines \n]\n"
    set rerun [dict create folder $folder data [file join $folder load.txt] settle_ns 1 \
        timing [dict create t5 80.5e-9 rise_end 130.4e-9 t9 161e-9 fall_end 200e-9 \
            settle_window 25e-9]]
    ::staramp::datasheet::plot_step $rerun "ringamp step response at tt" [file join $folder step.png]
    png_width [file join $folder step.png]
} -result 480

test datasheet-7.4 {the layout is drawn 600 pixels wide} -body {
    set gds [file join $scratch tiny.gds]
    exec [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}] -c [join [list \
        "import klayout.db as db" \
        "layout = db.Layout()" \
        "top = layout.create_cell('tiny')" \
        "top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 2000, 1000))" \
        "layout.write('$gds')"] \n]
    ::staramp::datasheet::render_layout $gds [file join $scratch tiny.png]
    png_width [file join $scratch tiny.png]
} -result 600

test datasheet-7.5 {staramp datasheet without a run prints one line and exits 1} -body {
    set status [catch {exec tclsh [file join $root bin staramp] datasheet \
        --signoff [file join $scratch no_run] --output [file join $scratch out] 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [lindex [dict get $options -errorcode] end] [llength [split $output \n]] \
        [string match "staramp datasheet: *no_run/report.json is missing" $output]
} -result {1 1 1 1}

# ----------------------------------------------------------------------
# Settling model
# ----------------------------------------------------------------------

set check_report [file join $cases run report.json]
set check_hash [::sha2::sha256 -hex -filename $check_report]

# a check record of the written report, with LINES after its hash
proc check_case {name lines {hash ""}} {
    if {$hash eq ""} {
        set hash $::check_hash
    }
    set path [file join $::scratch $name.check.txt]
    write_file $path "* settling model\nreport_sha256 = $hash\n[join $lines \n]\n"
    return $path
}

set check_lines {
    "tt  settle_rise_ns  10.0  11.99"
    "tt  error_fall_mv   -1.0  -0.799"
}

test datasheet-9.1 {a check record of the run reads each line} -body {
    lmap line [::staramp::datasheet::read_check [check_case good $check_lines] $check_report] {
        dict values $line
    }
} -result {{tt settle_rise_ns 10.0 11.99} {tt error_fall_mv -1.0 -0.799}}

test datasheet-9.2 {a check record of another report fails} -body {
    ::staramp::datasheet::read_check [check_case stale $check_lines [string repeat 0 64]] $check_report
} -returnCodes error -match glob -result {*stale.check.txt is stale, its report_sha256 is not the hash of*}

test datasheet-9.3 {a garbled check line fails} -body {
    ::staramp::datasheet::read_check [check_case garbled {"tt settle_rise_ns 10.0"}] $check_report
} -returnCodes error -match glob -result {*garbled.check.txt line 3 is not a check line: tt settle_rise_ns 10.0}

test datasheet-9.4 {a model figure of nan fails} -body {
    ::staramp::datasheet::read_check [check_case nan {"tt iavg_ua 213.6 nan"}] $check_report
} -returnCodes error -match glob -result {*nan.check.txt line 3 is not a check line*}

test datasheet-9.5 {a missing record, one without a hash and one without figures fail} -body {
    set path [file join $scratch unhashed.check.txt]
    write_file $path "tt iavg_ua 213.6 213.5\n"
    list [catch {::staramp::datasheet::read_check [file join $scratch none.check.txt] $check_report} one] \
        [string match {*none.check.txt is missing} $one] \
        [catch {::staramp::datasheet::read_check $path $check_report} two] \
        [string match {*unhashed.check.txt has no report_sha256} $two] \
        [catch {::staramp::datasheet::read_check [check_case empty {}] $check_report} three] \
        [string match {*empty.check.txt holds no figure} $three]
} -result {1 1 1 1 1 1}

test datasheet-9.6 {the section marks a figure just past the share and not one just within} -body {
    set check [::staramp::datasheet::read_check [check_case marks [list \
        "tt  settle_rise_ns  10.0  11.99" \
        "tt  settle_fall_ns  10.0  12.01" \
        "tt  error_fall_mv   -1.0  -0.799" \
        "tt  error_rise_mv   -1.0  -0.801"]] $check_report]
    set model [dict create record [dict create commit 1234abc command "signoff run signoff/ringamp.toml"]]
    set marked {}
    foreach line [split [::staramp::datasheet::model_section $model $check] \n] {
        if {[regexp {^tt\s+(\w+_(?:ns|mv))\s+\S+\s+(\S+)} $line -> figure value]} {
            lappend marked $figure [expr {[string index $value end] eq "*"}]
        }
    }
    set marked
} -result {settle_rise_ns 0 settle_fall_ns 1 error_fall_mv 1 error_rise_mv 0}

file delete -force $scratch
cleanupTests
