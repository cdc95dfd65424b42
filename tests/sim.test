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

test sim-1.11 {a vector line gives one figure a point, beside the plain figures} -body {
    sim::parse vector.sp "points = 3\nvector swept = 0 6.0e-01 1.2\n" 0 {points swept_0 swept_2}
} -result {points 3 swept_0 0 swept_1 6.0e-01 swept_2 1.2}

test sim-1.12 {a garbled or nan value of a vector, or a vector without values, is an error} -body {
    lmap text {"vector swept = 0 6.0e-0x1 1.2" "vector swept = 0 nan" "vector swept = "} {
        catch {sim::parse vector.sp $text\n 0 {}} message
        set message
    }
} -result {{sim: garbled value '6.0e-0x1' at point 1 of vector swept on vector.sp} {sim: garbled value 'nan' at point 1 of vector swept on vector.sp} {sim: vector swept has no values on vector.sp}}

# RUNNING
test sim-2.1 {a real run of the good deck at tt gives its figures} -body {
    set folder [file join $root build test sim_good]
    set figures [sim::run $folder [case good.sp] 1 {id_ua id_high_ua fall_ps}]
    dict map {name value} $figures {format %.4g $value}
} -result {id_ua 2.499 id_high_ua 97.89 fall_ps 61.96}

# A second form of the same figures: the loop over the points that the vector line replaced
test sim-2.3 {a vector line gives the figures that an echo of each point gives, digit for digit} -body {
    set deck "* vector against points
r1 a 0 1k
v1 a 0 1
.control
dc v1 0 1 0.05
let curve = v(a) * 1.2345678901234 - 0.3
echo vector curve = \$&curve
let points = length(curve)
let k = 0
while k < points
  let value = curve\[k\]
  echo \"point_\$&k = \$&value\"
  let k = k + 1
end
.endc
.end
"
    set figures [sim::run [file join $root build test sim_vector] $deck 1 {curve_20 point_20}]
    set differ {}
    for {set k 0} {$k <= 20} {incr k} {
        if {[dict get $figures curve_$k] ne [dict get $figures point_$k]} {lappend differ $k}
    }
    list [dict exists $figures curve_21] $differ [dict get $figures curve_20]
} -result {0 {} 0.934568}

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

# MODEL LINES
# The same .op of the amplifier through a .lib line and through the section's own lines, printed
# to 10 digits. The capacitance at the input comes from an .ac, since the .op does not see it. For the
# capacitors high, the .lib route loads the process section and then the kit's high capacitor
# parameters, whose .param lines ngspice takes over the section's.
proc amplifier_deck {models temperature} {
    global root
    set text "* amplifier op\n$models.temp $temperature\n.options gmin=$sim::gmin\n"
    foreach cell {pfga_spike pfga_core} {
        set channel [open [file join $root designs pfga_spike $cell.spice] r]
        append text [regsub -all -line {^\*\*.*$} [read $channel] ""]\n
        close $channel
    }
    append text "xdut inp out vb vdd 0 pfga_spike\nvdd vdd 0 1.2\nvb vb 0 0.05\nvinp inp 0 dc 0 ac 1\ncload out 0 1p\n"
    append text ".control\nop\nlet vout = v(out)\nlet vin = v(xdut.in)\nlet idd = -i(vdd)\nprint vout vin idd\n"
    append text "ac lin 1 1e6 1e6\nlet cin = -imag(i(vinp)) / (2 * pi * 1e6)\nprint cin\n.endc\n.end\n"
    return $text
}

proc amplifier_op {label models temperature} {
    global root
    set figures [sim::run [file join $root build test sim_models $label] [amplifier_deck $models $temperature] 1 {vout vin idd cin}]
    return [dict map {name value} $figures {format %.10g $value}]
}

test sim-5.1 {the section's own lines give the .op of the .lib line at tt_27 to 10 digits} -body {
    set library [sim::kit_lib]
    set through_lib [amplifier_op tt_lib ".lib \"$library\" tt\n" 27]
    set through_lines [amplifier_op tt_lines [sim::model_lines tt] 27]
    list [expr {$through_lib eq $through_lines}] [expr {[dict get $through_lib vout] > 0.3}] $through_lines
} -match glob -result {1 1 *}

