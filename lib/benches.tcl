package provide fesgate::benches 1.0

namespace eval benches {}

# Testbench decks that signoff runs at every corner. Each names the top cell, feeds it from the
# corner's {vdd} and prints its figures as name = number.
proc benches::write {spec sizes folder} {
    set benches [file join $folder benches]
    file mkdir $benches
    foreach bench {op thd noise} {
        set channel [open [file join $benches $bench.sp] w]
        puts -nonewline $channel [$bench $spec $sizes]
        close $channel
    }
}

# Where the benches' p-well include comes from: the layout's measurement, or at schematic level the
# estimate of `fesgate views`
proc benches::measured {spec} {
    if {[dict get $spec layout]} {
        return "as `fesgate layout` measured it"
    }
    return "as `fesgate views` estimated it from sizing.tcl"
}

proc benches::op {spec sizes} {
    set name [dict get $spec name]
    set vb [dict get $sizes vb]
    set load [dict get $spec load]
    return [string map [list @NAME@ $name @VB@ $vb @LOAD@ $load @MEASURED@ [measured $spec]] {* @NAME@ operating point at the corner's supply
* Written by fesgate views from the spec and sizing.tcl.
vss vss 0 0
vdd vdd vss {vdd}
vb vb vss @VB@
vinp inp vss 0
xdut inp out vb vdd vss @NAME@
cload out vss @LOAD@
* MN2's p-well junction, which the extraction leaves out, @MEASURED@
.include "$ROOT/build/@NAME@/@NAME@_pw2dn.spice"

.control
* The second .op moves ground to the level of node in. The RC extraction joins the pieces of in
* by wiring resistors down to 0.01 ohm, and read near 0.5 V their currents carry round-off of
* about 1e-14 A, which moves the cold-corner bias by a few mV against femtoamperes at in.
op
let shift = -v(xdut.in)
alter vss dc = shift
op
let vout_mv = (v(out) - v(vss)) * 1000
let vout_offset_mv = abs(v(out) - v(vss) - (v(vdd) - v(vss)) / 2) * 1000
let idd_ua = -i(vdd) * 1e6
print vout_mv
print vout_offset_mv
print idd_ua
.endc
.end
}]
}

# NOISE
# The .noise runs at the bias point that the op testbench finds, with ground moved to the level of
# node in. NEF takes the supply current of that point and the corner's temperature.
namespace eval benches {
    variable noise_points 20        ;# a decade
}

proc benches::noise {spec sizes} {
    variable noise_points
    set name [dict get $spec name]
    lassign [dict get $spec band] low high
    set map [list @NAME@ $name @MEASURED@ [measured $spec] @VB@ [dict get $sizes vb] @LOAD@ [dict get $spec load] @LOW@ $low @HIGH@ $high \
        @POINTS@ $noise_points @WIDTH@ [expr {$high - $low}]]
    return [string map $map {* @NAME@ input-referred noise from @LOW@ to @HIGH@ Hz
* Written by fesgate views from the spec and sizing.tcl.
vss vss 0 0
vdd vdd vss {vdd}
vb vb vss @VB@
vinp inp vss dc 0 ac 1
xdut inp out vb vdd vss @NAME@
cload out vss @LOAD@
* MN2's p-well junction, which the extraction leaves out, @MEASURED@. Its shot
* noise is part of the diode's noise.
.include "$ROOT/build/@NAME@/@NAME@_pw2dn.spice"

.control
op
let shift = -v(xdut.in)
alter vss dc = shift
op
let idd_ua = -i(vdd) * 1e6
set idd = "$&idd_ua"
print idd_ua
noise v(out, vss) vinp dec @POINTS@ @LOW@ @HIGH@
let vin_rms_uv = inoise_total * 1e6
let kt = 1.380649e-23 * ($temp + 273.15)
let nef = inoise_total * sqrt(2 * $idd * 1e-6 / (pi * (kt / 1.602176634e-19) * 4 * kt * @WIDTH@))
print vin_rms_uv
print nef
* The density curve goes beside the deck, where the datasheet reads it. The spectra are the plot
* before the integrated one, and ngspice numbers its plots over the whole run, so none is named.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum
.endc
.end
}]
}

# THD AND GAIN
namespace eval benches {
    variable settle_cycles 20       ;# of the tone, from the operating point
    variable window_cycles 10
    variable cycle_points 400
    variable search_points 100      ;# a cycle, at least, in the sizing's THD runs: its largest step
    variable target_mvpp 102.5      ;# output fundamental, inside the 100 to 105 mVpp of the thd row
    variable probe_amplitude 1e-3   ;# V, the small-signal pass that measures the corner's gain
    variable passes 3
}

