package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec sizing sim pool} {
    source [file join $root lib $package.tcl]
}

# GMIN AT THE DESIGN POINT
# The bias of the schematic-level amplifier at every corner with gmin at the value every testbench
# runs with, and at a tenth of that. Capacitors are open in .op, so this is the bias point that the
# op testbench reports. The same decks at 1e-15 and 1e-16 show why gmin was lowered below 1e-15.
set spec [spec::read [file join $root specs spike.tcl]]
set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]
set netlist [file join $root designs pfga_spike pfga_spike.spice]

proc deck {corner base step} {
    global netlist sizes spec
    lassign [sim::corner $corner] process temperature
    return "* gmin step at $corner
[string trimright [sim::model_lines $process] \n]
.include \"$netlist\"
.temp $temperature
.options gmin=$base
vdd vdd 0 [dict get $spec supply]
vb vb 0 [dict get $sizes vb]
vinp inp 0 0
xdut inp out vb vdd 0 pfga_spike

.control
op
let vout_mv = v(out) * 1000
option gmin=$step
op
let vout_low_mv = v(out) * 1000
print op1.vout_mv
print op2.vout_low_mv
.endc
.end
"
}

set jobs {}
foreach corner [dict get $spec corners] {
    lappend jobs [list $corner [file join $root build test gmin $corner] \
        [deck $corner $sim::gmin [expr {$sim::gmin / 10}]] [dict get $spec seed] {op1.vout_mv op2.vout_low_mv}]
    lappend jobs [list old_$corner [file join $root build test gmin old_$corner] \
        [deck $corner 1e-15 1e-16] [dict get $spec seed] {op1.vout_mv op2.vout_low_mv}]
}
# The default gmin of 1e-12 must move the cold slow bias, or the option would not be taking hold
lappend jobs [list default_gmin [file join $root build test gmin default] [deck ss_m20 $sim::gmin 1e-12] \
    [dict get $spec seed] {op1.vout_mv op2.vout_low_mv}]
set figures [pool::run $jobs]

test gmin-2.1 {a gmin of 1e-12 moves the ss_m20 bias by more than 100 mV} -body {
    expr {abs([dict get $figures default_gmin op2.vout_low_mv] - [dict get $figures default_gmin op1.vout_mv]) > 100}
} -result 1

foreach corner [dict get $spec corners] {
    test gmin-1.$corner "gmin/10 moves the bias at $corner by less than 1 mV" -body {
        set shift [expr {abs([dict get $figures $corner op2.vout_low_mv] - [dict get $figures $corner op1.vout_mv])}]
        set old [expr {abs([dict get $figures old_$corner op2.vout_low_mv] - [dict get $figures old_$corner op1.vout_mv])}]
        puts "gmin: $corner Vout [format %.2f [dict get $figures $corner op1.vout_mv]] mV, shift [format %.3f $shift] mV\
            at gmin $sim::gmin, [format %.3f $old] mV from 1e-15 to 1e-16"
        expr {$shift < 1.0}
    } -result 1
}

# The project's decks and signoff's runs use the same gmin
test gmin-3.1 {the gmin of signoff/pfga_spike.toml is that of the project's own decks} -body {
    set channel [open [file join $root signoff pfga_spike.toml] r]
    set text [read $channel]
    close $channel
    if {![regexp {(?n)^options\s*=\s*"[^"]*\ygmin=([0-9.eE+-]+)} $text -> value]} {
        error "no gmin in the \[spice\] options of signoff/pfga_spike.toml"
    }
    expr {$value == $sim::gmin}
} -result 1

cleanupTests
