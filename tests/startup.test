package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {vtc startup} {
    source [file join $root lib $package.tcl]
}
set cases [file join $root tests cases vtc]
set env(FESGATE_PW2DN) [file join $root tests cases junction good.spice]

# The extracted pfga_spike that signoff gave the startup bench at tt_27, with parasitics "c" and "rc"
set extracted [file join $root tests fixtures pfga_spike_extracted.spice]
set extracted_rc [file join $root tests fixtures pfga_spike_extracted_rc.spice]

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc changed_lines {old new} {
    set changed {}
    foreach before [split $old \n] after [split $new \n] {
        if {$before ne $after} {
            lappend changed $after
        }
    }
    return $changed
}

# EXPOSING NODE IN
test startup-1.1 {the extracted cell gains in as its last port and nothing else changes} -body {
    set text [contents $extracted]
    changed_lines $text [startup::expose $text pfga_spike]
} -result {{.subckt pfga_spike inp out vb vdd vss in}}

test startup-1.2 {in the schematic netlist only pfga_spike gains in, beside pfga_core that has it} -body {
    set text [contents [file join $root designs pfga_spike pfga_spike.spice]]
    changed_lines $text [startup::expose $text pfga_spike]
} -result {{.subckt pfga_spike inp out vb vdd vss in}}

test startup-1.5 {in the RC-extracted cell only the header changes, and in stays one piece of its net} -body {
    set text [contents $extracted_rc]
    changed_lines $text [startup::expose $text pfga_spike]
} -result {{.subckt pfga_spike inp out vb vdd vss in}}

test startup-1.6 {a cell where no element connects to node in is an error} -body {
    startup::expose [string map {" in " " in__label3xt99 "} [contents $extracted_rc]] pfga_spike
} -returnCodes error -result "startup: no element of pfga_spike connects to node in"

test startup-1.7 {the pieces of a net are that net, and a longer name is not} -body {
    lmap node {in in__label3xt6 inp__label4xn14 inp out__label0xt2 input} {startup::net $node}
} -result {in in inp inp out input}

# JOINING THE PIECES OF NODE IN
# The fixture's net in has 36 wiring resistors between its own pieces (Rw56 to Rw91) and no
# capacitor between two of them
test startup-4.1 {in the RC-extracted cell the pieces of in become one node and their 36 resistors go} -body {
    set text [contents $extracted_rc]
    set merged [startup::merge $text pfga_spike in]
    set kept [lmap line [split $text \n] {
        if {[regexp {^Rw([0-9]+) } $line -> number] && $number >= 56 && $number <= 91} continue
        regsub -all {\min__\S+} $line in
    }]
    list [regexp -all {in__} $merged] [expr {[join $kept \n] eq $merged}]
} -result {0 1}

test startup-4.2 {a resistor from a piece of in to another net stays, joined to in} -body {
    startup::merge ".subckt pfga_spike inp out vb vdd vss\nR1 in__a in 0.5\nR2 in__a out 10\nC1 in__a in__b 1e-15\nC2 in__b vss 2e-15\n.ends" pfga_spike in
} -result ".subckt pfga_spike inp out vb vdd vss\nR2 in out 10\nC2 in vss 2e-15\n.ends"

test startup-4.3 {the cell extracted without resistance is left as it was} -body {
    set text [contents $extracted]
    expr {[startup::merge $text pfga_spike in] eq $text}
} -result 1

test startup-1.3 {a netlist without the cell is an error} -body {
    startup::expose [contents $extracted] pfga_core
} -returnCodes error -result "startup: the netlist has no .subckt pfga_core"

test startup-1.4 {a cell with in as a port already is an error} -body {
    startup::expose [startup::expose [contents $extracted] pfga_spike] pfga_spike
} -returnCodes error -result "startup: node in is a port of pfga_spike already"

# CAPACITANCE ON NODE IN
# By hand, a 10x10 MIM is 2 fF x 10.15 x 10.15 = 206.045 fF and a 5x5 one 2 fF x 5.15 x 5.15 =
# 53.045 fF. So C_IN = 2 x 206.045 + 10 = 422.09 fF, C_F = 53.045 + 2 = 55.045 fF and C_G = 3 fF;
# the transistor, the capacitor from inp to out and the one after .ends do not count.
test startup-2.1 {C_IN, C_F and C_G of a small netlist are the hand sums} -body {
    set sums [startup::capacitances [contents [file join $cases node_in_caps.spice]] pfga_spike]
    dict map {key farads} $sums {format %.4f [expr {$farads * 1e15}]}
} -result {cin 422.0900 cf 55.0450 cg 3.0000}

