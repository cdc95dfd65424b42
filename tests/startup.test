package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec sizing sim vtc startup benches} {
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

# CLOSED LOOP ON THE RC FIXTURE
# The op testbench as signoff runs it on the fixture, with the models and the cell after its title
# and the p-well junction of the case include
set folder [file join $root build test startup_loop_rc]
file delete -force $folder
file mkdir $folder
set header [file join $folder header.spice]
set channel [open $header w]
puts -nonewline $channel "[sim::model_lines tt][junction::model_lines].temp -20\n.options gmin=$sim::gmin\n"
close $channel
set spec [spec::read [file join $root specs spike.tcl]]
set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]

test startup-7.1 {on the RC fixture at tt_m20 the closed loop lies within 0.1 mV of the op testbench} -body {
    set cell [startup::prepare pfga_spike $folder $extracted_rc]
    set loop [startup::loop_point $header [dict get $cell exposed] pfga_spike [dict get $sizes vb] 1.2 \
        [dict get $spec seed] tt_m20 $folder]
    set deck [string map [list \{vdd\} 1.2 {$ROOT/build/pfga_spike/pfga_spike_pw2dn.spice} $env(FESGATE_PW2DN)] \
        [benches::op $spec $sizes]]
    set deck [join [linsert [split $deck \n] 1 ".include \"$header\"" ".include \"$extracted_rc\""] \n]
    set op [sim::run [file join $folder op] $deck [dict get $spec seed] vout_mv]
    set difference [expr {abs(1000 * [dict get $loop vout] - [dict get $op vout_mv])}]
    puts "startup: closed loop at tt_m20 Vout [format %.4f [expr {1000 * [dict get $loop vout]}]] mV,\
        op testbench [format %.4f [dict get $op vout_mv]] mV"
    expr {$difference < 0.1}
} -result 1

# TESTBENCH EXIT
# bin/startup at tt_m20 on cells of ideal elements, with the kit's models for the card of the p-well
# junction. solved_at.tcl gives the testbench the solved point of a case file in place of the
# solver's own. Hand values are from the case cells: the loop settles at Vin = 0.5 V and
# Vout = 0.6 V, so from the root of outer_root.tcl the transient ends 0.6 + 17.03 = 17.63 V off.
set bench_header [file join $root build test startup_bench header.spice]
file mkdir [file dirname $bench_header]
set channel [open $bench_header w]
puts -nonewline $channel "[sim::model_lines tt][junction::model_lines].temp -20\n.options gmin=$sim::gmin\n"
close $channel

# {0 figures} of a testbench that ends well, {status output} of one that does not
proc bench {label netlist {solved ""}} {
    global root bench_header
    set folder [file join $root build test startup_bench $label]
    file delete -force $folder
    file mkdir $folder
    set cases [file join $root tests cases startup]
    set command [list [info nameofexecutable] [file join $root bin startup]]
    if {$solved ne ""} {
        set command [list [info nameofexecutable] [file join $cases solved_at.tcl] [file join $cases $solved]]
    }
    set failed [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$bench_header \
        SIGNOFF_NETLIST=[file join $cases $netlist] SIGNOFF_CORNER=tt_m20 SIGNOFF_VDD=1.2 SIGNOFF_SEED=1 \
        {*}$command [file join $root specs spike.tcl]} output options]
    if {$failed} {
        set status [lindex [dict get $options -errorcode] end]
        return [list $status $output]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list 0 $figures]
}

test startup-8.1 {on the ideal cell the testbench exits 0 with the transient at the solved point} -body {
    lassign [bench own ideal_cell.spice] status figures
    list $status [expr {[dict get $figures err_mv] < 1}] \
        [expr {abs([dict get $figures vin_loop_mv] - 500) < 1 && abs([dict get $figures vout_loop_mv] - 600) < 1}]
} -result {0 1 1}

test startup-8.2 {a solved point outside the supply gives a finished transient, 17630 mV of err_mv and exit 0} -body {
    lassign [bench outer_root ideal_cell.spice outer_root.tcl] status figures
    list $status [format %.0f [dict get $figures err_mv]] [format %.0f [dict get $figures vout_solved_mv]] \
        [expr {abs([dict get $figures t_settle_ms] - 1000 * [dict get $figures stop_s]) < 1e-6}]
} -result {0 17630 -17030 1}

