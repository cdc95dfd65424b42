# Steps 1 and 2 of fesgate size; figures to read, not a test.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec sizing step2 sim pool vtc gmid} {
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

# Step 2 with all workers only, since one worker would take several minutes
set channel [open [file join $root designs pfga_spike pfga_core.spice] r]
set core [read $channel]
close $channel
set ::env(FESGATE_JOBS) $all
set start [clock milliseconds]
sizing::width_sweep $spec $sizes $core [file join $root build bench step2]
puts "step 2: [expr {2 * $processes}] ngspice processes, [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s with $all workers"