# Control lines that define harmonic(wave, t, f), the amplitude at frequency f over a uniform grid
# of whole cycles of the tone
proc benches::harmonic_function {} {
    return "define harmonic(wave, t, f) 2 * sqrt(mean(wave * cos(2 * pi * f * t)) ^ 2 + mean(wave * sin(2 * pi * f * t)) ^ 2)\n"
}

# The transient of one pass, as {step stop start}. The stop is one step short of the whole
# window, so that the uniform grid holds exactly window_cycles periods and no repeated end point.
proc benches::window {tone} {
    variable settle_cycles
    variable window_cycles
    variable cycle_points
    set period [expr {1.0 / $tone}]
    set step [expr {$period / $cycle_points}]
    set start [expr {$settle_cycles * $period}]
    set stop [expr {$start + $window_cycles * $period - $step}]
    return [list [format %.6g $step] [format %.10g $stop] [format %.10g $start]]
}

# The largest internal step of the sizing's THD runs, a search_points'th of the tone's period. Their
# grid stays the testbench's, and only the solver may step further between its points: at a
# hundredth of the period THD moved by 1 % of itself or less on the spike design's sizing, whose
# runs took a third of the time, and step4-7.1 holds the sizing's THD to the testbench's.
proc benches::search_maximum {tone} {
    variable search_points
    return [format %.6g [expr {1.0 / $tone / $search_points}]]
}

proc benches::thd {spec sizes} {
    variable target_mvpp
    variable probe_amplitude
    variable passes
    set name [dict get $spec name]
    set tone [dict get $spec tone]
    lassign [window $tone] step stop start
    set counts {}
    for {set pass 0} {$pass < $passes} {incr pass} {lappend counts $pass}
    set map [list @NAME@ $name @MEASURED@ [measured $spec] @VB@ [dict get $sizes vb] @LOAD@ [dict get $spec load] @TONE@ $tone \
        @STEP@ $step @STOP@ $stop @START@ $start @TARGET@ $target_mvpp @PROBE@ $probe_amplitude \
        @PASSES@ $counts \
        @HARMONIC@ [harmonic_function] @TONE2@ [expr {2 * $tone}] @TONE3@ [expr {3 * $tone}]]
    return [string map $map {* @NAME@ THD and gain at @TONE@ Hz with the source set for @TARGET@ mVpp out
* Written by fesgate views from the spec and sizing.tcl.
vss vss 0 0
vdd vdd vss {vdd}
vb vb vss @VB@
vinp inp vss dc 0 sin(0 @PROBE@ @TONE@)
xdut inp out vb vdd vss @NAME@
cload out vss @LOAD@
* MN2's p-well junction, which the extraction leaves out, @MEASURED@
.include "$ROOT/build/@NAME@/@NAME@_pw2dn.spice"

.control
@HARMONIC@
* Ground moves to the level of node in, as in the op testbench, before every transient
op
let shift = -v(xdut.in)
alter vss dc = shift

* The first pass measures the gain at a small amplitude, and each later one scales the source
* by the output it gave, until the fundamental lies within 100 to 105 mVpp.
set amplitude = @PROBE@
foreach pass @PASSES@
  alter @vinp[sin] = [ 0 $amplitude @TONE@ ]
  tran @STEP@ @STOP@ @START@ @STEP@
  linearize v(out) v(inp) v(vss)
  let wave = v(out) - v(vss)
  let source = v(inp) - v(vss)
  let level = 2000 * harmonic(wave, time, @TONE@)
  echo "pass $pass: source $amplitude V, fundamental $&level mVpp"
  let within = level >= 100 & level <= 105
  if $pass > 0 & within
    break
  end
  let scaled = $amplitude * @TARGET@ / level
  set amplitude = "$&scaled"
end

* Equation 1 up to the third harmonic and Equation 2 of the PFGA paper, Section 6
let v1 = harmonic(wave, time, @TONE@)
let vout_pp_mv = 2000 * v1
let gain_db = 20 * log10(v1 / harmonic(source, time, @TONE@))
let thd_pct = 100 * sqrt(harmonic(wave, time, @TONE2@) ^ 2 + harmonic(wave, time, @TONE3@) ^ 2) / v1
print gain_db
print vout_pp_mv
print thd_pct
set wr_singlescale
set wr_vecnames
wrdata thd_wave.txt wave source
.endc
.end
}]
}