# By hand, C_IN = 10 x 206.045 + 101.64 = 2162.09 fF, C_F = 206.045 + 15.1196 = 221.1646 fF and
# C_G = 0.34189 + 3.47731 + 12.6778 = 16.497 fF
test startup-2.2 {the extracted cell gives the hand sums of its ten MIM to inp, one to out and its wiring} -body {
    set sums [startup::capacitances [contents $extracted] pfga_spike]
    dict map {key farads} $sums {format %.4f [expr {$farads * 1e15}]}
} -result {cin 2162.0900 cf 221.1646 cg 16.4970}

# The RC extraction puts the same capacitors on the pieces of in, inp and out, so the sums are those
# of startup-2.2
test startup-2.7 {the RC-extracted cell gives the same hand sums over the pieces of each net} -body {
    set sums [startup::capacitances [contents $extracted_rc] pfga_spike]
    dict map {key farads} $sums {format %.4f [expr {$farads * 1e15}]}
} -result {cin 2162.0900 cf 221.1646 cg 16.4970}

test startup-2.8 {a capacitor between two pieces of in counts nowhere} -body {
    set text ".subckt pfga_spike inp out vb vdd vss\nX0 in inp sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nX1 in out sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nCw0 in in__label3xt1 5e-15\n.ends"
    dict map {key farads} [startup::capacitances $text pfga_spike] {format %.3f [expr {$farads * 1e15}]}
} -result {cin 206.045 cf 206.045 cg 0.000}

test startup-2.3 {a node in without C_F is an error} -body {
    startup::capacitances [contents [file join $cases node_in_no_cf.spice]] pfga_spike
} -returnCodes error -result "startup: no C_IN or C_F on node in of pfga_spike"

test startup-2.4 {a MIM line without its width is an error} -body {
    startup::capacitances [contents [file join $cases node_in_mim_no_size.spice]] pfga_spike
} -returnCodes error -result "startup: cannot read the size of MIM line 'X2 in out sky130_fd_pr__cap_mim_m3_1 l=5 m=1'"

test startup-2.5 {a capacitor with a unit suffix is an error, not a line passed over} -body {
    startup::capacitances ".subckt pfga_spike inp out vb vdd vss\nX0 in inp sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nX1 in out sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nCw0 in out 15f\n.ends" pfga_spike
} -returnCodes error -result "startup: cannot read the capacitor line 'Cw0 in out 15f'"

test startup-2.6 {a MIM line with a multiplier is an error} -body {
    startup::capacitances ".subckt pfga_spike inp out vb vdd vss\nX0 in inp sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=10\nX1 in out sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n.ends" pfga_spike
} -returnCodes error -match glob -result "startup: MIM line * carries a multiplier, which is not read"

test startup-2.9 {the multipliers of 1 that xschem writes are read as none} -body {
    set text ".subckt pfga_spike inp out vb vdd vss\nX0 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1\nX1 in out sky130_fd_pr__cap_mim_m3_1 l=10 w=10 mult=1.0\n.ends"
    dict map {key farads} [startup::capacitances $text pfga_spike] {format %.3f [expr {$farads * 1e15}]}
} -result {cin 206.045 cf 206.045 cg 0.000}

test startup-2.10 {a multiplier of 2 is an error} -body {
    startup::capacitances ".subckt pfga_spike inp out vb vdd vss\nX0 in inp sky130_fd_pr__cap_mim_m3_1 l=10 w=10 MF=2 m=1\nX1 in out sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n.ends" pfga_spike
} -returnCodes error -match glob -result "startup: MIM line * carries a multiplier, which is not read"

test startup-2.11 {a multiplier that is not a number is an error} -body {
    startup::capacitances ".subckt pfga_spike inp out vb vdd vss\nX0 in inp sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=one\nX1 in out sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n.ends" pfga_spike
} -returnCodes error -match glob -result "startup: MIM line * carries a multiplier, which is not read"

