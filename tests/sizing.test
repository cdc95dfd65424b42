package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib spec.tcl]
source [file join $root lib sizing.tcl]
source [file join $root lib sim.tcl]
set cases [file join $root tests cases]

# READER
test sizing-1.1 {the design's sizing file is read whole} -body {
    set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]
    list [dict size $sizes] [dict get $sizes mp2_l] [dict get $sizes cin_units]
} -result {17 20.0 20}

test sizing-1.2 {a missing key is named with the file} -body {
    sizing::read [file join $cases sizing_missing_key.tcl]
} -returnCodes error -match glob -result "*key 'mn3_l' is missing from *sizing_missing_key.tcl"

test sizing-1.3 {a value with a unit is refused} -body {
    sizing::read [file join $cases sizing_garbled_value.tcl]
} -returnCodes error -match glob -result "*key 'mp2_l' in *sizing_garbled_value.tcl is not a number*"

test sizing-1.4 {a width just below 0.42 um is refused} -body {
    sizing::check_value mn1_w 0.41
} -result "is below the lvt minimum width of 0.42 um"

test sizing-1.5 {the minimum width itself is taken} -body {
    sizing::check_value mn1_w 0.42
} -result ""

test sizing-1.6 {a length just below 0.35 um is refused} -body {
    sizing::check_value mp2_l 0.34
} -result "is below the lvt minimum length of 0.35 um"

test sizing-1.10 {values just past the other limits are refused} -body {
    lmap {key value} {vb -0.01 vb 1.21 cap_w 1.99 cap_l 30.01 cin_units 0 cf_units 1.5 cin_units 010
            fl_ceiling 0 fl_ceiling 1e6 fl_ceiling 60Hz} {
        expr {[sizing::check_value $key $value] ne ""}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test sizing-1.11 {values at those limits are taken} -body {
    lmap {key value} {vb 0.0 vb 1.2 cap_w 2.0 cap_l 30.0 cin_units 1 fl_ceiling 1e-3 fl_ceiling 999999} {
        sizing::check_value $key $value
    }
} -result {{} {} {} {} {} {} {}}

test sizing-1.7 {an unbalanced brace is refused} -body {
    sizing::read [file join $cases sizing_unbalanced_brace.tcl]
} -returnCodes error -match glob -result "*sizing_unbalanced_brace.tcl is not a list of key and value pairs"

test sizing-1.8 {a missing file is refused} -body {
    sizing::read [file join $cases no_such_sizing.tcl]
} -returnCodes error -match glob -result "sizing: cannot read *no_such_sizing.tcl"

test sizing-1.9 {the unit capacitor is 2 fF/um2 on the drawn size grown by 0.15 um} -body {
    format %.1f [sizing::unit_cap_ff {cap_w 10.0 cap_l 10.0}]
} -result 206.0

# REPORT SECTIONS
proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test sizing-3.1 {a section between two others is replaced once and the rest of the report is kept} -body {
    set path [file join $root build test sizing_sections sizing.md]
    file mkdir [file dirname $path]
    file copy -force [file join $cases sizing_sections.md] $path
    sizing::write_section $path "## Step 2: width of MN1" "Table of this run.\n"
    contents $path
} -result [contents [file join $cases sizing_sections_step2.md]]

# FESGATE VIEWS ON A BAD SIZING FILE
# A copy of the tool runs on a copy of the design folder, so the committed views stay untouched.
proc scratch_project {sizing} {
    global root
    set scratch [file join $root build test views_refusal]
    file delete -force $scratch
    file mkdir [file join $scratch designs pfga_spike] [file join $scratch specs]
    file copy [file join $root bin] [file join $root lib] $scratch
    file copy [file join $root specs spike.tcl] [file join $scratch specs]
    file copy $sizing [file join $scratch designs pfga_spike sizing.tcl]
    return $scratch
}

foreach {index case key} {1 sizing_missing_key.tcl mn3_l 2 sizing_garbled_value.tcl mp2_l} {
    test sizing-2.$index "fesgate views refuses $case with one line and writes nothing" -body {
        set scratch [scratch_project [file join $cases $case]]
        set code [catch {exec tclsh [file join $scratch bin fesgate] views [file join $scratch specs spike.tcl]} output]
        set lines [llength [split [string trim $output] \n]]
        set written [lsort [glob -nocomplain -tails -directory [file join $scratch designs pfga_spike] *]]
        list $code $lines [string match "*'$key'*[file join designs pfga_spike sizing.tcl]*" $output] $written \
            [file exists [file join $scratch build]]
    } -result {1 1 1 sizing.tcl 0}
}

test sizing-2.3 "fesgate views writes under build and leaves the design folder as it was" -body {
    set scratch [scratch_project [file join $root designs pfga_spike sizing.tcl]]
    exec tclsh [file join $scratch bin fesgate] views [file join $scratch specs spike.tcl]
    list [lsort [glob -nocomplain -tails -directory [file join $scratch designs pfga_spike] *]] \
        [lsort [glob -nocomplain -tails -directory [file join $scratch build pfga_spike views] *]]
} -result {sizing.tcl {benches pfga_core.sch pfga_core.spice pfga_core.sym pfga_spike.sch pfga_spike.spice pfga_spike.sym}}

# BAND EDGES
# A first-order high-pass at 100 Hz, buffered into a first-order low-pass at 10 kHz, swept at the
# sizing's 10 points a decade. By hand, |H|^2 = f^2/(f^2 + f1^2) f2^2/(f^2 + f2^2) peaks at
# sqrt(f1 f2) = 1 kHz, 0.0864 dB below 0 dB, and the two roots of the quadratic in f^2 that sets
# it 3 dB below that peak are the edges, 98.06 Hz and 10198 Hz. The high-pass alone has no upper
# edge inside the sweep and the low-pass no lower one, and those sides print -1.
proc band_run {} {
    global root
    set deck "* band edges
vin a 0 dc 0 ac 1
c1 a b 1u
r1 b 0 1591.549
e1 c 0 b 0 1
r2 c d 1591.549
c2 d 0 10n
e2 lp 0 a 0 1
r3 lp lpo 1591.549
c3 lpo 0 10n
.control
ac dec 10 1 1e6
[sizing::band_control d both][sizing::band_control b high][sizing::band_control lpo low]
.endc
.end
"
    return [sim::run [file join $root build test sizing_band] $deck 1 \
        {both_fl both_fh both_peak high_fl high_fh low_fl low_fh}]
}

proc near {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

test sizing-4.1 {the edges of a band-pass lie within 1 % of the hand figures, each on its own side} -body {
    set figures [band_run]
    list [near [dict get $figures both_fl] 98.06 0.01] [near [dict get $figures both_fh] 10198 0.01] \
        [expr {abs([dict get $figures both_peak] + 0.0864) < 0.0005}]
} -result {1 1 1}

test sizing-4.2 {a high-pass has no upper edge and a low-pass no lower one} -body {
    set figures [band_run]
    list [near [dict get $figures high_fl] 100 0.01] [dict get $figures high_fh] \
        [dict get $figures low_fl] [near [dict get $figures low_fh] 10000 0.01]
} -result {1 -1 -1 1}

cleanupTests
