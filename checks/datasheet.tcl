#!/usr/bin/env tclsh
# Usage: datasheet.tcl COMMITTED BUILT, the folders that hold datasheet.md and plots/

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib datasheet.tcl]

if {[llength $argv] != 2} {
    puts stderr "datasheet: usage: datasheet.tcl COMMITTED BUILT"
    exit 1
}
lassign $argv committed built
if {[catch {datasheet::compare $committed $built} problems]} {
    puts stderr $problems
    exit 1
}
if {[llength $problems] > 0} {
    foreach problem $problems {
        puts stderr "datasheet: $problem"
    }
    puts stderr "datasheet: the datasheet built from this signoff run differs from the one in $committed; `make update-datasheet` after a signoff run rewrites it"
    exit 1
}
puts "datasheet: the datasheet built from this signoff run matches the one in $committed"
