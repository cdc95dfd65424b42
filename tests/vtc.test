package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec sizing sim pool vtc startup benches} {
    source [file join $root lib $package.tcl]
}

# Curves under tests/cases/vtc hold one "x y" pair a line after their # comments. The points are
# passed on as they stand, so that the solver and not this reader meets a garbled line.
proc curve {name} {
    global root
    set channel [open [file join $root tests cases vtc $name.txt] r]
    set text [read $channel]
    close $channel
    set points {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend points [regexp -all -inline {\S+} $line]
    }
    return $points
}

proc solve {inverter buffer {corner tt_27}} {
    return [vtc::solve [curve $inverter] [curve $buffer] 1.2 $corner]
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# VALUES ON A GRID
# An uneven curve read at points before its first x, on its points, between them and past its
# last x, one by one and in one walk
set uneven {{0.10 1.19} {0.13 1.17} {0.21 1.02} {0.22 0.97} {0.40 0.31} {0.41 0.30} {0.70 0.05}}

test vtc-0.1 {the walk gives each value of value_at exactly, inside and outside the curve} -body {
    set xs {0.05 0.10 0.115 0.13 0.2 0.21 0.215 0.22 0.3 0.40 0.405 0.41 0.6 0.70 0.75}
    set walked [vtc::values_on $uneven $xs]
    set single [lmap x $xs {vtc::value_at $uneven $x}]
    list [llength $walked] [expr {$walked eq $single}]
} -result {15 1}

test vtc-0.2 {the walk reads a point of the curve as its own value, and halfway between two as their mean} -body {
    lmap value [vtc::values_on $uneven {0.13 0.215 0.405}] {format %.9f $value}
} -result {1.170000000 0.995000000 0.305000000}

# CROSSINGS
# The curves Vout = 1.2 - Vin - 2 Vin^2 and Vout = Vin + 0.12 meet where 2 Vin^2 + 2 Vin - 1.08 = 0
test vtc-1.1 {a crossing known by hand is found within 0.01 mV} -body {
    set solution [solve known_inverter known_buffer]
    set exact [expr {(sqrt(3.16) - 1) / 2}]
    list [within [dict get $solution vin] $exact 1e-5] \
        [within [dict get $solution vout] [expr {$exact + 0.12}] 1e-5] [dict get $solution brackets]
} -result {1 1 1}

test vtc-1.2 {crossings near either end of the sweep and in its first and last step are found within 0.01 mV} -body {
    lmap {name exact} {end_low 0.0104 end_high 1.1897 first_step 0.0004 last_step 1.1996} {
        set solution [solve ${name}_inverter identity_buffer]
        expr {[within [dict get $solution vin] $exact 1e-5] && [within [dict get $solution vout] $exact 1e-5]}
    }
} -result {1 1 1 1}

test vtc-1.3 {curves that do not cross are an error naming the corner} -body {
    solve stuck_low_inverter known_buffer ss_m20
} -returnCodes error -result "vtc: the inverter and buffer curves do not cross at ss_m20"

test vtc-1.4 {a buffer curve that turns back is an error} -body {
    solve known_inverter folded_buffer
} -returnCodes error -result "vtc: the buffer curve at tt_27 is not monotonic near Vout = 1.200 V"

# d = (x - 0.35)(x - 0.05) on four grid points changes sign in the last step only. The quadratic
# through the last three points is d itself, with roots 0.35 and 0.05 V, where a straight line
# through the bracket would give 0.3417 V.
test vtc-1.5 {a crossing in the last step of the grid is taken from the quadratic through the point before it} -body {
    set solution [vtc::crossing {{0.1 -0.0125} {0.2 -0.0225} {0.3 -0.0125} {0.4 0.0175}} 2]
    list [within [dict get $solution vin] 0.35 1e-9] [within [dict get $solution other] 0.05 1e-9]
} -result {1 1}

# The third point is the nearer of k-1 and k+2 to the straight-line root. Here d = (x - 0.28)(x - 0.6)
# at 0.2, 0.3 and 0.4 V, with the point at 0.1 V moved off that parabola (0.06 against 0.09). The
# line through the bracket crosses at 0.2842 V, nearer 0.4 than 0.1, so the quadratic through the
# last three points gives 0.28 V exactly; taking the bent point at 0.1 V gives 0.2858 V.
test vtc-1.6 {the third point is the one after the bracket where that lies nearer the straight-line root} -body {
    set solution [vtc::crossing {{0.1 0.06} {0.2 0.032} {0.3 -0.006} {0.4 -0.024}} 1]
    list [within [dict get $solution vin] 0.28 1e-9] [within [dict get $solution other] 0.6 1e-9]
} -result {1 1}

# The mirror case: d = (x - 0.22)(x - 0.6) at 0.1, 0.2 and 0.3 V, with the point at 0.4 V moved off
# the parabola (-0.06 against -0.036). The line crosses at 0.225 V, nearer 0.1 than 0.4.
test vtc-1.7 {the third point is the one before the bracket where that lies nearer the straight-line root} -body {
    set solution [vtc::crossing {{0.1 0.06} {0.2 0.008} {0.3 -0.024} {0.4 -0.06}} 1]
    list [within [dict get $solution vin] 0.22 1e-9] [within [dict get $solution other] 0.6 1e-9]
} -result {1 1}

# SEVERAL BRACKETS
# At 10 mV steps the curves are straight between samples, which moves these crossings by up to
# 0.01 mV.
test vtc-2.1 {of crossings at 0.45 and 0.90 V the lower one is taken and both are counted} -body {
    set solution [solve pair_lower_nearer_inverter identity_buffer]
    list [within [dict get $solution vin] 0.4504 1e-4] [dict get $solution brackets] \
        [lmap crossing [dict get $solution crossings] {format %.4f [dict get $crossing vin]}]
} -result {1 2 {0.4504 0.9006}}

test vtc-2.2 {of crossings at 0.30 and 0.65 V the upper one is taken and both are counted} -body {
    set solution [solve pair_upper_nearer_inverter identity_buffer]
    list [within [dict get $solution vin] 0.6496 1e-4] [dict get $solution brackets] \
        [lmap crossing [dict get $solution crossings] {format %.4f [dict get $crossing vin]}]
} -result {1 2 {0.3004 0.6496}}

# ZEROS AND TOUCHES
# An exact zero counts as a crossing at either end of the grid, and a touch is no crossing.
test vtc-6.1 {a zero at the first grid point and one at the last are each one crossing at 0.6 V} -body {
    lmap name {zero_first zero_last} {
        set solution [solve ${name}_inverter identity_buffer]
        list [dict get $solution vin] [dict get $solution brackets]
    }
} -result {{0.6 1} {0.6 1}}

test vtc-6.2 {a touch at 0.6 V beside a crossing is passed over, in either order} -body {
    lmap {name exact} {touch_then_cross 0.904836 cross_then_touch 0.295164} {
        set solution [solve ${name}_inverter identity_buffer]
        list [within [dict get $solution vin] $exact 1e-6] [dict get $solution brackets]
    }
} -result {{1 1} {1 1}}

test vtc-6.3 {a touch alone is no crossing} -body {
    vtc::brackets {{0.5 1.0} {0.6 0.0} {0.7 2.0}}
} -result {}

test vtc-6.4 {a run of zeros between opposite signs counts once at its middle, and between equal signs not at all} -body {
    list [vtc::brackets {{0.1 -1.0} {0.2 0.0} {0.3 0.0} {0.4 0.0} {0.5 1.0}}] \
        [vtc::brackets {{0.1 1.0} {0.2 0.0} {0.3 0.0} {0.4 1.0}}]
} -result {{{zero 2}} {}}

# BUFFER CURVE FROM THE CURRENT ZERO
# Figures as a buffer deck prints them, for three Vout points
proc buffer_figures {} {
    return {b0_points 3
        b0_found_0 0 b0_vout_0 0
        b0_found_1 1 b0_vout_1 0.005 b0_vin_low_1 0.5 b0_vin_high_1 0.501 b0_current_low_1 3e-15 b0_current_high_1 -1e-15
        b0_found_2 1 b0_vout_2 0.01 b0_vin_low_2 0.504 b0_vin_high_2 0.505 b0_current_low_2 1e-16 b0_current_high_2 -3e-16}
}

# By hand, 0.5 + 1 mV x 3/4 = 0.50075 V and 0.504 + 1 mV x 1/4 = 0.50425 V
test vtc-7.1 {the zero is interpolated between the two currents, and a Vout without one at the end is left out} -body {
    lmap point [vtc::buffer_curve [buffer_figures] b0 tt_27] {
        format "%.3f %.5f" {*}$point
    }
} -result {{0.005 0.50075} {0.010 0.50425}}

test vtc-7.2 {a missing figure is an error} -body {
    vtc::buffer_curve [dict remove [buffer_figures] b0_current_high_2] b0 ss_m20
} -returnCodes error -result "vtc: figure b0_current_high_2 is missing from the buffer sweep at ss_m20"

test vtc-7.3 {currents of one sign in a bracket are an error} -body {
    vtc::buffer_curve [dict replace [buffer_figures] b0_current_high_1 1e-18] b0 tt_27
} -returnCodes error -result "vtc: the buffer current at tt_27 does not fall through zero between 0.5000 and 0.5010 V at Vout = 0.005 V"

test vtc-7.4 {a current that rises through zero is an error} -body {
    vtc::buffer_curve [dict replace [buffer_figures] b0_current_low_2 -1e-16 b0_current_high_2 3e-16] b0 tt_27
} -returnCodes error -match glob -result "vtc: the buffer current at tt_27 does not fall through zero *Vout = 0.010 V"

test vtc-7.5 {a Vout without a zero inside the curve is an error} -body {
    set figures [dict replace [buffer_figures] b0_found_1 0 b0_found_0 1 \
        b0_vin_low_0 0.49 b0_vin_high_0 0.491 b0_current_low_0 1e-15 b0_current_high_0 -1e-15]
    vtc::buffer_curve $figures b0 tt_27
} -returnCodes error -match glob -result "vtc: the buffer current at tt_27 has a zero inside 0 to VDD at Vout = 0.010 V*"

test vtc-7.8 {a zero that the fine search lost is an error} -body {
    vtc::buffer_curve [dict replace [buffer_figures] b0_found_2 -1] b0 ff_85
} -returnCodes error -result "vtc: the buffer current at ff_85 changes sign in the coarse search but not in the fine one at Vout = 0.010 V"

test vtc-7.9 {an inverter sweep that lacks a point is an error} -body {
    vtc::inverter_curve {points 2 swept_0 0 inverter_0 1.2 swept_1 0.001} ss_85
} -returnCodes error -result "vtc: figure inverter_1 is missing from the inverter sweep at ss_85"

test vtc-7.6 {a garbled count of points is an error} -body {
    vtc::buffer_curve [dict replace [buffer_figures] b0_points three] b0 tt_27
} -returnCodes error -match glob -result "*three*"

# A resistor buffer whose current into in is (Vout - offset - Vin) / 1 Mohm, run through the
# deck's own control lines. With an offset of +0.3 V the zero leaves the supply at low Vout, and
# with -0.3 V at high Vout.
proc resistor_buffer {offset} {
    global root
    set deck "* resistor buffer
.subckt rbuffer in out vb vdd vss
voffset out shifted $offset
rload shifted in 1meg
.ends
[vtc::referenced buffer {xbuffer @IN@ @OUT@ @VB@ @VDD@ @VSS@ rbuffer} 1.2 0 0 0]
.control
[vtc::buffer_control buffer 1.2 {0}].endc
.end
"
    set label [expr {$offset > 0 ? "high" : "low"}]
    set figures [sim::run [file join $root build test vtc_resistor $label] $deck 1 buffer0_points]
    return [vtc::buffer_curve $figures buffer0 tt_27]
}

test vtc-7.7 {a zero that leaves the supply at either end drops those Vout points, and the rest lie on Vin = Vout - offset} -body {
    lmap offset {0.3 -0.3} {
        set curve [resistor_buffer $offset]
        set worst 0.0
        foreach point $curve {
            lassign $point vout vin
            set worst [expr {max($worst, abs($vin - ($vout - $offset)))}]
        }
        list [llength $curve] [format %.3f [lindex $curve 0 0]] [format %.3f [lindex $curve end 0]] [expr {$worst < 1e-6}]
    }
} -result {{180 0.305 1.200 1} {181 0.000 0.900 1}}

# A buffer whose offset steps from 0.1 to 0.5 V at Vout = 0.6 V, so that its zero jumps by 20
# coarse steps, past the window searched around the last zero
proc jumping_buffer {window} {
    global root
    set saved $vtc::window
    set vtc::window $window
    set deck "* jumping buffer
.subckt jbuffer in out vb vdd vss
boffset out shifted v = (v(out) - v(vss) < 0.6) ? 0.1 : 0.5
rload shifted in 1meg
.ends
[vtc::referenced buffer {xbuffer @IN@ @OUT@ @VB@ @VDD@ @VSS@ jbuffer} 1.2 0 0 0]
.control
[vtc::buffer_control buffer 1.2 {0}].endc
.end
"
    set vtc::window $saved
    return [sim::run [file join $root build test vtc_jumping w$window] $deck 1 buffer0_points]
}

# Where the zero lies on a coarse point, the current there is round-off of either sign, and the
# two searches may take the brackets on either side of that point (Vout = 0.4 V here)
test vtc-7.8 {the zero is found where it jumps past the window around the last one, on the curve of the search over the whole supply} -body {
    set near [vtc::buffer_curve [jumping_buffer 2] buffer0 tt_27]
    set whole [vtc::buffer_curve [jumping_buffer 60] buffer0 tt_27]
    set worst 0.0
    set apart 0.0
    foreach point $near other $whole {
        lassign $point vout vin
        set offset [expr {$vout < 0.6 - 1e-9 ? 0.1 : 0.5}]
        set worst [expr {max($worst, abs($vin - ($vout - $offset)))}]
        set apart [expr {max($apart, abs($vin - [lindex $other 1]))}]
    }
    list [llength $near] [llength $whole] [expr {$worst < 1e-6}] [expr {$apart < 1e-9}]
} -result {221 221 1 1}

# GARBLED SWEEPS
test vtc-3.1 {a missing curve file is an error} -body {
    solve no_such_inverter identity_buffer
} -returnCodes error -match glob -result "couldn't open *no_such_inverter.txt*"

test vtc-3.2 {an empty sweep is an error} -body {
    solve empty_inverter identity_buffer
} -returnCodes error -result "vtc: the inverter sweep at tt_27 has 0 points"

test vtc-3.3 {a value that is not a number is an error} -body {
    solve word_inverter identity_buffer
} -returnCodes error -result "vtc: the inverter sweep at tt_27 holds '1.2x', not a number"

test vtc-3.4 {a point with one value is an error} -body {
    solve one_value_inverter identity_buffer
} -returnCodes error -result "vtc: the inverter sweep at tt_27 holds '0.002', not a point"

test vtc-3.5 {a swept voltage that goes back is an error} -body {
    solve known_inverter unsorted_buffer
} -returnCodes error -result "vtc: the buffer sweep at tt_27 does not rise in its swept voltage"

# ROOTS
# Here d = 100 (Vin - 0.6004)(Vin - 0.6031) is its own quadratic, so the other root of the bracket
# from 0.600 to 0.601 V is the second crossing, 2.7 mV away.
test vtc-4.1 {the inner root lies in its bracket and the other root does not} -body {
    set solution [solve close_roots_inverter identity_buffer]
    set vin [dict get $solution vin]
    set other [dict get $solution other]
    list [expr {$vin > 0.600 && $vin < 0.601}] [expr {$other > 0.600 && $other < 0.601}] \
        [within $vin 0.6004 1e-8] [within $other 0.6031 1e-8]
} -result {1 0 1 1}

# CLOSED LOOP
# The solved point of the schematic-level amplifier is held against a .op of the closed loop at
# every corner, at the design's V_B, at the V_B of tests/cases/sizing_vb_high.tcl and at V_B = 0,
# where MN3 is off and the point is the uncompensated one of sizing step 2. Both are DC, with the
# capacitors open, so the two must agree.
set spec [spec::read [file join $root specs spike.tcl]]
set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]
set high [sizing::read [file join $root tests cases sizing_vb_high.tcl]]
set supply [dict get $spec supply]
set netlist [file join $root designs pfga_spike pfga_spike.spice]
set folder [file join $root build test vtc_op]
file delete -force $folder
file mkdir $folder
set biases [list design [dict get $sizes vb] high [dict get $high vb] open 0]

