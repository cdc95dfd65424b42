package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
source [file join $root lib pool.tcl]

# The decks under tests/cases/sim gave the .out files beside them through sim::run, trimmed to the
# lines that matter. error_unknown_model exited with 1.
proc case {name} {
    global root
    set channel [open [file join $root tests cases sim $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc parse_case {name expected {status 0}} {
    return [sim::parse $name.sp [case $name.out] $status $expected]
}

# PARSING
test sim-1.1 {a good run gives its figures exactly, through its notes and warning} -body {
    parse_case good {id_ua id_high_ua fall_ps}
} -result {id_ua 2.4990583883e+00 id_high_ua 9.7892268259e+01 fall_ps 6.1960440000e+01}

# Status 0, so that the error lines alone must catch it
test sim-1.2 {an unknown model is an error} -body {
    parse_case error_unknown_model id_ua
} -returnCodes error -match glob -result "sim: ngspice reports * on error_unknown_model.sp"

test sim-1.3 {a netlist line that ngspice drops is an error} -body {
    parse_case error_dropped_line vout_mv
} -returnCodes error -match glob -result "*is not a valid resistor instance line* on error_dropped_line.sp"

test sim-1.4 {a missing figure is an error} -body {
    parse_case missing_figure {vout_mv iin_ua}
} -returnCodes error -result "sim: figure iin_ua is missing from the output of missing_figure.sp"

test sim-1.5 {a failed measure is an error} -body {
    parse_case failed_meas rise_ps
} -returnCodes error -match glob -result "sim: ngspice reports 'Error: measure*' on failed_meas.sp"

# ngspice writes its Error and Warning lines to stderr, and only the failed line to stdout.
test sim-1.6 {the failed line of a measure is an error on its own} -body {
    set text [regsub -all -line {^(Error|Warning).*$} [case failed_meas.out] ""]
    sim::parse failed_meas.sp $text 0 {}
} -returnCodes error -match glob -result "*meas tran rise_time * failed!' on failed_meas.sp"

test sim-1.7 {a garbled figure is an error} -body {
    parse_case garbled_figure vout_mv
} -returnCodes error -result "sim: garbled figure 'vout_mv = 6.5e+0x2' on garbled_figure.sp"

test sim-1.8 {a nan figure is an error} -body {
    parse_case nan_figure spread_db
} -returnCodes error -result "sim: garbled figure 'spread_db = -nan' on nan_figure.sp"

test sim-1.9 {a non-zero exit is an error even with good output} -body {
    parse_case good id_ua 1
} -returnCodes error -result "sim: ngspice exited with 1 on good.sp"

test sim-1.10 {a title with the word error is no error} -body {
    sim::parse offset.sp "Circuit: offset error at tt\nvout_mv = 6.0e+02\n" 0 vout_mv
} -result {vout_mv 6.0e+02}

# RUNNING
test sim-2.1 {a real run of the good deck at tt gives its figures} -body {
    set folder [file join $root build test sim_good]
    set figures [sim::run $folder [case good.sp] 1 {id_ua id_high_ua fall_ps}]
    dict map {name value} $figures {format %.4g $value}
} -result {id_ua 2.499 id_high_ua 97.89 fall_ps 61.96}

test sim-2.2 {a run folder holds one thread and the seed} -body {
    set folder [file join $root build test sim_prepare]
    sim::prepare $folder "seed\n.end\n" 17
    set channel [open [file join $folder .spiceinit] r]
    set text [read $channel]
    close $channel
    regexp -all -line {^set (num_threads=1|rndseed=17)$} $text
} -result 2

# STANDARD ERROR
# ngspice's notes go to standard error, which is read after the figures, so a note cannot land
# inside a figure line, and an error there still voids the run
proc finish_case {folder out errors} {
    file delete -force $folder
    file mkdir $folder
    if {$errors ne ""} {
        set channel [open [file join $folder ngspice.err] w]
        puts -nonewline $channel $errors
        close $channel
    }
    return [sim::finish [file join $folder deck.sp] $out 0 {} vout_mv]
}

test sim-4.1 {a note on standard error leaves the figures whole} -body {
    finish_case [file join $root build test sim_notes] "vout_mv = 6.0e+02\n" \
        "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} -result {vout_mv 6.0e+02}

test sim-4.2 {an error on standard error voids the run} -body {
    finish_case [file join $root build test sim_error] "vout_mv = 6.0e+02\n" "Error: no such vector vout\n"
} -returnCodes error -match glob -result "sim: ngspice reports 'Error: no such vector vout' on *deck.sp"

test sim-4.3 {a run that left no standard error file is an error} -body {
    finish_case [file join $root build test sim_no_err] "vout_mv = 6.0e+02\n" ""
} -returnCodes error -match glob -result "sim: ngspice left no standard error file beside *deck.sp"

# CORNERS
test sim-3.1 {tt_m20 is tt at -20 C} -body {
    sim::corner tt_m20
} -result {tt -20}

test sim-3.2 {sf_85 is sf at 85 C} -body {
    sim::corner sf_85
} -result {sf 85}

test sim-3.3 {a malformed corner is an error} -body {
    lmap name {tt20 tt_-20 xx_27 tt_m tt_27c} {catch {sim::corner $name}}
} -result {1 1 1 1 1}

test sim-3.4 {a temperature with a leading zero is decimal} -body {
    sim::corner ss_m027
} -result {ss -27}

cleanupTests
