# A failing test listed in tests/misses with its reason is printed as a miss and does not fail
# the run, so that a known weakness stays visible without blocking CI.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] lib pool.tcl]

set misses [dict create]
set listed [file join $here misses]
if {[file exists $listed]} {
    set channel [open $listed r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> test reason]} {
            puts stderr "tests/misses: cannot read line '$line'"
            exit 1
        }
        dict set misses $test $reason
    }
    close $channel
}

# FILES OVER THE CORES
# One tclsh a file, as many at once as pool::workers gives. Each file's output is printed whole,
# in the order of the file names, as soon as it and every file before it have ended.
# The files write under build/, which is made first: tcltest warns of a folder that appears in
# the working folder while one file runs, and with the files over the cores another file may make it.
file mkdir [file join [file dirname $here] build]
set files [lsort [glob -directory $here *.test]]
set outputs [dict create]
set printed 0

proc start_file {job} {
    lassign $job key file
    if {[catch {open "|[list [info nameofexecutable] $file 2>@1]" r} pipe]} {
        dict set pool::results $key [list 1 "cannot start $file: $pipe"]
        return
    }
    fconfigure $pipe -blocking 0
    incr pool::running
    set pool::output($pipe) ""
    fileevent $pipe readable [list end_file $pipe $key]
}

proc end_file {pipe key} {
    append pool::output($pipe) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    dict set ::outputs $key [string trimright $pool::output($pipe) \n]
    unset pool::output($pipe)
    dict set pool::results $key [list 0 {}]
    while {$::printed < [llength $::files] && [dict exists $::outputs [lindex $::files $::printed]]} {
        puts [dict get $::outputs [lindex $::files $::printed]]
        flush stdout
        incr ::printed
    }
    incr pool::running -1
}

pool::drive [lmap file $files {list $file $file}] "" start_file

# COUNTS
set passed 0
set failed 0
set skipped 0
set unlisted {}
set seen {}
foreach file $files {
    set output [dict get $outputs $file]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, counted as a failure"
        incr failed
        lappend unlisted [file tail $file]
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        lappend seen $test
        if {![dict exists $misses $test]} {
            lappend unlisted $test
        }
    }
}

foreach test [dict keys $misses] {
    if {$test in $seen} {
        puts "miss: $test: [dict get $misses $test]"
    } else {
        puts "listed miss $test now passes: take it off tests/misses"
        lappend unlisted $test
    }
}
puts "$passed passed, $failed failed, $skipped skipped"
if {[llength $unlisted] > 0} {
    puts "failures not listed as misses: [join $unlisted {, }]"
    exit 1
}
