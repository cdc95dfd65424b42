package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {sim junction layout} {
    source [file join $root lib $package.tcl]
}
set cases [file join $root tests cases junction]

proc design_sizes {} {
    global root
    set channel [open [file join $root designs pfga_spike sizing.tcl] r]
    set sizes [regsub -all -line {^#.*$} [read $channel] ""]
    close $channel
    return $sizes
}

proc island_text {island} {
    return [list [format %.4f [dict get $island area]] [format %.4f [dict get $island perim]]]
}

# "within" where the measurement is inside fraction of the prediction, else both numbers
proc agreement {measured predicted fraction} {
    if {abs($measured - $predicted) <= $fraction * abs($predicted)} {
        return within
    }
    return "measured $measured, predicted [format %.4f $predicted]"
}

# Layout of sizes in folder, and the include that layout/pwell.py measures on it against the
# island that junction::island predicts
proc measured_island {sizes folder} {
    layout::build $::root $sizes pfga_spike $folder
    set measured [junction::read [file join $folder pfga_spike_pw2dn.spice]]
    set predicted [junction::island $sizes]
    return [list [dict get $measured pwell] [dict get $measured tie] [dict get $measured card] \
        [agreement [dict get $measured area] [dict get $predicted area] 0.005] \
        [agreement [dict get $measured perim] [dict get $predicted perim] 0.005]]
}

# ISLAND PREDICTION
test junction-1.1 {MN2 at 0.42/8 gives a 10.84 x 3.09 um p-well} -body {
    island_text [junction::island {mn2_w 0.42 mn2_l 8.0}]
} -result {33.4956 27.8600}

test junction-1.2 {MN2 at 1.0/2.0 gives a 4.84 x 3.67 um p-well} -body {
    island_text [junction::island {mn2_w 1.0 mn2_l 2.0}]
} -result {17.7628 17.0200}

test junction-1.3 {the island needs MN2's width and length} -body {
    junction::island {mn2_w 0.42}
} -returnCodes error -result {key "mn2_l" not known in dictionary}

# PREDICTION AGAINST THE MEASURED LAYOUT
test junction-2.1 {predicted island matches the p-well that layout/pwell.py measures on the design's layout} -body {
    set sizes [design_sizes]
    list [dict get $sizes pw_tie] [measured_island $sizes [file join $root build test junction_design]]
} -result {out {in out pw2dn within within}}

test junction-2.2 {predicted island matches the measured p-well with MN2 short at 0.42/2.0} -body {
    set sizes [dict merge [design_sizes] {mn2_w 0.42 mn2_l 2.0}]
    measured_island $sizes [file join $root build test junction_short]
} -result {in out pw2dn within within}

# READING THE INCLUDE
test junction-3.1 {the include of a layout is read with its nets, card and island} -body {
    set junction [junction::read [file join $cases good.spice]]
    list [dict get $junction pwell] [dict get $junction tie] [dict get $junction card] \
        [dict get $junction area] [dict get $junction perim] [dict get $junction leak] [dict get $junction line]
} -result {in out pw2dn 33.496 27.860 {{pw2dn_leak}} {xpw2dn xdut.in out pw2dn area=33.496 perim=27.860 leak={pw2dn_leak}}}

test junction-3.2 {a leakage factor on the line is read} -body {
    set junction [junction::read [file join $cases leak.spice]]
    list [dict get $junction tie] [dict get $junction leak]
} -result {vdd 3}

test junction-3.3 {a missing include fails} -body {
    junction::read [file join $cases missing.spice]
} -returnCodes error -result "junction: cannot read [file join $cases missing.spice]"

test junction-3.4 {two element lines fail} -body {
    junction::read [file join $cases two_lines.spice]
} -returnCodes error -result "junction: [file join $cases two_lines.spice] holds 2 element lines, not one"

test junction-3.5 {comments alone fail} -body {
    junction::read [file join $cases no_line.spice]
} -returnCodes error -result "junction: [file join $cases no_line.spice] holds 0 element lines, not one"

test junction-3.6 {a garbled area fails with the line} -body {
    junction::read [file join $cases garbled.spice]
} -returnCodes error -result "junction: cannot read the line 'xpw2dn xdut.in out pw2dn area=33.4x96 perim=27.860' of [file join $cases garbled.spice]"

test junction-3.7 {a card that is neither pw2dn card fails} -body {
    junction::read [file join $cases unknown_card.spice]
} -returnCodes error -result "junction: card 'pwdn' in [file join $cases unknown_card.spice] is not one of pw2dn, pw2dn_pfet_20v0"

test junction-3.8 {a zero area fails} -body {
    junction::read [file join $cases zero_area.spice]
} -returnCodes error -result "junction: the island in [file join $cases zero_area.spice] has no area or edge"

# ELEMENT LINES
set island {area 33.4956 perim 27.86}

test junction-3.9 {a leakage that is neither a number nor the corner's parameter fails with the line} -body {
    junction::read [file join $cases garbled_leak.spice]
} -returnCodes error -result "junction: cannot read the line 'xpw2dn xdut.in out pw2dn area=33.496 perim=27.860 leak={leak}' of [file join $cases garbled_leak.spice]"

test junction-4.1 {leak 1 writes no leak=, either as 1 or 1.0} -body {
    list [junction::line xpw2dn in out $island] [junction::line xpw2dn in out $island pw2dn 1.0]
} -result {{xpw2dn in out pw2dn area=33.496 perim=27.860} {xpw2dn in out pw2dn area=33.496 perim=27.860}}

test junction-4.2 {leak 3 on pw2dn is written} -body {
    junction::line xpw_a pw_a vdd $island pw2dn 3
} -result {xpw_a pw_a vdd pw2dn area=33.496 perim=27.860 leak=3}

test junction-4.3 {the bound card at leak 1 is written without leak=} -body {
    junction::line xpw2dn in out $island pw2dn_pfet_20v0 1
} -result {xpw2dn in out pw2dn_pfet_20v0 area=33.496 perim=27.860}

test junction-4.4 {a leakage factor on the bound card fails} -body {
    junction::line xpw2dn in out $island pw2dn_pfet_20v0 3
} -returnCodes error -result {junction: only the card pw2dn takes a leakage factor}

test junction-4.5 {an unknown card fails} -body {
    junction::line xpw2dn in out $island pwdn
} -returnCodes error -result {junction: card 'pwdn' is not one of pw2dn, pw2dn_pfet_20v0}

test junction-4.6 {the include's junction is written inside the top cell without xdut} -body {
    list [junction::inside [junction::read [file join $cases good.spice]]] \
        [junction::inside [junction::read [file join $cases leak.spice]]]
} -result {{xpw2dn in out pw2dn area=33.496 perim=27.860 leak={pw2dn_leak}} {xpw2dn in vdd pw2dn area=33.496 perim=27.860 leak=3}}

test junction-4.7 {the corner's parameter is written as the leakage, and a word that is neither fails} -body {
    list [junction::line xpw2dn in out $island pw2dn {{pw2dn_leak}}] \
        [catch {junction::line xpw2dn in out $island pw2dn three} message] $message \
        [catch {junction::line xpw2dn in out $island pw2dn_pfet_20v0 {{pw2dn_leak}}} message] $message
} -result {{xpw2dn in out pw2dn area=33.496 perim=27.860 leak={pw2dn_leak}} 1 {junction: leakage factor 'three' is neither a number nor {pw2dn_leak}} 1 {junction: only the card pw2dn takes a leakage factor}}

# INSERTION IN A NETLIST
set core_first {* two cells
.subckt pfga_core in out vb vdd vss
XMN2 vdd out in in sky130_fd_pr__nfet_01v8_lvt L=8.0 W=0.42 nf=1
.ends
.subckt pfga_spike inp out vb vdd vss
XCORE in out vb vdd vss pfga_core
.ends
}
set top_first {* two cells
.subckt pfga_spike inp out vb vdd vss
XCORE in out vb vdd vss pfga_core
.ends
.subckt pfga_core in out vb vdd vss
XMN2 vdd out in in sky130_fd_pr__nfet_01v8_lvt L=8.0 W=0.42 nf=1
.ends
}

test junction-5.1 {the element goes before the .ends of the named cell when it comes first} -body {
    junction::insert $core_first pfga_core "xpw2dn in out pw2dn area=1.000 perim=4.000"
} -result {* two cells
.subckt pfga_core in out vb vdd vss
XMN2 vdd out in in sky130_fd_pr__nfet_01v8_lvt L=8.0 W=0.42 nf=1
xpw2dn in out pw2dn area=1.000 perim=4.000
.ends
.subckt pfga_spike inp out vb vdd vss
XCORE in out vb vdd vss pfga_core
.ends
}

test junction-5.2 {the element goes before the .ends of the named cell when it comes second} -body {
    junction::insert $top_first pfga_core "xpw2dn in out pw2dn area=1.000 perim=4.000"
} -result {* two cells
.subckt pfga_spike inp out vb vdd vss
XCORE in out vb vdd vss pfga_core
.ends
.subckt pfga_core in out vb vdd vss
XMN2 vdd out in in sky130_fd_pr__nfet_01v8_lvt L=8.0 W=0.42 nf=1
xpw2dn in out pw2dn area=1.000 perim=4.000
.ends
}

test junction-5.3 {the top cell takes the element in either order} -body {
    list [regexp {XCORE [^\n]*\nxpw2dn\n\.ends} [junction::insert $core_first pfga_spike xpw2dn]] \
        [regexp {XCORE [^\n]*\nxpw2dn\n\.ends} [junction::insert $top_first pfga_spike xpw2dn]] \
        [regexp -all xpw2dn [junction::insert $top_first pfga_spike xpw2dn]]
} -result {1 1 1}

test junction-5.4 {a name that only begins a cell's name is not that cell} -body {
    junction::insert $core_first pfga xpw2dn
} -returnCodes error -result {junction: the netlist has no .subckt pfga}

test junction-5.5 {a netlist without the cell fails} -body {
    junction::insert $core_first pfga_top xpw2dn
} -returnCodes error -result {junction: the netlist has no .subckt pfga_top}

test junction-5.6 {a cell with no .ends fails} -body {
    junction::insert ".subckt pfga_core in out vb vdd vss\nXMN2 vdd out in in nfet\n" pfga_core xpw2dn
} -returnCodes error -result {junction: .subckt pfga_core has no .ends}

# INCLUDE PATH
test junction-6.1 {FESGATE_PW2DN names the include} -setup {
    set saved [array get env FESGATE_PW2DN]
    set env(FESGATE_PW2DN) /tmp/other_pw2dn.spice
} -body {
    junction::include_path pfga_spike
} -cleanup {
    unset -nocomplain env(FESGATE_PW2DN)
    array set env $saved
} -result /tmp/other_pw2dn.spice

test junction-6.2 {without FESGATE_PW2DN the include is the layout's own under build} -setup {
    set saved [array get env FESGATE_PW2DN]
    unset -nocomplain env(FESGATE_PW2DN)
} -body {
    junction::include_path pfga_spike
} -cleanup {
    array set env $saved
} -result [file join $root build pfga_spike pfga_spike_pw2dn.spice]

test junction-6.3 {an empty FESGATE_PW2DN is not taken} -setup {
    set saved [array get env FESGATE_PW2DN]
    set env(FESGATE_PW2DN) ""
} -body {
    junction::include_path amp
} -cleanup {
    unset -nocomplain env(FESGATE_PW2DN)
    array set env $saved
} -result [file join $root build amp amp_pw2dn.spice]

# MODEL FILES
test junction-7.1 {both cards are included from models} -body {
    list [lmap path [junction::models] {file exists $path}] \
        [regexp -all -line {^\.include "[^"]*/models/pw2dn(_pfet_20v0)?\.spice"$} [junction::model_lines]]
} -result {{1 1} 2}

# THE CORNER'S LEAKAGE
proc with_leak {value script} {
    set saved [array get ::env SIGNOFF_PW2DN_LEAK]
    if {$value eq ""} {
        unset -nocomplain ::env(SIGNOFF_PW2DN_LEAK)
    } else {
        set ::env(SIGNOFF_PW2DN_LEAK) $value
    }
    set code [catch {uplevel 1 $script} result]
    unset -nocomplain ::env(SIGNOFF_PW2DN_LEAK)
    array set ::env $saved
    return -code $code $result
}

test junction-9.1 {without a corner's leakage the header is used as it is} -body {
    with_leak "" {junction::corner_header /some/header.spice [file join $root build test]}
} -result /some/header.spice

test junction-9.2 {a corner's leakage is stated again after the header} -body {
    set folder [file join $root build test corner_header]
    file mkdir $folder
    set path [with_leak 3 {junction::corner_header /some/header.spice $folder}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [file tail $path] $text
} -result {corner_header.spice {.include "/some/header.spice"
.param pw2dn_leak=3
}}

test junction-9.3 {a corner's leakage that is a word, zero or negative fails} -body {
    lmap value {three 0 -3} {
        list [catch {with_leak $value {junction::corner_header /some/header.spice [file join $root build test]}} message] $message
    }
} -result {{1 {junction: SIGNOFF_PW2DN_LEAK is 'three', not a positive number}} {1 {junction: SIGNOFF_PW2DN_LEAK is '0', not a positive number}} {1 {junction: SIGNOFF_PW2DN_LEAK is '-3', not a positive number}}}

# The reverse current of the design's island at 85 C with pw2dn_leak stated in three orders: the
# corner's value before models/pw2dn.spice alone, as in a command bench's header, then again
# after it, as junction::corner_header writes and as signoff repeats a corner's parameters at the
# end of a deck bench. ngspice takes the last .param of a name.
proc leak_current {before after} {
    set deck "* which pw2dn_leak stands\n[sim::model_lines tt].temp 85\n.options gmin=$sim::gmin\n$before\n[junction::model_lines]"
    append deck "xpw2dn in c pw2dn area=33.496 perim=27.860 leak={pw2dn_leak}\n"
    append deck "vin in 0 0.5\nvc c 0 1.1\n$after\n.control\nop\nprint -i(vc)\n.endc\n.end\n"
    set folder [file join $::root build test leak_order]
    set path [sim::prepare $folder $deck 1]
    set text [exec ngspice -b $path 2>@1]
    if {![regexp {=\s*(\S+)} [lindex [regexp -all -inline -line {^-i\(vc\) = \S+$} $text] end] -> current]} {
        error "no current in: $text"
    }
    return $current
}

test junction-9.4 {the corner's leakage stands only where it comes after models/pw2dn.spice} -body {
    set default [leak_current "" ""]
    set header [leak_current ".param pw2dn_leak=3" ""]
    set restated [leak_current ".param pw2dn_leak=3" ".param pw2dn_leak=3"]
    list [expr {$default > 1e-14}] [format %.4f [expr {$header / $default}]] [format %.4f [expr {$restated / $default}]]
} -result {1 1.0000 3.0000}

# CHECK AGAINST SIZING.TCL
# MN2 at 0.42/8 um predicts 33.4956 um2 and 27.86 um, so 1 % is 0.335 um2 and 0.279 um
proc measured {tie area perim {pwell in} {leak {{pw2dn_leak}}}} {
    return [dict create pwell $pwell tie $tie card pw2dn area $area perim $perim leak $leak]
}
set check_sizes {mn2_w 0.42 mn2_l 8.0 pw_tie out}

test junction-8.1 {a measurement that matches sizing.tcl has no problem} -body {
    junction::check $check_sizes [measured out 33.496 27.860]
} -result {}

test junction-8.2 {a deep n-well on another net than sizing.tcl's is a problem} -body {
    junction::check $check_sizes [measured vdd 33.496 27.860]
} -result {{the deep n-well is tied to vdd, but sizing.tcl ties it to out}}

test junction-8.3 {an area just past 1 % either way is a problem, just inside is not} -body {
    lmap area {33.870 33.160 33.800 33.200} {llength [junction::check $check_sizes [measured out $area 27.860]]}
} -result {1 1 0 0}

test junction-8.4 {an edge just past 1 % either way is a problem, just inside is not} -body {
    lmap perim {28.145 27.575 28.130 27.590} {llength [junction::check $check_sizes [measured out 33.496 $perim]]}
} -result {1 1 0 0}

test junction-8.5 {a p-well on another net than in is a problem} -body {
    junction::check $check_sizes [measured out 33.496 27.860 vss]
} -result {{the p-well is net vss, not in}}

test junction-8.6 {the layout with the planted fault pw_tie_vdd fails the check} -body {
    set folder [file join $root build test junction_fault]
    file delete -force $folder
    file mkdir $folder
    set copy [file join $folder project]
    file mkdir $copy
    foreach part {bin lib layout models designs specs tests} {
        file copy [file join $root $part] [file join $copy $part]
    }
    exec patch -s -d $copy -p1 -i [file join $root tests faults pw_tie_vdd.patch]
    set sizes [design_sizes]
    exec tclsh [file join $copy bin fesgate] layout [file join $copy specs spike.tcl]
    junction::check $sizes [junction::read [file join $copy build pfga_spike pfga_spike_pw2dn.spice]]
} -result {{the deep n-well is tied to vdd, but sizing.tcl ties it to out}}

test junction-8.7 {an include whose leakage is a fixed factor, 1 or 3, is a problem} -body {
    list [junction::check $check_sizes [measured out 33.496 27.860 in 1]] \
        [junction::check $check_sizes [measured out 33.496 27.860 in 3]]
} -result {{{the junction's leakage is 1, not the corner's {pw2dn_leak}}} {{the junction's leakage is 3, not the corner's {pw2dn_leak}}}}

# At schematic level `fesgate views` writes the include from the sizes. By hand, MN2 at 0.42/8 gives
# the 10.84 x 3.09 um p-well of junction-1.1: 33.496 um2 and 27.860 um of edge.
proc estimated {sizes} {
    set path [file join $::root build test junction_estimate pfga_trial_pw2dn.spice]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [junction::estimate $sizes pfga_trial]
    close $channel
    return [junction::read $path]
}

test junction-10.1 {the estimate reads back as the layout's include would, with the hand-worked island} -body {
    set read [estimated $check_sizes]
    list [dict get $read pwell] [dict get $read tie] [dict get $read card] [dict get $read area] \
        [dict get $read perim] [dict get $read leak] [junction::check $check_sizes $read]
} -result {in out pw2dn 33.496 27.860 {{pw2dn_leak}} {}}

test junction-10.2 {the estimate ties the deep n-well as the sizes do} -body {
    dict get [estimated {mn2_w 0.42 mn2_l 8.0 pw_tie vdd}] tie
} -result vdd

test junction-10.3 {a tie that is no net of the design, or missing sizes, is refused} -body {
    list [catch {junction::estimate {mn2_w 0.42 mn2_l 8.0 pw_tie vss} pfga_trial} message] $message \
        [catch {junction::estimate {mn2_l 8.0 pw_tie out} pfga_trial}] \
        [catch {junction::estimate {mn2_w 0.42 mn2_l 8.0} pfga_trial}]
} -result {1 {junction: pw_tie 'vss' is not one of vdd, out} 1 1}

cleanupTests
