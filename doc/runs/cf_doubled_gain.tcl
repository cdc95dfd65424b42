# Gain by Equation 2 of the PFGA paper at 1 kHz and about 102.5 mVpp out, with C_F as designed and
# doubled as the planted fault cf_doubled does, at every corner on the schematic with the sizes of
# sizing.tcl. Run with tclsh from the project's root.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach package {spec sizing step2 step3 step4 sim pool mismatch benches} {
    source [file join $root lib $package.tcl]
}
set spec [spec::read [file join $root specs spike.tcl]]
set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]
set core [mismatch::slurp [file join $root designs pfga_spike pfga_core.spice]]
set top [mismatch::slurp [file join $root designs pfga_spike pfga_spike.spice]]
set changes [sizing::device_sizes $sizes]
set cin [dict get $sizes cin_units]
set cf [dict get $sizes cf_units]
set copies [list [dict create label design core $changes units [list $cin $cf] vb [dict get $sizes vb]] \
    [dict create label doubled core $changes units [list $cin [expr {2 * $cf}]] vb [dict get $sizes vb]]]
set jobs {}
foreach corner [dict get $spec corners] {
    lappend jobs [list $corner [file join $root build runs cf_doubled_gain $corner] \
        [sizing::thd_deck [sizing::deck_header "gain with C_F doubled" $corner] $core $top $copies 1000 \
            [dict get $spec supply] [dict get $spec load] 0] 1 {}]
}
set figures [pool::run $jobs]
puts "| corner | gain (dB) | gain, C_F doubled (dB) |"
puts "|---|---|---|"
foreach corner [dict get $spec corners] {
    set row "| $corner |"
    foreach label {design doubled} {
        append row " [format %.2f [dict get [sizing::thd_figures [dict get $figures $corner] $label 1000 $corner] gain_db]] |"
    }
    puts $row
}
