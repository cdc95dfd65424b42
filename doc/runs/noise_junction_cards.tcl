# Input-referred noise from 300 to 7000 Hz on the schematic with the sizes of sizing.tcl, with MN2's
# p-well junction at the card of record and at the pfet_20v0 card, its deep n-well tied to out and
# to vdd, at tt_27 and the hot corners. Run with tclsh from the project's root.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach package {spec junction sizing step2 step3 step4 sim pool mismatch} {
    source [file join $root lib $package.tcl]
}
set spec [spec::read [file join $root specs spike.tcl]]
set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]
set top [mismatch::slurp [file join $root designs pfga_spike pfga_spike.spice]]
lassign [dict get $spec band] low high
set corners {tt_27 ff_85 fs_85 sf_85}
set cases {}
foreach card {pw2dn pw2dn_pfet_20v0} {
    foreach tie {out vdd} {
        lappend cases [list $card $tie]
    }
}

set jobs {}
foreach corner $corners {
    foreach case $cases {
        lassign $case card tie
        set deck [sizing::deck_header "noise with the p-well junction at $card tied to $tie" $corner]
        append deck "$top\nxdut inp out vb vdd 0 pfga_spike\ncload out 0 [dict get $spec load]\n"
        append deck "vdd vdd 0 [dict get $spec supply]\nvb vb 0 [dict get $sizes vb]\nvinp inp 0 dc 0 ac 1\n"
        append deck [junction::line xpw xdut.in $tie [junction::island $sizes] $card 1]\n
        append deck ".control\nop\nlet value = v(out)\necho \"vout = \$&value\"\n"
        append deck "let value = -@d.xpw.dpw2dn\[id\]\necho \"i_pw = \$&value\"\n"
        append deck "noise v(out) vinp dec 20 $low $high\nlet value = inoise_total\necho \"noise = \$&value\"\n.endc\n.end\n"
        lappend jobs [list $corner/$card/$tie [file join $root build runs noise_junction_cards $corner $card $tie] \
            $deck [dict get $spec seed] {vout i_pw noise}]
    }
}
set figures [pool::run $jobs]

puts "| corner | [join [lmap case $cases {expr {"[lindex $case 0] to [lindex $case 1]"}}] { | }] |"
puts "|---|[string repeat ---| [llength $cases]]"
foreach corner $corners {
    set row "| $corner |"
    foreach case $cases {
        lassign $case card tie
        set values [dict get $figures $corner/$card/$tie]
        append row " [format %.2f [expr {1e6 * [dict get $values noise]}]] uVrms, [format %.3g [dict get $values i_pw]] A, Vout [format %.0f [expr {1000 * [dict get $values vout]}]] mV |"
    }
    puts $row
}