test sim-5.2 {the section's own lines give the .op of the .lib line at sf_m20 with the capacitors high} -body {
    set library [sim::kit_lib]
    set high [file join [file dirname $library] continuous parameters_cap_high.spice]
    set through_lib [amplifier_op sf_lib ".lib \"$library\" sf\n.include \"$high\"\n" -20]
    set through_lines [amplifier_op sf_lines [sim::model_lines sf high] -20]
    set nominal [amplifier_op sf_nominal [sim::model_lines sf] -20]
    list [expr {$through_lib eq $through_lines}] \
        [expr {[dict get $through_lines cin] > 1.02 * [dict get $nominal cin]}]
} -result {1 1}

test sim-5.3 {the lines hold no .lib and name the kit's files by their whole path} -body {
    set lines [sim::model_lines ff low]
    list [regexp -nocase -line {^\.lib} $lines] [regexp {parameters_fet_ff\.spice} $lines] \
        [regexp {parameters_cap_low\.spice} $lines] [regexp {parameters_cap_nom} $lines] \
        [regexp -line "^\\.include \"[file dirname [sim::kit_lib]]/" $lines]
} -result {0 1 1 0 1}

# A fake kit whose library holds the given text
proc with_library {name text script} {
    global env root
    set saved $env(PDK_ROOT)
    set folder [file join $root build test sim_kits $name]
    set path [file join $folder sky130A libs.tech combined sky130.lib.spice]
    file delete -force $folder
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set env(PDK_ROOT) $folder
    catch {uplevel 1 $script} result options
    set env(PDK_ROOT) $saved
    return -options $options $result
}

set fake_section ".lib tt\n.param corner_factor=1\n.include continuous/parameters_cap_nom.spice\n.endl tt\n"

test sim-5.4 {a section that the library lacks is an error naming the file and the section} -body {
    with_library nokit $fake_section {sim::model_lines nokit}
} -returnCodes error -match glob -result "sim: */sim_kits/nokit/sky130A/libs.tech/combined/sky130.lib.spice has no section nokit"

test sim-5.5 {a section that is never closed is an error naming the file and the section} -body {
    with_library unclosed ".lib tt\n.param corner_factor=1\n.lib sf\n.param corner_factor=1\n.endl sf\n" {sim::model_lines tt}
} -returnCodes error -match glob -result "sim: section tt of */sim_kits/unclosed/*/sky130.lib.spice is never closed"

test sim-5.6 {a line that is neither .param nor .include is an error} -body {
    with_library nested ".lib tt\n.lib \"other.spice\" tt\n.endl tt\n" {sim::model_lines tt}
} -returnCodes error -match glob -result "sim: section tt of * holds '.lib \"other.spice\" tt', which is neither .param nor .include"