test vtc-8.1 {the high case is the design with V_B 100 mV higher} -body {
    list [expr {[dict remove $high vb] eq [dict remove $sizes vb]}] \
        [format %.3f [expr {[dict get $high vb] - [dict get $sizes vb]}]]
} -result {1 0.100}

# Node in made a port
set channel [open $netlist r]
set text [read $channel]
close $channel
set exposed [file join $folder exposed.spice]
set channel [open $exposed w]
puts -nonewline $channel [startup::expose $text pfga_spike]
close $channel

proc op_deck {header} {
    global netlist supply biases
    set text "* closed-loop bias of pfga_spike
.include \"$header\"
.include \"$netlist\"
vdd vdd 0 $supply
vb vb 0 0
vinp inp 0 0
xdut inp out vb vdd 0 pfga_spike

.control
"
    foreach {case vb} $biases {
        append text "alter vb dc = $vb\nop\nlet vin_$case = v(xdut.in)\nlet vout_$case = v(out)\nprint vin_$case\nprint vout_$case\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Sweep and .op at every corner
set jobs {}
set expected {}
foreach {case vb} $biases {
    lappend expected vin_$case vout_$case
}
foreach corner [dict get $spec corners] {
    lassign [sim::corner $corner] process temperature
    set header [file join $folder header_$corner.spice]
    set channel [open $header w]
    puts $channel "[sim::model_lines $process].temp $temperature\n.options gmin=$sim::gmin"
    close $channel
    set sweep [startup::sweep_deck $header $exposed pfga_spike [dict values $biases] $supply]
    lappend jobs [list sweep_$corner [file join $folder $corner sweep] $sweep [dict get $spec seed] points]
    lappend jobs [list op_$corner [file join $folder $corner op] [op_deck $header] [dict get $spec seed] $expected]
}
set figures [pool::run $jobs]

set largest 0.0
foreach corner [dict get $spec corners] {
    set index 0
    foreach {case vb} $biases {
        test vtc-5.$corner.$case "the solved point at $corner and V_B = $vb V lies within 5 mV of the closed-loop .op" -body {
            set sweep [dict get $figures sweep_$corner]
            set solution [vtc::solve [vtc::inverter_curve $sweep $corner] \
                [vtc::buffer_curve $sweep buffer$index $corner] $supply $corner]
            set vin_difference [expr {1000 * abs([dict get $solution vin] - [dict get $figures op_$corner vin_$case])}]
            set vout_difference [expr {1000 * abs([dict get $solution vout] - [dict get $figures op_$corner vout_$case])}]
            set largest [expr {max($largest, $vin_difference, $vout_difference)}]
            puts "vtc: $corner V_B $vb V: Vin [format %.2f [expr {1000 * [dict get $solution vin]}]] mV,\
                Vout [format %.2f [expr {1000 * [dict get $solution vout]}]] mV, off the .op by\
                [format %.4f $vin_difference] mV in Vin and [format %.4f $vout_difference] mV in Vout"
            expr {max($vin_difference, $vout_difference) < 5.0}
        } -result 1
        incr index
    }
}
puts "vtc: largest difference from the .op [format %.4f $largest] mV"

# CONDUCTANCES AT NODE IN
# The small-signal conductances of the startup testbench against central differences of 0.1 mV
# in DC runs of the same forced point, whose currents are exact with in as the reference
proc difference_deck {header vin vout} {
    global exposed supply sizes
    set step 0.0001
    set text "* DC differences at node in of pfga_spike\n.include \"$header\"\n.include \"$exposed\"\n"
    set instance "@INP@ @OUT@ @VB@ @VDD@ @VSS@ @IN@ pfga_spike"
    foreach {prefix shift out} [list \
        up [expr {-$vin + $step}] $vout down [expr {-$vin - $step}] $vout \
        high -$vin [expr {$vout + $step}] low -$vin [expr {$vout - $step}]] {
        append text [vtc::referenced $prefix "x$prefix $instance" $supply [dict get $sizes vb] $shift $out]
    }
    append text ".control\noption reltol=1e-9\nop\n"
    append text "let g_total = (i(vup_in) - i(vdown_in)) / [expr {2 * $step}]\n"
    append text "let g_feedback = (i(vhigh_in) - i(vlow_in)) / [expr {2 * $step}]\n"
    append text "print g_total\nprint g_feedback\n.endc\n.end\n"
    return $text
}

set jobs {}
foreach corner {tt_27 fs_m20} {
    set header [file join $folder header_$corner.spice]
    set sweep [dict get $figures sweep_$corner]
    set solution [vtc::solve [vtc::inverter_curve $sweep $corner] [vtc::buffer_curve $sweep buffer0 $corner] $supply $corner]
    set vin [dict get $solution vin]
    set vout [dict get $solution vout]
    lappend jobs [list small_$corner [file join $folder $corner small] \
        [startup::conductance_deck $header $exposed pfga_spike [dict get $sizes vb] $supply $vin $vout] \
        [dict get $spec seed] {g_total g_feedback}]
    lappend jobs [list difference_$corner [file join $folder $corner difference] [difference_deck $header $vin $vout] \
        [dict get $spec seed] {g_total g_feedback}]
}
set conductances [pool::run $jobs]

foreach corner {tt_27 fs_m20} {
    test vtc-10.$corner "the small-signal conductances at $corner agree with DC differences within 1 %" -body {
        set result {}
        foreach key {g_total g_feedback} {
            set small [dict get $conductances small_$corner $key]
            set dc [dict get $conductances difference_$corner $key]
            puts "vtc: $corner $key [format %.4e $small] S small-signal, [format %.4e $dc] S from DC differences"
            lappend result [expr {$small > 0 && abs($small - $dc) <= 0.01 * abs($dc)}]
        }
        set result
    } -result {1 1}
}

# RC-EXTRACTED NETLIST
# The fixture that signoff extracted with parasitics "rc" is solved as the startup testbench does
# it, with the pieces of in joined, and held against a .op of the same netlist and against the
# op testbench on the netlist as extracted. A plain .op of the netlist as extracted, with the
# wiring of in kept, is printed beside them.
set channel [open [file join $root tests fixtures pfga_spike_extracted_rc.spice] r]
set extracted [read $channel]
close $channel
set joined [file join $folder rc_joined.spice]
set kept [file join $folder rc_kept.spice]
foreach {path text} [list $joined [startup::merge $extracted pfga_spike in] $kept $extracted] {
    set channel [open $path w]
    puts -nonewline $channel [startup::expose $text pfga_spike]
    close $channel
}
set cell [file join $root tests fixtures pfga_spike_extracted_rc.spice]

proc rc_op_deck {header netlist} {
    global supply sizes
    return "* closed-loop bias of the extracted pfga_spike
.include \"$header\"
.include \"$netlist\"
vdd vdd 0 $supply
vb vb 0 [dict get $sizes vb]
vinp inp 0 0
xdut inp out vb vdd 0 in pfga_spike

.control
op
let vin_op = v(in)
let vout_op = v(out)
print vin_op
print vout_op
.endc
.end
"
}

# The op testbench as signoff runs it, with the models and the cell included after its title
proc rc_bench_deck {header netlist} {
    global spec sizes supply
    # The sweeps here hold no p-well junction, so neither does the bench
    set deck [regsub {(?n)^\.include "\$ROOT/[^\n]*_pw2dn\.spice"\n} [benches::op $spec $sizes] ""]
    set lines [split [string map [list \{vdd\} $supply] $deck] \n]
    return [join [linsert $lines 1 ".include \"$header\"" ".include \"$netlist\""] \n]
}

set rc_corners {tt_27 fs_m20}
set jobs {}
foreach corner $rc_corners {
    set header [file join $folder header_$corner.spice]
    lappend jobs [list rc_sweep_$corner [file join $folder $corner rc_sweep] \
        [startup::sweep_deck $header $joined pfga_spike [list [dict get $sizes vb]] $supply] [dict get $spec seed] points]
    lappend jobs [list rc_joined_$corner [file join $folder $corner rc_joined] [rc_op_deck $header $joined] \
        [dict get $spec seed] {vin_op vout_op}]
    lappend jobs [list rc_kept_$corner [file join $folder $corner rc_kept] [rc_op_deck $header $kept] \
        [dict get $spec seed] {vin_op vout_op}]
    lappend jobs [list rc_bench_$corner [file join $folder $corner rc_bench] [rc_bench_deck $header $cell] \
        [dict get $spec seed] vout_mv]
}
set figures [pool::run $jobs]

foreach corner $rc_corners {
    test vtc-9.$corner "on the RC-extracted cell at $corner the solved point lies within 5 mV of the .op" -body {
        set sweep [dict get $figures rc_sweep_$corner]
        set solution [vtc::solve [vtc::inverter_curve $sweep $corner] \
            [vtc::buffer_curve $sweep buffer0 $corner] $supply $corner]
        set differences {}
        foreach netlist {joined kept} {
            lappend differences \
                [expr {1000 * abs([dict get $solution vin] - [dict get $figures rc_${netlist}_$corner vin_op])}] \
                [expr {1000 * abs([dict get $solution vout] - [dict get $figures rc_${netlist}_$corner vout_op])}]
        }
        lassign $differences vin_joined vout_joined vin_kept vout_kept
        set vout_bench [expr {abs(1000 * [dict get $solution vout] - [dict get $figures rc_bench_$corner vout_mv])}]
        puts "vtc: rc $corner: solved Vin [format %.3f [expr {1000 * [dict get $solution vin]}]] mV,\
            Vout [format %.3f [expr {1000 * [dict get $solution vout]}]] mV; off the .op of the joined netlist by\
            [format %.4f $vin_joined] and [format %.4f $vout_joined] mV, off the op testbench by\
            [format %.4f $vout_bench] mV in Vout, off a plain .op with the wiring of in kept by\
            [format %.4f $vin_kept] and [format %.4f $vout_kept] mV"
        list [expr {max($vin_joined, $vout_joined) < 5.0}] [expr {$vout_bench < 5.0}]
    } -result {1 1}
}

cleanupTests
