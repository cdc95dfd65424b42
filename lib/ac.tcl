package provide fesgate::ac 1.0

namespace eval ac {
    variable start 1e-4      ;# Hz, the highest start of the sweep
    variable stop 1e9        ;# Hz
    variable per_decade 40   ;# sweep points a decade
    variable below 100       ;# the sweep starts at least this factor below the predicted f_L
    variable drop 3.0        ;# dB below the peak at f_L and f_H
}

# SWEEP
# The sweep starts two decades below the predicted f_L where that lies under its usual start
proc ac::first_frequency {predicted} {
    variable start
    variable below
    if {![string is double -strict $predicted] || [regexp -nocase {nan|inf} $predicted] || !($predicted > 0)} {
        error "ac: the predicted f_L is '$predicted', not a positive frequency"
    }
    return [expr {min($start, double($predicted) / $below)}]
}

# The top cell driven at inp with the spec's load on out. Ground is moved to the level of node in
# after a first .op, as in the op testbench, because the round-off of in's wiring resistors read
# near 0.5 V moves the cold-corner bias by a few mV.
# Control lines that echo the frequency and gain of the last .ac whole, which sim::parse reads as
# the points frequency_K and gain_K
proc ac::curve_lines {} {
    return "let gain = db(v(out))
let points = length(frequency)
echo \"points = \$&points\"
let swept = real(frequency)
echo vector frequency = \$&swept
echo vector gain = \$&gain
"
}

proc ac::deck {header netlist name vb supply load first} {
    variable stop
    variable per_decade
    return "* small-signal response of $name
.include \"$header\"
.include \"$netlist\"
vss vss 0 0
vdd vdd vss $supply
vb vb vss $vb
vinp inp vss dc 0 ac 1
xdut inp out vb vdd vss $name
cload out vss $load

.control
op
let shift = -v(xdut.in)
alter vss dc = shift
ac dec $per_decade [format %.6g $first] $stop
[curve_lines].endc
.end
"
}

# CURVE
# The curve {frequency gain} from the figures frequency_K and gain_K
proc ac::curve {figures} {
    if {![dict exists $figures points]} {
        error "ac: figure points is missing from the sweep"
    }
    set curve {}
    for {set k 0} {$k < int([dict get $figures points])} {incr k} {
        foreach key [list frequency_$k gain_$k] {
            if {![dict exists $figures $key]} {
                error "ac: figure $key is missing from the sweep"
            }
        }
        lappend curve [list [dict get $figures frequency_$k] [dict get $figures gain_$k]]
    }
    return $curve
}

# The peak of a curve in dB and the frequencies below and above it where the gain has fallen 3 dB
# under it, interpolated in log frequency. Of two equal peaks the lower in frequency is taken. A
# side that stays within 3 dB up to the end of the sweep is an error.
proc ac::band {curve} {
    variable drop
    set count [llength $curve]
    if {$count < 3} {
        error "ac: the curve has $count points"
    }
    set previous ""
    foreach point $curve {
        if {[llength $point] != 2} {
            error "ac: the curve holds '$point', not a point"
        }
        foreach value $point {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "ac: the curve holds '$value', not a number"
            }
        }
        set frequency [lindex $point 0]
        if {!($frequency > 0)} {
            error "ac: the curve holds the frequency $frequency Hz, which is not positive"
        }
        if {$previous ne "" && $frequency <= $previous} {
            error "ac: the frequency of the curve does not rise at $frequency Hz"
        }
        set previous $frequency
    }

    set top 0
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $curve $k 1] > [lindex $curve $top 1]} {
            set top $k
        }
    }
    lassign [lindex $curve $top] peak_hz peak
    set level [expr {$peak - $drop}]
    set band [dict create gain_db $peak peak_hz $peak_hz]
    foreach {side step end} {fl_hz -1 lowest fh_hz 1 highest} {
        set k [expr {$top + $step}]
        while {$k >= 0 && $k < $count && [lindex $curve $k 1] > $level} {
            incr k $step
        }
        if {$k < 0 || $k >= $count} {
            error "ac: the gain stays within $drop dB of its peak of [format %.2f $peak] dB\
                at [format %.4g $peak_hz] Hz up to the $end frequency of the sweep"
        }
        lassign [lindex $curve [expr {$k - $step}]] f0 g0
        lassign [lindex $curve $k] f1 g1
        set fraction [expr {($level - $g0) / ($g1 - $g0)}]
        dict set band $side [expr {$f0 * pow(double($f1) / $f0, $fraction)}]
    }
    return $band
}

# BENCH
# f_L, f_H and the midband gain from .ac of the top cell, beside the f_L that the startup
# testbench predicts. Figures in dB, Hz, mV and S, printed as name = number for signoff.
proc ac::run {spec sizes folder header netlist_path seed corner supply} {
    set name [dict get $spec name]
    set prediction [startup::predict $spec $sizes $folder $header $netlist_path $seed $corner $supply]
    set predicted [dict get $prediction fl_pred_hz]
    set first [first_frequency $predicted]

    # Pieces of in joined, as for the prediction
    set channel [open $netlist_path r]
    set text [startup::with_junction [startup::merge [read $channel] $name in] $name]
    close $channel
    set merged [file join $folder merged.spice]
    set channel [open $merged w]
    puts -nonewline $channel $text
    close $channel

    set figures [sim::run [file join $folder ac] \
        [deck $header $merged $name [dict get $sizes vb] $supply [dict get $spec load] $first] $seed points]
    set band [band [curve $figures]]
    set fl [dict get $band fl_hz]
    return [dict create gain_ac_db [dict get $band gain_db] fl_hz $fl fh_hz [dict get $band fh_hz] \
        fl_pred_hz $predicted fl_pred_ratio [expr {max($predicted / $fl, $fl / $predicted)}] \
        peak_hz [dict get $band peak_hz] vin_solved_mv [expr {[dict get $prediction vin] * 1000}] \
        g_fb [dict get $prediction g_fb] g_in [dict get $prediction g_in] \
        gain_inverter [dict get $prediction gain]]
}