# By hand, C_IN = 20 x 206.045 fF and C_F = 2 x 206.045 fF
test startup-2.12 {the schematic netlist gives twenty MIM to inp and two to out} -body {
    set sums [startup::capacitances [contents [file join $root designs pfga_spike pfga_spike.spice]] pfga_spike]
    dict map {key farads} $sums {format %.3f [expr {$farads * 1e15}]}
} -result {cin 4120.900 cf 412.090 cg 0.000}

# PREDICTED F_L
# The formula sits inside startup::predict behind the ngspice runs, so sim::run is replaced here by
# one that gives chosen figures: an inverter of gain 50 through Vin = 0.5 V and Vout = 0.6 V, a
# buffer that sits 0.1 V below Vout, g_fb = 100 pS and g_in = 400 pS.
namespace eval sim {}
proc sim::run {folder deck seed expected} {
    switch -- [file tail $folder] {
        sweep {
            set figures [dict create points 1201 buffer0_points 241]
            for {set k 0} {$k <= 1200} {incr k} {
                set swept [expr {$k / 1000.0}]
                dict set figures swept_$k $swept
                dict set figures inverter_$k [expr {min(1.2, max(0.0, 0.6 - 50 * ($swept - 0.5)))}]
            }
            for {set j 0} {$j <= 240} {incr j} {
                set vout [expr {$j * 0.005}]
                set vin [expr {$vout - 0.1}]
                dict set figures buffer0_vout_$j $vout
                dict set figures buffer0_found_$j [expr {$vin > 0}]
                dict set figures buffer0_vin_low_$j [expr {$vin - 0.0005}]
                dict set figures buffer0_vin_high_$j [expr {$vin + 0.0005}]
                dict set figures buffer0_current_low_$j 1e-16
                dict set figures buffer0_current_high_$j -1e-16
            }
            return $figures
        }
        conductance {
            return {g_total 5e-10 g_feedback 1e-10}
        }
        transient {
            return {settled_low 1e-3 out_end_low 0.6 in_end_low 0.5 settled_high 1e-3 out_end_high 0.6 in_end_high 0.5}
        }
    }
}

# By hand, f_L = (100 pS x 51 + 400 pS) / (2 pi (422.09 + 3 + 55.045 x 51) fF)
# = 5.5 nS / (2 pi x 3232.385 fF) = 270.81 Hz
test startup-3.1 {the predicted f_L is the hand value from g_fb, g_in, A and the capacitances} -setup {
    set folder [file join $root build test startup_formula]
    file delete -force $folder
    file mkdir $folder
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_CORNER) tt_27
} -body {
    set figures [startup::run {name pfga_spike} {vb 0.12} $folder header.spice \
        [file join $cases node_in_caps.spice] 1]
    list [format %.1f [dict get $figures vin_solved_mv]] [format %.3f [dict get $figures gain_inverter]] \
        [format %.2f [dict get $figures fl_pred_hz]]
} -cleanup {
    unset env(SIGNOFF_VDD) env(SIGNOFF_CORNER)
} -result {500.0 50.000 270.81}

test startup-3.2 {the prediction that the ac testbench shares gives the same f_L, g_fb and g_in} -setup {
    set folder [file join $root build test startup_predict]
    file delete -force $folder
    file mkdir $folder
} -body {
    set prediction [startup::predict {name pfga_spike} {vb 0.12} $folder header.spice \
        [file join $cases node_in_caps.spice] 1 tt_27 1.2]
    list [format %.2f [dict get $prediction fl_pred_hz]] [format %.3e [dict get $prediction g_fb]] \
        [format %.3e [dict get $prediction g_in]] [format %.3f [dict get $prediction gain]]
} -result {270.81 1.000e-10 4.000e-10 50.000}

# DECK TEXT AT A ROOT OUTSIDE THE SUPPLY
test startup-5.1 {a solved Vin below 0 V shifts ground up by its size, and one above 0 V down} -body {
    list [regexp {(?n)^vwhole_vss whole_vss 0 dc 0.19 ac 1$} [startup::conductance_deck header.spice cell.spice pfga_spike 0.01 1.2 -0.19 0.4]] \
        [regexp {(?n)^vfeedback_vss feedback_vss 0 dc -0.55 ac 0$} [startup::conductance_deck header.spice cell.spice pfga_spike 0.01 1.2 0.55 0.6]]
} -result {1 1}

cleanupTests
