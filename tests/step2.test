package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec sizing step2 sim vtc} {
    source [file join $root lib $package.tcl]
}

# NETLIST AT ANOTHER WIDTH
set core {.subckt pfga_core in out vb vdd vss
XMN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=1.0 W=3.0 nf=1
XMP1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=0.42 nf=1
.ends
}

test step2-1.1 {only MN1 changes width, under a name of its own} -body {
    set text [sizing::core_at_width $core 1.5]
    list [regexp {\.subckt pfga_core_w1p5 in} $text] [regexp {XMN1 [^\n]* W=1.5 } $text] [regexp {XMP1 [^\n]* W=0.42 } $text]
} -result {1 1 1}

test step2-1.3 {the long variant doubles MN1's length at that width, under a name of its own} -body {
    set text [sizing::core_at_width $core 1.5 1]
    list [regexp {\.subckt pfga_core_w1p5_long in} $text] [regexp {XMN1 [^\n]* L=2.0 W=1.5 } $text] [regexp {XMP1 [^\n]* L=1.0 W=0.42 } $text]
} -result {1 1 1}

test step2-1.2 {a core without MN1 is an error} -body {
    sizing::core_at_width [string map {XMN1 XMN9} $core] 1.5
} -returnCodes error -result "sizing: the pfga_core netlist has no XMN1 with L= and W="

# CHOICE OF WIDTH
# Worst offsets of 79.5, 74 and 76 mV: the least is 74 mV at 3 um, and 2 um lies past the 5 mV band.
proc result {offsets} {
    set result [dict create]
    foreach {width hot cold} $offsets {
        dict set result $width hot vout [expr {0.6 + $hot}]
        dict set result $width cold vout [expr {0.6 - $cold}]
    }
    return $result
}

test step2-2.1 {the worst corner counts, in either order} -body {
    list [lindex [sizing::choose_width [result {2.0 0.0795 0.01 3.0 0.074 0.01 4.0 0.01 0.076}] 1.2] 0] \
        [lindex [sizing::choose_width [result {2.0 0.01 0.0795 3.0 0.01 0.074 4.0 0.076 0.01}] 1.2] 0]
} -result {3.0 3.0}

test step2-2.2 {a narrower width within 5 mV of the least is taken} -body {
    lindex [sizing::choose_width [result {2.0 0.0789 0.0 3.0 0.074 0.0}] 1.2] 0
} -result 2.0

test step2-2.3 {a narrower width just past 5 mV is not} -body {
    lindex [sizing::choose_width [result {2.0 0.0791 0.0 3.0 0.074 0.0}] 1.2] 0
} -result 3.0

# WIDTH REPORT
# Every width at two corners, with Vout and Vout at twice MN1's length as given
proc sweep {points} {
    set result [dict create]
    foreach {width corner vout long} $points {
        dict set result $width $corner [dict create vout $vout vm 0.55 vout_long $long \
            vout_open 0.62 vin_open 0.57 open_refused ""]
    }
    return $result
}

proc report {result chosen} {
    set worst [dict create]
    foreach width [dict keys $result] {
        dict set worst $width 0.1
    }
    return [sizing::width_report $result $chosen $worst 1.2]
}

# The cells of one corner's row in the table under the header that starts with header
proc row {text header corner} {
    set lines [split $text \n]
    set start [lsearch -glob $lines "$header*"]
    foreach line [lrange $lines [expr {$start + 2}] end] {
        if {![string match |* $line]} break
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq $corner} {return $cells}
    }
    return ""
}

set widths [sweep {0.5 tt_27 0.65 0.62 0.5 ff_85 0.70 0.76 0.84 tt_27 0.65 0.62 0.84 ff_85 0.70 0.76
    1.0 tt_27 0.64 0.62 1.0 ff_85 0.69 0.76}]

test step2-4.1 {the report gives half the width as the reason for the doubled length only where it lies below 0.42 um} -body {
    lmap chosen {0.5 0.84 1.0} {
        string match "*since half the width would lie below the kit's lvt minimum of 0.42 um*" [report $widths $chosen]
    }
} -result {1 0 0}

# By hand at 0.5 um: tt_27 moves from 650 to 620 mV, 50 mV off VDD/2, and ff_85 from 700 to 760 mV,
# 160 mV off, which the bias row catches
test step2-4.2 {the shift at 2L is Vout at 2L less Vout, with its sign, at each corner} -body {
    set text [report $widths 0.5]
    list [row $text "| corner | Vout (mV) | shift" tt_27] [row $text "| corner | Vout (mV) | shift" ff_85]
} -result {{tt_27 650.0 -30.0 100.0 no} {ff_85 700.0 +60.0 50.0 yes}}

# SIZING FILE
test step2-3.1 {one value of sizing.tcl is rewritten and the rest kept} -body {
    set path [file join $root build test step2 sizing.tcl]
    file mkdir [file dirname $path]
    file copy -force [file join $root designs pfga_spike sizing.tcl] $path
    set committed [sizing::read $path]
    sizing::set_value $path mn1_w 2.5
    set sizes [sizing::read $path]
    list [dict get $sizes mn1_w] [expr {[dict remove $sizes mn1_w] eq [dict remove $committed mn1_w]}]
} -result {2.5 1}

test step2-3.2 {a key that is not there is an error} -body {
    sizing::set_value [file join $root build test step2 sizing.tcl] mn7_w 4.0
} -returnCodes error -match glob -result "sizing: key 'mn7_w' is missing from *sizing.tcl"

# DOUBLED LENGTH PAST THE BINS
# The lvt bins end at 20 um, so MN1 at 10 um doubles inside them and at 10.5 um past them
test step2-5.1 {MN1 doubled to 20 um lies in the bins, and doubled to 21 um does not} -body {
    list [sizing::doubled_in_bins [string map {L=1.0 L=10.0} $core]] [sizing::doubled_in_bins [string map {L=1.0 L=10.5} $core]]
} -result {1 0}

test step2-5.2 {past the bins the width sweep holds no doubled copy, and inside them one for every width} -body {
    list [regexp -all {_long } [sizing::inverter_deck tt_27 [string map {L=1.0 L=16.0} $core] {1.0 2.0} 0.05 1.2]] \
        [regexp -all {\.subckt pfga_core_w[0-9p]+_long } [sizing::inverter_deck tt_27 $core {1.0 2.0} 0.05 1.2]]
} -result {0 2}

test step2-5.3 {without a doubled copy the report says why and gives no shift, and keeps the points with MN3 off} -body {
    set text [report [sweep {0.5 tt_27 0.65 {} 0.5 ff_85 0.70 {}}] 0.5]
    list [string match "*past the longest lvt bin of 20.0 um, so its shift is not simulated*" $text] \
        [string match "*shift at 2L*" $text] [llength [row $text "| corner | Vin (mV)" ff_85]]
} -result {1 0 5}

cleanupTests