test sim-5.7 {a missing library and a capacitor corner that is not nom, low or high are errors} -body {
    list [catch {with_library missing "" {file delete [sim::kit_lib]; sim::model_lines tt}} message] $message \
        [catch {with_library typical $fake_section {sim::model_lines tt typical}} message] $message
} -match glob -result {1 {sim: cannot read the kit's library */sim_kits/missing/*} 1 {sim: capacitor corner 'typical' is not nom, low or high}}

test sim-5.8 {a section without the nominal capacitor file cannot take the capacitors low} -body {
    with_library no_cap ".lib tt\n.param corner_factor=1\n.endl tt\n" {sim::model_lines tt low}
} -returnCodes error -match glob -result "sim: section tt of * does not include parameters_cap_nom.spice"

# KEPT RUNS
# A divider with no kit, whose resistor comes from an included file, run with a store of its own
set store [file join $root build test sim_store]
set included [file join $root build test sim_store_files resistor.spice]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc divider {path {note ""}} {
    return "* divider$note\n.include \"$path\"\nv1 top 0 1.0\n.control\nop\nlet vmid = v(mid)\necho \"vmid = \$&vmid\"\n.endc\n.end\n"
}

# Runs the deck in folder with the test's store and gives {runs kept figures}
proc kept_run {folder deck} {
    global root store
    set sim::store $store
    set sim::counts [dict create run 0 kept 0 command 0]
    set figures [sim::run [file join $root build test sim_kept $folder] $deck 1 vmid]
    set sim::store ""
    return [list [dict get $sim::counts run] [dict get $sim::counts kept] [format %.6g [dict get $figures vmid]]]
}

proc fresh_store {} {
    global store included
    file delete -force $store
    write_text $included "r1 top mid 1k\nr2 mid 0 3k\n"
}

test sim-6.1 {a run is kept, and read back its second time with outputs byte-equal to the fresh run} -body {
    fresh_store
    set first [kept_run first [divider $included]]
    set second [kept_run second [divider $included]]
    set folders [lmap name {first second} {file join $root build test sim_kept $name}]
    list $first $second \
        [string equal [read_text [file join [lindex $folders 0] ngspice.out]] [read_text [file join [lindex $folders 1] ngspice.out]]] \
        [string equal [read_text [file join [lindex $folders 0] ngspice.err]] [read_text [file join [lindex $folders 1] ngspice.err]]]
} -result {{1 0 0.75} {0 1 0.75} 1 1}

test sim-6.2 {a changed deck is run again} -body {
    fresh_store
    kept_run first [divider $included]
    kept_run changed [divider $included " changed"]
} -result {1 0 0.75}

test sim-6.3 {a changed included file is run again} -body {
    fresh_store
    kept_run first [divider $included]
    write_text $included "r1 top mid 3k\nr2 mid 0 1k\n"
    kept_run changed [divider $included]
} -result {1 0 0.25}

test sim-6.4 {a file that an included file includes is part of the digest too} -body {
    fresh_store
    set inner [file join [file dirname $included] inner.spice]
    write_text $inner "r2 mid 0 3k\n"
    write_text $included "r1 top mid 1k\n.include inner.spice\n"
    kept_run first [divider $included]
    write_text $inner "r2 mid 0 1k\n"
    kept_run changed [divider $included]
} -result {1 0 0.5}

test sim-6.5 {another ngspice version is run again} -body {
    fresh_store
    kept_run first [divider $included]
    set saved [sim::version]
    set sim::ngspice_version "$saved (another build)"
    set result [kept_run other [divider $included]]
    set sim::ngspice_version $saved
    set result
} -result {1 0 0.75}

test sim-6.6 {a kept run whose standard output is missing is run again, never read} -body {
    fresh_store
    kept_run first [divider $included]
    foreach path [glob -directory $store */stdout] {file delete $path}
    kept_run again [divider $included]
} -result {1 0 0.75}

test sim-6.7 {a kept run whose output is cut short is run again, never read} -body {
    fresh_store
    kept_run first [divider $included]
    foreach path [glob -directory $store */stdout] {
        write_text $path [string range [read_text $path] 0 end-20]
    }
    kept_run again [divider $included]
} -result {1 0 0.75}

test sim-6.8 {a kept run whose output was changed at its full length is run again} -body {
    fresh_store
    kept_run first [divider $included]
    foreach path [glob -directory $store */stdout] {
        write_text $path [string map {vmid vmix} [read_text $path]]
    }
    kept_run again [divider $included]
} -result {1 0 0.75}

test sim-6.9 {a failed run is not kept} -body {
    fresh_store
    list [catch {kept_run bad "* bad\nr1 top\n.end\n"}] [llength [glob -nocomplain -directory $store *]]
} -result {1 0}

test sim-6.10 {a copy of the project finds the runs of the original, whose root its decks name} -body {
    fresh_store
    set copy [file join $root build test sim_copy project]
    set relative [string range $included [string length $root/] end]
    write_text [file join $copy $relative] [read_text $included]
    kept_run original [divider $included]
    set saved $sim::root
    set sim::root $copy
    set result [kept_run copy [divider [file join $copy $relative]]]
    set sim::root $saved
    set result
} -result {0 1 0.75}

test sim-6.11 {two equal jobs of one pool run ngspice once} -body {
    fresh_store
    set sim::store $store
    set sim::counts [dict create run 0 kept 0 command 0]
    set jobs [lmap name {one two} {list $name [file join $root build test sim_pool $name] [divider $included] 1 vmid}]
    set figures [pool::run $jobs 2]
    set sim::store ""
    list [dict get $sim::counts run] [dict get $sim::counts kept] [dict map {name values} $figures {format %.6g [dict get $values vmid]}]
} -result {1 1 {one 0.75 two 0.75}}

test sim-6.12 {without a store nothing is kept} -body {
    fresh_store
    set sim::counts [dict create run 0 kept 0 command 0]
    sim::run [file join $root build test sim_kept none] [divider $included] 1 vmid
    sim::run [file join $root build test sim_kept none] [divider $included] 1 vmid
    list [dict get $sim::counts run] [file exists $store]
} -result {2 0}

# The sizing's bench headers include models/pw2dn.spice by its whole path, so a file of the
# project includes another file of the project by a path that names the root
test sim-6.13 {a file of the project included by its whole path from another is part of the digest} -body {
    fresh_store
    set inner [file join [file dirname $included] inner_whole.spice]
    write_text $inner "r2 mid 0 3k\n"
    write_text $included "r1 top mid 1k\n.include \"$inner\"\n"
    set first [kept_run first [divider $included]]
    write_text $inner "r2 mid 0 1k\n"
    list $first [kept_run changed [divider $included]]
} -result {{1 0 0.75} {1 0 0.5}}

test sim-6.14 {a copy finds the runs of the original where its files include each other by whole paths} -body {
    fresh_store
    set copy [file join $root build test sim_copy_whole project]
    set inner [file join [file dirname $included] inner_whole.spice]
    write_text $inner "r2 mid 0 3k\n"
    write_text $included "r1 top mid 1k\n.include \"$inner\"\n"
    foreach path [list $included $inner] {
        set relative [string range $path [string length $root/] end]
        write_text [file join $copy $relative] [string map [list $root $copy] [read_text $path]]
    }
    kept_run original [divider $included]
    set saved $sim::root
    set sim::root $copy
    set result [kept_run copy [divider [file join $copy [string range $included [string length $root/] end]]]]
    set sim::root $saved
    set result
} -result {0 1 0.75}

test sim-6.15 {runs in two folders whose included files lie apart but hold the same text share one run} -body {
    fresh_store
    set other [file join [file dirname $included] elsewhere divider.spice]
    write_text $other [read_text $included]
    list [kept_run here [divider $included]] [kept_run there [divider $other]]
} -result {{1 0 0.75} {0 1 0.75}}

# With .param, the last line of a name stands, so a file included again after another changes the
# run although the deck's lines and the set of files are the same
test sim-6.16 {decks that include the same files in another order are run apart} -body {
    fresh_store
    set low [file join [file dirname $included] low.spice]
    set high [file join [file dirname $included] high.spice]
    write_text $low ".param rv=1k\n"
    write_text $high ".param rv=3k\n"
    set body "r1 top mid 1k\nr2 mid 0 {rv}\nv1 top 0 1.0\n.control\nop\nlet vmid = v(mid)\necho \"vmid = \$&vmid\"\n.endc\n.end\n"
    list [kept_run order_a "* order\n.include \"$low\"\n.include \"$high\"\n.include \"$low\"\n$body"] \
        [kept_run order_b "* order\n.include \"$low\"\n.include \"$high\"\n.include \"$high\"\n$body"]
} -result {{1 0 0.5} {1 0 0.75}}

test sim-6.17 {included files that differ in a comment line alone share one run, and a changed element line does not} -body {
    fresh_store
    set other [file join [file dirname $included] commented divider.spice]
    write_text $other "* The cells of another bench\n[read_text $included]"
    set changed [file join [file dirname $included] changed divider.spice]
    write_text $changed "r1 top mid 1k\nr2 mid 0 1k\n"
    list [kept_run plain [divider $included]] [kept_run commented [divider $other]] [kept_run changed [divider $changed]]
} -result {{1 0 0.75} {0 1 0.75} {1 0 0.5}}

cleanupTests