test startup-8.3 {a transient that fails makes the testbench exit 1 and names its deck} -body {
    lassign [bench failed ideal_cell_tran_fails.spice] status output
    list $status [string match "*sim: ngspice exited with 1 on */transient/deck.sp*" $output]
} -result {1 1}

test startup-8.4 {with a solved point outside the supply, a transient that fails still makes it exit 1} -body {
    lassign [bench outer_root_failed ideal_cell_tran_fails.spice outer_root.tcl] status output
    list $status [string match "*sim: ngspice exited with 1 on */transient/deck.sp*" $output]
} -result {1 1}

# SETTLING
# The transient deck on a first-order cell (tests/cases/startup/rc_cell.spice): out moves from the
# rail towards vb = 0.4 V with tau = 1 ms, so it enters the 20 mV window after tau ln(0.8 / 0.02)
# = 3.689 ms from 1.2 V and tau ln(0.4 / 0.02) = 2.996 ms from 0 V. The deck steps at most 5 us of
# its 10 ms, so each time lies within 0.5 % of the hand value.
set rc_folder [file join $root build test startup_rc]
file delete -force $rc_folder
file mkdir $rc_folder
set rc_header [file join $rc_folder header.spice]
set channel [open $rc_header w]
puts $channel "* the cell holds ideal elements only"
close $channel

test startup-9.1 {on a first-order cell each start settles within 0.5 % of tau ln(distance / window)} -body {
    set names {}
    foreach start {low high} {lappend names settled_$start out_end_$start in_end_$start}
    set deck [startup::transient_deck $rc_header [file join $root tests cases startup rc_cell.spice] rc_cell \
        0.4 1.2 0.01 0.4]
    set figures [sim::run [file join $rc_folder transient] $deck 1 $names]
    set low [expr {1e-3 * log(0.8 / 0.02)}]
    set high [expr {1e-3 * log(0.4 / 0.02)}]
    list [expr {abs([dict get $figures settled_low] - $low) <= 0.005 * $low}] \
        [expr {abs([dict get $figures settled_high] - $high) <= 0.005 * $high}]
} -result {1 1}

# Ends of both starts about a solved point of Vin = 0.5 V and Vout = 0.6 V, with a stop time of 10 s
proc ends {low_distance low_time high_distance high_time} {
    return [dict create out_end_low [expr {0.6 + $low_distance}] in_end_low 0.5 settled_low $low_time \
        out_end_high 0.6 in_end_high [expr {0.5 - $high_distance}] settled_high $high_time]
}

proc settled {figures} {
    lassign [startup::settling $figures 0.5 0.6 10.0] error settle
    return [list [format %.4f $error] [format %g $settle]]
}

test startup-9.2 {a start that ends 20.1 mV off counts the stop time, one 19.9 mV off its own time} -body {
    list [settled [ends 0.0201 2.0 0.001 1.0]] [settled [ends 0.0199 2.0 0.001 1.0]] \
        [settled [ends 0.001 1.0 0.0201 2.0]] [settled [ends 0.001 1.0 0.0199 2.0]]
} -result {{0.0201 10} {0.0199 2} {0.0201 10} {0.0199 2}}

test startup-9.3 {the larger distance and the later time are taken, in either order of the starts} -body {
    list [settled [ends 0.005 3.0 0.002 1.0]] [settled [ends 0.002 1.0 0.005 3.0]]
} -result {{0.0050 3} {0.0050 3}}

test startup-9.4 {a start without its end figure is an error} -body {
    startup::settling [dict remove [ends 0.001 1.0 0.001 1.0] in_end_high] 0.5 0.6 10.0
} -returnCodes error -match glob -result {*in_end_high*}

