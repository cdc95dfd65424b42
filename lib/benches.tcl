package provide fesgate::benches 1.0

namespace eval benches {}

# Testbench decks that signoff runs at every corner. Each names the top cell, feeds it from the
# corner's {vdd} and prints its figures as name = number.
proc benches::write {spec sizes folder} {
    set benches [file join $folder benches]
    file mkdir $benches
    set text [op $spec $sizes]
    set channel [open [file join $benches op.sp] w]
    puts -nonewline $channel $text
    close $channel
}

proc benches::op {spec sizes} {
    set name [dict get $spec name]
    set vb [dict get $sizes vb]
    set load [dict get $spec load]
    return [string map [list @NAME@ $name @VB@ $vb @LOAD@ $load] {* @NAME@ operating point at the corner's supply
* Written by fesgate views from the spec and sizing.tcl.
vdd vdd 0 {vdd}
vb vb 0 @VB@
vinp inp 0 0
xdut inp out vb vdd 0 @NAME@
cload out 0 @LOAD@

.control
op
let vout_mv = v(out) * 1000
let vout_offset_mv = abs(v(out) - v(vdd) / 2) * 1000
let idd_ua = -i(vdd) * 1e6
print vout_mv
print vout_offset_mv
print idd_ua
.endc
.end
}]
}
