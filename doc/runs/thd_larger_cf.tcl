# THD at 1 kHz and about 102.5 mVpp out with more units of C_F, at the V_B that keeps f_L near the
# step 4 ceiling, by the same search as sizing step 4 (hot corners, capacitors nominal and low, MN3
# and MN2 at 3 sigma). The other sizes are those of sizing.tcl. Run with tclsh from the project's
# root, as: tclsh doc/runs/thd_larger_cf.tcl 8 0.10 16 0.13

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach package {spec sizing step2 step3 step4 sim pool mismatch benches} {
    source [file join $root lib $package.tcl]
}
set spec [spec::read [file join $root specs spike.tcl]]
set base [sizing::read [file join $root designs pfga_spike sizing.tcl]]
set core [mismatch::slurp [file join $root designs pfga_spike pfga_core.spice]]
set top [mismatch::slurp [file join $root designs pfga_spike pfga_spike.spice]]
puts "| C_F units | V_B (V) | worst case THD (%) | case | worst hot f_L (Hz) | [join [sizing::hot_corners [dict get $spec corners]] { | }] |"
puts "|---|---|---|---|---|[string repeat ---| [llength [sizing::hot_corners [dict get $spec corners]]]]"
foreach {count vb} $argv {
    set sizes [dict merge $base [dict create cf_units $count cin_units [expr {[dict get $spec ratio] * $count}] vb $vb]]
    set design [sizing::thd_cases $spec $sizes $core $top [file join $root build runs thd_larger_cf $count]]
    foreach setting [dict get $design vbs] {
        lassign [dict get $design cases $setting worst] thd case
        set row "| $count | $setting | [format %.3f $thd] | $case | [format %.1f [dict get $design cases $setting hot_fl]] |"
        dict for {corner settings} [dict get $design corners] {
            append row " [format %.3f [dict get $settings $setting thd]] |"
        }
        puts $row
    }
}