# PREDICTED F_L
# The formula sits inside startup::predict behind the ngspice runs, so sim::run is replaced here by
# one that gives chosen figures: an inverter of gain 50 through Vin = 0.5 V and Vout = 0.6 V, a
# buffer that sits 0.1 V below Vout, g_fb = 100 pS and g_in = 400 pS.
# The closed loop gives loop_output through the figure reader of sim.tcl, and every deck is kept in
# decks by its folder.
set loop_output "vin_loop = 0.5\nvout_loop = 0.6\n"
set conductance_output {g_total 5e-10 g_feedback 1e-10}
proc sim::run {folder deck seed expected} {
    set ::decks([file tail $folder]) $deck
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
        loop {
            return [sim::parse [file join $folder deck.sp] $::loop_output 0 $expected]
        }
        conductance {
            return $::conductance_output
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

test startup-5.2 {the loop deck solves the loop twice, the second time with ground moved to node in} -body {
    set deck [startup::loop_deck header.spice cell.spice pfga_spike 0.05 1.2]
    list [regexp {(?n)^xloop inp out vb vdd vss in pfga_spike$} $deck] \
        [regexp {\nop\nlet shift = -v\(in\)\nalter vss dc = shift\nop\n} $deck] \
        [regexp {(?n)^let vout_loop = v\(out\) - v\(vss\)$} $deck]
} -result {1 1 1}

# STOP TIME FROM THE CLOSED LOOP
# The stand-in sim::run above, with the loop and the conductances set by each test
proc loop_run {loop {conductances {g_total 5e-10 g_feedback 1e-10}}} {
    global root cases env
    set ::loop_output $loop
    set ::conductance_output $conductances
    set folder [file join $root build test startup_loop]
    file delete -force $folder
    file mkdir $folder
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_CORNER) tt_27
    try {
        return [startup::run {name pfga_spike} {vb 0.12} $folder header.spice [file join $cases node_in_caps.spice] 1]
    } finally {
        unset env(SIGNOFF_VDD) env(SIGNOFF_CORNER)
        set ::loop_output "vin_loop = 0.5\nvout_loop = 0.6\n"
        set ::conductance_output {g_total 5e-10 g_feedback 1e-10}
    }
}

test startup-6.1 {the conductances are forced at the closed loop and not at the solved point} -body {
    set figures [loop_run "vin_loop = 0.505\nvout_loop = 0.58\n"]
    list [format %.1f [dict get $figures vin_solved_mv]] [format %.1f [dict get $figures vin_loop_mv]] \
        [regexp {(?n)^vwhole_vss whole_vss 0 dc -0.505 ac 1$} $decks(conductance)] \
        [regexp {(?n)^vwhole_out whole_out whole_vss dc 0.58 ac 0$} $decks(conductance)] \
        [format %.2f [dict get $figures fl_pred_hz]]
} -result {500.0 505.0 1 1 270.81}

test startup-6.2 {a closed loop 1 mV above the supply in Vout is an error} -body {
    loop_run "vin_loop = 0.5\nvout_loop = 1.201\n"
} -returnCodes error -result "startup: the closed loop at tt_27 sits at Vout = 1.2010 V, outside the supply of 1.2 V"

test startup-6.3 {a closed loop 1 mV below ground in Vin is an error} -body {
    loop_run "vin_loop = -0.001\nvout_loop = 0.6\n"
} -returnCodes error -result "startup: the closed loop at tt_27 sits at Vin = -0.0010 V, outside the supply of 1.2 V"

# By hand, with the stand-in inverter flat at 1.2 V there, A = 0 and
# f_L = 500 pS / (2 pi (422.09 + 3 + 55.045) fF) = 165.74 Hz
test startup-6.4 {a closed loop 1 mV in from ground in Vin with Vout at the supply gives the hand f_L} -body {
    set figures [loop_run "vin_loop = 0.001\nvout_loop = 1.2\n"]
    list [expr {[dict get $figures gain_inverter] == 0}] [format %.2f [dict get $figures fl_pred_hz]]
} -result {1 165.74}

test startup-6.5 {a closed loop 0.9 mV in from ground leaves the gain without its lower point and is an error} -body {
    loop_run "vin_loop = 0.0009\nvout_loop = 1.2\n"
} -returnCodes error -result "startup: the inverter gain at Vin = 0.0009 V needs the curve 1 mV either side, outside the sweep at tt_27"

test startup-6.6 {a closed loop without Vout is an error} -body {
    loop_run "vin_loop = 0.5\n"
} -returnCodes error -match glob -result "sim: figure vout_loop is missing from the output of */loop/deck.sp"

test startup-6.7 {a garbled Vout of the closed loop is an error} -body {
    loop_run "vin_loop = 0.5\nvout_loop = nan\n"
} -returnCodes error -match glob -result "sim: garbled figure 'vout_loop = nan' on */loop/deck.sp"

test startup-6.8 {no conductance at the closed loop leaves no stop time and is an error} -body {
    loop_run "vin_loop = 0.5\nvout_loop = 0.6\n" {g_total 0 g_feedback 0}
} -returnCodes error -result "startup: the predicted f_L at tt_27 is 0.0 Hz, so no stop time follows from it"

cleanupTests
