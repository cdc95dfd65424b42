package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec sizing sim pool vtc startup} {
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
# every corner. Both are DC, with the capacitors open, so the two must agree.
set spec [spec::read [file join $root specs spike.tcl]]
set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]
set supply [dict get $spec supply]
set netlist [file join $root designs pfga_spike pfga_spike.spice]
set folder [file join $root build test vtc_op]
file delete -force $folder
file mkdir $folder

# Node in made a port
set channel [open $netlist r]
set text [read $channel]
close $channel
set exposed [file join $folder exposed.spice]
set channel [open $exposed w]
puts -nonewline $channel [startup::expose $text pfga_spike]
close $channel

proc op_deck {header} {
    global netlist supply sizes
    return "* closed-loop bias of pfga_spike
.include \"$header\"
.include \"$netlist\"
vdd vdd 0 $supply
vb vb 0 [dict get $sizes vb]
vinp inp 0 0
xdut inp out vb vdd 0 pfga_spike

.control
op
let vin_op = v(xdut.in)
let vout_op = v(out)
print vin_op
print vout_op
.endc
.end
"
}

proc sweep_curves {figures} {
    set inverter {}
    set buffer {}
    set count [expr {int([dict get $figures points])}]
    for {set k 0} {$k < $count} {incr k} {
        lappend inverter [list [dict get $figures swept_$k] [dict get $figures inverter_$k]]
        lappend buffer [list [dict get $figures swept_$k] [dict get $figures buffer_$k]]
    }
    return [list $inverter $buffer]
}

# Sweep and .op at every corner
set jobs {}
foreach corner [dict get $spec corners] {
    lassign [sim::corner $corner] process temperature
    set header [file join $folder header_$corner.spice]
    set channel [open $header w]
    puts $channel ".lib \"[sim::kit_lib]\" $process\n.temp $temperature\n.options gmin=1e-15"
    close $channel
    set sweep [startup::sweep_deck $header $exposed pfga_spike [dict get $sizes vb] $supply]
    lappend jobs [list sweep_$corner [file join $folder $corner sweep] $sweep [dict get $spec seed] points]
    lappend jobs [list op_$corner [file join $folder $corner op] [op_deck $header] [dict get $spec seed] {vin_op vout_op}]
}
set figures [pool::run $jobs]

set largest 0.0
foreach corner [dict get $spec corners] {
    test vtc-5.$corner "the solved point at $corner lies within 5 mV of the closed-loop .op" -body {
        set solution [vtc::solve {*}[sweep_curves [dict get $figures sweep_$corner]] $supply $corner]
        set vin_difference [expr {1000 * abs([dict get $solution vin] - [dict get $figures op_$corner vin_op])}]
        set vout_difference [expr {1000 * abs([dict get $solution vout] - [dict get $figures op_$corner vout_op])}]
        set largest [expr {max($largest, $vin_difference, $vout_difference)}]
        puts "vtc: $corner Vin [format %.2f [expr {1000 * [dict get $solution vin]}]] mV,\
            off the .op by [format %.3f $vin_difference] mV in Vin and [format %.3f $vout_difference] mV in Vout"
        expr {max($vin_difference, $vout_difference) < 5.0}
    } -result 1
}
puts "vtc: largest difference from the .op [format %.3f $largest] mV"

cleanupTests
