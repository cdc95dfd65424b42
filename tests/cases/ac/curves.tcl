# Writes the band cases below as "frequency gain" pairs in Hz and dB, each headed by its formula.
# Run from this folder with tclsh curves.tcl.

# Sweep of the ac testbench, 40 points a decade from 1e-4 to 1e9 Hz
proc sweep {} {
    set frequencies {}
    for {set k -160} {$k <= 360} {incr k} {
        lappend frequencies [expr {10 ** ($k / 40.0)}]
    }
    return $frequencies
}

# First-order edges scaled so that each is exactly 3 dB down at its corner
proc edge {ratio} {
    return [expr {-10 * log10(1 + (10 ** 0.3 - 1) * $ratio ** 2)}]
}

proc bump {frequency peak centre} {
    return [expr {$peak * exp(-(((log10($frequency) - $centre) / 0.5) ** 2))}]
}

proc write_points {name comment points} {
    set channel [open $name.txt w]
    puts $channel "# Written by curves.tcl: $comment"
    foreach point $points {
        puts $channel [join $point " "]
    }
    close $channel
}

proc write_curve {name comment expression} {
    set points {}
    foreach f [sweep] {
        lappend points [list [format %.6g $f] [format %.6g [expr $expression]]]
    }
    write_points $name $comment $points
    return $points
}

# KNOWN BAND
set band [write_curve band_pass {18.4 dB with edges 3 dB down at 150 Hz and 400 kHz, 40 points a decade} \
    {18.4 + [edge [expr {150 / $f}]] + [edge [expr {$f / 4e5}]]}]

# TWO PEAKS
# A bump of 20 dB at 100 Hz is 3 dB down at 10 ** (2 +- 0.5 sqrt(ln(20 / 17))), 62.86 and 159.1 Hz,
# and at 1 MHz, 628.6 kHz and 1.591 MHz. The 14 dB bump lies below the 17 dB level.
write_curve two_peaks_low_greater {bumps of 20 dB at 100 Hz and 14 dB at 1 MHz, 0.5 decade wide} \
    {[bump $f 20 2] + [bump $f 14 6]}
write_curve two_peaks_high_greater {bumps of 14 dB at 100 Hz and 20 dB at 1 MHz, 0.5 decade wide} \
    {[bump $f 14 2] + [bump $f 20 6]}

# ONE EDGE ONLY
write_curve low_pass {18.4 dB with one edge 3 dB down at 400 kHz} {18.4 + [edge [expr {$f / 4e5}]]}
write_curve high_pass {18.4 dB with one edge 3 dB down at 150 Hz} {18.4 + [edge [expr {150 / $f}]]}

# DAMAGED BANDS
# Point 240 is 100 Hz, below f_L of the band
set damaged $band
lset damaged 240 1 13.2q
write_points garbled_value {band_pass with the gain at 100 Hz garbled} $damaged
set damaged $band
lset damaged 240 [lindex $band 240 0]
write_points missing_gain {band_pass with the gain at 100 Hz left out} $damaged
set damaged $band
lset damaged 240 1 nan
write_points nan_gain {band_pass with the gain at 100 Hz not a number} $damaged
set damaged $band
lset damaged 240 [lindex $band 241]
lset damaged 241 [lindex $band 240]
write_points falling_frequency {band_pass with the points at 100 and 105.9 Hz swapped} $damaged

# EDGE AT THE FIRST POINT
# Flat at 18.4 dB from 100 Hz to 10 kHz and 12 dB at 100 kHz. From 15.39 dB at 10 Hz, f_L is
# 10 ** (1 + 0.01 / 3.01) = 10.077 Hz; from 15.41 dB it lies outside the sweep. f_H is
# 10 ** (4 + 3 / 6.4) = 29427 Hz.
foreach {name first} {low_edge_past 15.39 low_edge_short 15.41} {
    write_points $name "flat 18.4 dB from 100 Hz to 10 kHz, $first dB at 10 Hz and 12 dB at 100 kHz" \
        [list [list 10 $first] {100 18.4} {1000 18.4} {10000 18.4} {100000 12}]
}

# SHORTEST CURVES
# With integer frequencies f_L is 300 sqrt(1000 / 300) = 547.72 Hz and f_H is 1000 sqrt(7.5) =
# 2738.6 Hz
write_points three_points {12.4 dB at 300 Hz, 18.4 dB at 1 kHz and 12.4 dB at 7.5 kHz} \
    {{300 12.4} {1000 18.4} {7500 12.4}}
write_points two_points {12.4 dB at 300 Hz and 18.4 dB at 1 kHz} {{300 12.4} {1000 18.4}}
