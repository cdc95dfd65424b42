# A failing test listed in tests/misses with its reason is printed as a miss and does not fail
# the run, so that a known weakness stays visible without blocking CI.

set here [file dirname [file normalize [info script]]]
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

set passed 0
set failed 0
set skipped 0
set unlisted {}
set seen {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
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
