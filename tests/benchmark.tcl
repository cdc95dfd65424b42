# Step 1 of fesgate size with one worker and with all of them; a figure to read, not a test.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec sizing sim pool gmid} {
    source [file join $root lib $package.tcl]
}
set spec [spec::read [file join $root specs spike.tcl]]
set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]
set all [pool::workers]
set processes [llength [dict get $spec corners]]

set times {}
foreach count [list 1 $all] {
    set ::env(FESGATE_JOBS) $count
    set start [clock milliseconds]
    gmid::sweep $spec $sizes [file join $root build bench step1_$count]
    lappend times [expr {([clock milliseconds] - $start) / 1000.0}]
}
lassign $times serial parallel
puts "step 1: $processes ngspice processes"
puts "step 1: [format %.1f $serial] s with 1 worker, [format %.1f $parallel] s with $all workers, ratio [format %.2f [expr {$serial / $parallel}]]"
