package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec sizing step4 sim benches junction} {
    source [file join $root lib $package.tcl]
}
set spec [spec::read [file join $root specs spike.tcl]]
set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]

proc within {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

# The thd deck over a cell of the caller's, at tt_27, in a run folder of its own
proc run_bench {name cell} {
    global root spec sizes
    set header "[sim::model_lines tt].temp 27\n.options gmin=$::sim::gmin\n.param vdd=[dict get $spec supply]\n"
    set deck [benches::thd $spec $sizes]
    # The behavioural cells have no p-well, so the layout's junction include is left out
    set deck [regsub {(?n)^\.include "\$ROOT/[^\n]*_pw2dn\.spice"\n} $deck ""]
    set title [string range $deck 0 [string first \n $deck]]
    set deck "$title$header$cell\n[string range $deck [string length $title] end]"
    return [sim::run [file join $root build test thd $name] $deck 1 {gain_db vout_pp_mv thd_pct}]
}

# A behavioural amplifier, out = 0.6 + gain x + second x^2 + third x^3 with x the input. Node in
# sits at vss, so that the bench's ground shift is nil.
proc polynomial {gain second third} {
    return ".subckt pfga_spike inp out vb vdd vss
vin_node in vss 0
bamp out vss v = 0.6 + $gain * v(inp, vss) + $second * v(inp, vss) ^ 2 + $third * v(inp, vss) ^ 3
.ends"
}

# By hand, for x = A sin: fundamental gain A + 3 third A^3 / 4, second harmonic second A^2 / 2,
# third harmonic third A^3 / 4
proc by_hand {gain second third figures} {
    set h1 [expr {[dict get $figures vout_pp_mv] / 2000.0}]
    set amplitude [expr {$h1 / pow(10.0, [dict get $figures gain_db] / 20.0)}]
    set fundamental [expr {$gain * $amplitude + 0.75 * $third * $amplitude ** 3}]
    set thd [expr {100.0 * hypot(0.5 * $second * $amplitude ** 2, 0.25 * $third * $amplitude ** 3) / $fundamental}]
    return [list [expr {20.0 * log10($fundamental / $amplitude)}] $thd $fundamental $h1]
}

# WINDOW
test thd-1.1 {the window holds whole cycles of the tone, without the repeated end point} -body {
    lmap tone {1000 100} {
        lassign [benches::window $tone] step stop start
        list [expr {round(($stop - $start + $step) * $tone * 1e6) / 1e6}] \
            [expr {round($start * $tone * 1e6) / 1e6}] [expr {round($step * $tone * 400 * 1e6) / 1e6}]
    }
} -result {{10.0 20.0 1.0} {10.0 20.0 1.0}}

test thd-1.2 {the deck runs at the spec's tone and the design's V_B} -body {
    set deck [benches::thd $spec $sizes]
    # The behavioural cells have no p-well, so the layout's junction include is left out
    set deck [regsub {(?n)^\.include "\$ROOT/[^\n]*_pw2dn\.spice"\n} $deck ""]
    list [regexp {(?n)^vinp inp vss dc 0 sin\(0 1e-3 1000\)$} $deck] \
        [regexp "(?n)^vb vb vss [dict get $sizes vb]\$" $deck] \
        [regexp {harmonic\(wave, time, 3000\)} $deck] [regexp {wrdata thd_wave.txt wave source} $deck]
} -result {1 1 1 1}

test thd-1.3 {the sizing's THD runs keep the bench's grid and step at most a hundredth of the period} -body {
    set views [file join $root designs pfga_spike]
    set texts {}
    foreach file {pfga_core.spice pfga_spike.spice} {
        set channel [open [file join $views $file] r]
        lappend texts [read $channel]
        close $channel
    }
    set copy [dict create label a core [sizing::device_sizes $sizes] units {} vb [dict get $sizes vb]]
    set text [sizing::thd_deck "* trial\n" {*}$texts [list $copy] {1000 100} 1.2 1p 0]
    list [regexp -all -line {^tran .*$} $text] [lsort -unique [regexp -all -inline -line {^tran .*$} $text]] \
        [benches::search_maximum 1000] [benches::search_maximum 100]
} -result {6 {{tran 2.5e-05 0.299975 0.2 0.0001} {tran 2.5e-06 0.0299975 0.02 1e-05}} 1e-05 0.0001}

# EQUATIONS 1 AND 2 AGAINST A HAND CALCULATION
test thd-2.1 {THD and gain of a known polynomial match the hand figures within 0.5 %} -body {
    set figures [run_bench polynomial [polynomial 8.0 20.0 300.0]]
    lassign [by_hand 8.0 20.0 300.0 $figures] gain thd fundamental h1
    puts "thd: polynomial gain [dict get $figures gain_db] dB against $gain dB,\
        THD [dict get $figures thd_pct] % against $thd %"
    list [within [dict get $figures thd_pct] $thd 0.005] [expr {abs([dict get $figures gain_db] - $gain) < 0.01}] \
        [within $h1 $fundamental 0.005]
} -result {1 1 1}

test thd-2.2 {the third harmonic alone is counted, and with the sense of the second reversed THD stays} -body {
    set odd [run_bench odd [polynomial 8.0 0.0 3000.0]]
    set reversed [run_bench reversed [polynomial 8.0 -20.0 300.0]]
    list [within [dict get $odd thd_pct] [lindex [by_hand 8.0 0.0 3000.0 $odd] 1] 0.005] \
        [within [dict get $reversed thd_pct] [lindex [by_hand 8.0 -20.0 300.0 $reversed] 1] 0.005]
} -result {1 1}

# LEVEL AT EVERY GAIN (design review R3)
test thd-3.1 {a low-gain amplifier still gets 100 to 105 mVpp out} -body {
    set figures [run_bench low_gain [polynomial 4.0 20.0 300.0]]
    set level [dict get $figures vout_pp_mv]
    list [expr {$level >= 100 && $level <= 105}] [expr {abs([dict get $figures gain_db] - 12.04) < 0.1}]
} -result {1 1}

test thd-3.2 {an amplifier that compresses at the level is rescaled on the third pass} -body {
    set figures [run_bench compressed [polynomial 8.0 0.0 -20000.0]]
    set level [dict get $figures vout_pp_mv]
    list [expr {$level >= 100 && $level <= 105}] [expr {[dict get $figures gain_db] < 17.8}]
} -result {1 1}

test thd-3.3 {an amplifier that saturates below 100 mVpp prints the level it reached, so that thd_level fails} -body {
    set figures [run_bench saturated [polynomial 8.0 0.0 -60000.0]]
    set level [dict get $figures vout_pp_mv]
    list [expr {$level < 100}] [expr {$level > 75}]
} -result {1 1}

# AGAINST THE NUMPY FFT ON THE DESIGN
test thd-4.1 {the design's THD at tt_27 agrees with checks/thd_fft.py within 0.05 points} -body {
    set channel [open [file join $root designs pfga_spike pfga_spike.spice] r]
    set cells [read $channel]
    close $channel
    set figures [run_bench design $cells]
    set folder [file join $root build test thd design]
    file copy -force [file join $folder ngspice.out] [file join $folder run.log]
    set output [exec python3 [file join $root checks thd_fft.py] --tone 1000 --folder $folder]
    regexp {thd_fft_pct = (\S+)} $output -> fft
    regexp {thd_delta_pct = (\S+)} $output -> delta
    puts "thd: design at tt_27 [dict get $figures thd_pct] % by Equation 1, $fft % by numpy,\
        [dict get $figures vout_pp_mv] mVpp, [dict get $figures gain_db] dB"
    list [expr {$delta < 0.05}] [expr {abs(abs($fft - [dict get $figures thd_pct]) - $delta) < 1e-9}] \
        [expr {[dict get $figures vout_pp_mv] >= 100 && [dict get $figures vout_pp_mv] <= 105}]
} -result {1 1 1}

cleanupTests
