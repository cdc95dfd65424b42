# Writes the solver cases below as "Vin Vout" pairs at 10 mV steps, each headed by its formula.
# Run from this folder with tclsh curves.tcl.

proc write_curve {name formula from to expression} {
    set channel [open $name.txt w]
    puts $channel "# Written by curves.tcl: inverter Vout = $formula from $from to $to V at 10 mV steps"
    for {set k [expr {round($from * 100)}]} {$k <= round($to * 100)} {incr k} {
        # A sample at a round voltage is written exactly, so that the solver meets d = 0 there
        set vin [expr {$k / 100.0}]
        set vout [expr $expression]
        puts $channel "$vin [format %.12g $vout]"
    }
    close $channel
}

# ZERO AT AN END OF THE GRID
# With the identity buffer both meet exactly at 0.6 V, the first grid point of one case and the
# last of the other
write_curve zero_first_inverter {1.2 - Vin} 0.6 1.2 {1.2 - $vin}
write_curve zero_last_inverter {1.2 - Vin} 0.0 0.6 {1.2 - $vin}

# TOUCH BESIDE A CROSSING
# d = 10 (Vin - 0.6)^2 (0.905 - Vin) touches zero at 0.6 V, nearest VDD/2, and crosses it near
# 0.905 V; the mirrored case crosses near 0.295 V
write_curve touch_then_cross_inverter {Vin + 10 (Vin - 0.6)^2 (0.905 - Vin)} 0.0 1.2 \
    {$vin + 10 * ($vin - 0.6) ** 2 * (0.905 - $vin)}
write_curve cross_then_touch_inverter {Vin + 10 (Vin - 0.6)^2 (Vin - 0.295)} 0.0 1.2 \
    {$vin + 10 * ($vin - 0.6) ** 2 * ($vin - 0.295)}
