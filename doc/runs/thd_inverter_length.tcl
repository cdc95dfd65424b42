# THD at 1 kHz and about 102.5 mVpp out against the inverter's length, at the hot corners, on the
# schematic with the buffer, V_B and capacitors of the step 3 design. MP1 keeps W/L = 0.42, and MN1
# has the width that sizing step 2 takes at each length. Run with tclsh from the project's root.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach package {spec sizing step2 step3 step4 sim pool mismatch benches} {
    source [file join $root lib $package.tcl]
}
set spec [spec::read [file join $root specs spike.tcl]]
set core [mismatch::slurp [file join $root designs pfga_spike pfga_core.spice]]
set top [mismatch::slurp [file join $root designs pfga_spike pfga_spike.spice]]
set buffer {mn2 {0.42 8.0} mn3 {0.42 8.0} mp2 {0.42 20.0}}

set copies {}
foreach {length width} {1.0 0.5 4.0 1.0 8.0 1.5} {
    set changes [dict merge $buffer [dict create mn1 [list $width $length] mp1 [list [expr {0.42 * $length}] $length]]]
    lappend copies [dict create label l[string map {. p} $length] core $changes units {10 1} vb 0.02]
}
set jobs {}
foreach corner {ff_85 fs_85 sf_85} {
    lappend jobs [list $corner [file join $root build runs thd_inverter_length $corner] \
        [sizing::thd_deck [sizing::deck_header "THD against the inverter length" $corner] $core $top $copies 1000 \
            [dict get $spec supply] [dict get $spec load] 1] 1 {}]
}
set figures [pool::run $jobs]
puts "| inverter L (um) | MN1 W (um) | ff_85 THD (%) | fs_85 THD (%) | sf_85 THD (%) |"
puts "|---|---|---|---|---|"
foreach copy $copies {
    set label [dict get $copy label]
    lassign [dict get $copy core mn1] width length
    set row "| $length | $width |"
    foreach corner {ff_85 fs_85 sf_85} {
        set values [sizing::thd_figures [dict get $figures $corner] $label 1000 $corner]
        append row " [format %.3f [dict get $values thd]] at f_L [format %.1f [dict get $figures $corner ${label}_fl]] Hz |"
    }
    puts $row
}
