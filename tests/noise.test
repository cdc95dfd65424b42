package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec junction sizing step3 step4 noise sim pool benches startup layout} {
    source [file join $root lib $package.tcl]
}

proc within {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

set spec [spec::read [file join $root specs spike.tcl]]
set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]
set folder [file join $root build test noise]
file delete -force $folder
file mkdir $folder

# TESTBENCH
test noise-1.1 {the testbench runs .noise from the input source over the band, with the junction's include} -body {
    set text [benches::noise $spec $sizes]
    list [regexp {(?n)^vinp inp vss dc 0 ac 1$} $text] \
        [regexp {(?n)^noise v\(out, vss\) vinp dec 20 300 7000$} $text] \
        [regexp {(?n)^\.include "\$ROOT/build/pfga_spike/pfga_spike_pw2dn\.spice"$} $text] \
        [regexp {(?n)^let vin_rms_uv = inoise_total \* 1e6$} $text] [regexp {\* 6700\)\)} $text] \
        [regexp {(?n)^print nef$} $text] [regexp "(?n)^vb vb vss [dict get $sizes vb]\$" $text]
} -result {1 1 1 1 1 1 1}

test noise-1.2 {another band moves the sweep and the width of NEF} -body {
    set text [benches::noise [dict replace $spec band {20 300}] $sizes]
    list [regexp {(?n)^noise v\(out, vss\) vinp dec 20 20 300$} $text] [regexp {\* 280\)\)} $text]
} -result {1 1}

test noise-1.3 {a spec without a band is refused} -body {
    benches::noise [dict remove $spec band] $sizes
} -returnCodes error -match glob -result {*band*}

# NEF
# By hand at 27 C with 6.6938 uVrms and 0.35089 uA, the tt_27 figures of the testbench on the
# layout of the junction change: U_T = 25.865 mV, 4kT = 1.6576e-20 J, and
# 2 I / (pi U_T 4kT BW) = 7.0178e-7 / 9.0245e-18 = 7.7764e10, whose root times 6.6938e-6 is 1.8666.
test noise-2.1 {NEF against a hand calculation} -body {
    within [sizing::nef 6.6938e-6 0.35089e-6 27 6700] 1.8666 0.001
} -result 1

test noise-2.2 {NEF grows in proportion to the noise and to the root of the current, and falls as 1/T} -body {
    set base [sizing::nef 5e-6 1e-6 27 6700]
    list [within [expr {[sizing::nef 5e-6 4e-6 27 6700] / $base}] 2.0 1e-9] \
        [within [expr {[sizing::nef 5e-6 1e-6 327.15 6700] / $base}] 0.5 1e-9] \
        [within [expr {[sizing::nef 10e-6 1e-6 27 6700] / $base}] 2.0 1e-9]
} -result {1 1 1}

test noise-2.3 {the testbench's own NEF lines in ngspice agree with the hand form} -body {
    set text [benches::noise $spec $sizes]
    if {![regexp {(?n)^let kt = [^\n]*\nlet nef = [^\n]*$} $text lines]} {
        error "the testbench has no kt and nef lines"
    }
    set deck "* NEF lines of the noise testbench\n.temp 85\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
    append deck "set idd = \"0.82001\"\nlet inoise_total = 8.1876e-6\n$lines\nprint nef\n.endc\n.end\n"
    set figures [sim::run [file join $folder nef] $deck [dict get $spec seed] {nef}]
    list [within [dict get $figures nef] [sizing::nef 8.1876e-6 0.82001e-6 85 6700] 1e-6] \
        [within [dict get $figures nef] 2.9251 0.001]
} -result {1 1}

test noise-2.4 {a current, noise or band that is not a positive number, or a temperature below absolute zero, is refused} -body {
    set refused {}
    foreach arguments {{0 1e-6 27 6700} {5e-6 -1e-6 27 6700} {5e-6 1e-6 27 0} {5e-6 abc 27 6700}
            {5e-6 1e-6 -273.15 6700} {5e-6 1e-6 warm 6700}} {
        lappend refused [catch {sizing::nef {*}$arguments}]
    }
    set refused
} -result {1 1 1 1 1 1}

# HAND CHECKS ON THE SCHEMATIC
# The committed schematic at one corner with the p-well junction of sizing.tcl at leak times the card
# of record (none at 0). The .op prints the inverter's current, gm and gate capacitance and the
# junction's current, and the .noise the input-referred density at 300 Hz and, by generator, the
# thermal part of MN1 and MP1 and the diode's own shot noise, or with integrated set the noise
# integrated over the band alone.
proc hand_deck {corner leak {integrated 0}} {
    global root sizes
    lassign [sim::corner $corner] process temperature
    set text "* noise hand check at $corner\n[sim::model_lines $process][junction::model_lines].temp $temperature\n"
    append text ".options gmin=$::sim::gmin\n.include \"[file join $root designs pfga_spike pfga_spike.spice]\"\n"
    append text "xdut inp out vb vdd 0 pfga_spike\ncload out 0 1p\nvdd vdd 0 1.2\nvb vb 0 [dict get $sizes vb]\nvinp inp 0 dc 0 ac 1\n"
    if {$leak > 0} {
        append text [junction::line xpw xdut.in [dict get $sizes pw_tie] [junction::island $sizes] pw2dn $leak]\n
    }
    set n m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt
    set p m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt
    append text ".control\nop\n"
    foreach {name value} [list gm_n @$n\[gm\] gm_p @$p\[gm\] id_n "abs(@$n\[id\])" id_p "abs(@$p\[id\])" cgg_n @$n\[cgg\] cgg_p @$p\[cgg\]] {
        append text "let value = $value\necho \"$name = \$&value\"\n"
    }
    if {$leak > 0} {
        append text "let value = -@d.xpw.dpw2dn\[id\]\necho \"i_pw = \$&value\"\n"
    }
    if {$integrated} {
        append text "noise v(out) vinp dec 20 300 7000\nlet value = inoise_total\necho \"total = \$&value\"\n.endc\n.end\n"
        return $text
    }
    append text "noise v(out) vinp dec 10 300 7000 1\nsetplot previous\nlet referred = inoise_spectrum / onoise_spectrum\n"
    append text "let value = inoise_spectrum\[0\]\necho \"density_low = \$&value\"\n"
    append text "let value = sqrt(onoise.$n.id ^ 2 + onoise.$p.id ^ 2) * referred\nlet high = value\[length(value) - 1\]\necho \"white = \$&high\"\n"
    if {$leak > 0} {
        append text "let value = onoise_d.xpw.dpw2dn_id * referred\nlet low = value\[0\]\necho \"shot_low = \$&low\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

set channel [open [file join $root designs pfga_spike pfga_spike.spice] r]
set capacitance [startup::capacitances [read $channel] pfga_spike]
close $channel
set cin [dict get $capacitance cin]
set cf [dict get $capacitance cf]
set charge 1.602176634e-19
set pi [expr {acos(-1)}]

# Weak inversion puts 2 q I of channel noise in each device, and the two share one current, so
# the gate sees 2 q (I_N + I_P) / (gm_N + gm_P)^2. Closed round C_F with a large inverter gain, a
# source at the gate reaches the input divided by C_IN / (C_IN + C_F + C_G).
test noise-3.1 {the inverter's thermal floor at tt_27 by hand against the thermal part of the simulated density} -body {
    set figures [sim::run [file join $folder thermal] [hand_deck tt_27 1] [dict get $spec seed] {gm_n gm_p id_n id_p cgg_n cgg_p white}]
    dict with figures {
        set gate [expr {sqrt(2 * $charge * ($id_n + $id_p)) / ($gm_n + $gm_p)}]
        set hand [expr {$gate * ($cin + $cf + $cgg_n + $cgg_p) / $cin}]
    }
    set ratio [expr {[dict get $figures white] / $hand}]
    list [expr {$ratio > 0.8 && $ratio < 1.2}] [format %.2f $ratio]
} -match glob -result {1 *}

# The current into in flows out through C_IN alone for the signal, so its shot noise reaches the
# input as sqrt(2 q I) / (2 pi f C_IN).
test noise-4.1 {the p-well junction's shot noise at 300 Hz at fs_85 by hand against its own generator} -body {
    set with [sim::run [file join $folder shot] [hand_deck fs_85 1] [dict get $spec seed] {i_pw shot_low density_low}]
    set hand [expr {sqrt(2 * $charge * [dict get $with i_pw]) / (2 * $pi * 300 * $cin)}]
    list [expr {[dict get $with i_pw] > 0}] [within [dict get $with shot_low] $hand 0.02]
} -result {1 1}

test noise-4.2 {the same term against the density at 300 Hz with and without the junction} -body {
    set with [sim::run [file join $folder shot_again] [hand_deck fs_85 1] [dict get $spec seed] {i_pw density_low}]
    set without [sim::run [file join $folder no_shot] [hand_deck fs_85 0] [dict get $spec seed] {density_low}]
    set hand [expr {sqrt(2 * $charge * [dict get $with i_pw]) / (2 * $pi * 300 * $cin)}]
    set added [expr {sqrt([dict get $with density_low] ** 2 - [dict get $without density_low] ** 2)}]
    set ratio [expr {$added / $hand}]
    list [expr {$ratio > 0.75 && $ratio < 1.25}] [format %.2f $ratio]
} -match glob -result {1 *}

# LEF AREA
proc lef_file {name text} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test noise-5.1 {the area is width times height of the SIZE line} -body {
    sizing::lef_area [lef_file good.lef "MACRO pfga_spike\n  CLASS BLOCK ;\n  SIZE 86.660 BY 80.390 ;\nEND pfga_spike\n"]
} -result [expr {86.660 * 80.390}]

test noise-5.2 {a missing file, no SIZE line, two of them or a garbled one is refused} -body {
    set refused {}
    lappend refused [catch {sizing::lef_area [file join $folder none.lef]}]
    lappend refused [catch {sizing::lef_area [lef_file empty.lef "MACRO a\nEND a\n"]}]
    lappend refused [catch {sizing::lef_area [lef_file two.lef "SIZE 1 BY 2 ;\nSIZE 3 BY 4 ;\n"]}]
    lappend refused [catch {sizing::lef_area [lef_file garbled.lef "SIZE 86.660 BY ;\n"]}]
    lappend refused [catch {sizing::lef_area [lef_file zero.lef "SIZE 0 BY 80.0 ;\n"]}]
    set refused
} -result {1 1 1 1 1}

# GATES OF THE SWEEP
# A point that meets every row at two corners, with each figure then moved just past its limit
proc point {args} {
    set values [dict create thd 0.5 thd_corner fs_85 area 10000]
    foreach corner {tt_27 fs_85} {
        dict set values $corner [dict create idd 1e-6 noise 4e-6 peak 19.0 fh 50000.0]
    }
    foreach {path value} $args {
        dict set values {*}$path $value
    }
    return $values
}
set two [dict replace $spec corners {tt_27 fs_85}]

test noise-6.1 {a point inside every limit misses nothing} -body {
    sizing::noise_misses $two [point]
} -result {}

test noise-6.2 {a point just past each limit misses that row} -body {
    set misses {}
    foreach {path value} {{fs_85 peak} 15.99 {tt_27 peak} 20.51 {fs_85 fh} 6999.0 {tt_27 idd} 4.01e-6
            thd 0.801 area 40001} {
        lappend misses [lindex [sizing::noise_misses $two [point $path $value]] 0 0]
    }
    set misses
} -result {gain gain f_high supply_current thd area}

test noise-6.3 {a point just inside each limit misses nothing} -body {
    set misses {}
    foreach {path value} {{fs_85 peak} 16.0 {tt_27 peak} 20.5 {fs_85 fh} 7000.0 {tt_27 idd} 4.0e-6
            thd 0.8 area 40000} {
        lappend misses [llength [sizing::noise_misses $two [point $path $value]]]
    }
    set misses
} -result {0 0 0 0 0 0}

test noise-6.4 {the worst over the corners, in both orders, greatest and least} -body {
    list [sizing::noise_worst [point {tt_27 idd} 2e-6] {tt_27 fs_85} idd max] \
        [sizing::noise_worst [point {fs_85 idd} 2e-6] {tt_27 fs_85} idd max] \
        [sizing::noise_worst [point {tt_27 fh} 9000.0] {tt_27 fs_85} fh min] \
        [sizing::noise_worst [point {fs_85 fh} 9000.0] {tt_27 fs_85} fh min]
} -result {{2e-6 tt_27} {2e-6 fs_85} {9000.0 tt_27} {9000.0 fs_85}}

test noise-6.5 {the lowest noise at the corner is taken among the points that miss nothing, in both orders} -body {
    set quiet [dict replace [point {tt_27 noise} 3e-6] misses {}]
    set loud [dict replace [point {tt_27 noise} 5e-6] misses {}]
    set failing [dict replace [point {tt_27 noise} 1e-6] misses {{area 50000 {}}}]
    list [sizing::noise_choose [dict create a $quiet b $loud c $failing] tt_27] \
        [sizing::noise_choose [dict create c $failing b $loud a $quiet] tt_27] \
        [sizing::noise_choose [dict create c $failing] tt_27]
} -result {a a {}}

test noise-6.6 {the figures of a point are read from its run, and a missing figure or no noise fails} -body {
    set run [dict create a_idd 1e-6 a_noise 4e-6 a_density_low 1e-7 a_density_high 4e-8 a_peak 19.0 a_fh 5e4]
    list [dict get [sizing::noise_figures $run a tt_27] noise] \
        [catch {sizing::noise_figures [dict remove $run a_fh] a tt_27} message] $message \
        [catch {sizing::noise_figures [dict replace $run a_noise 0] a tt_27}] \
        [catch {sizing::noise_figures [dict replace $run a_noise nan] a tt_27}]
} -result {4e-6 1 {sizing: figure a_fh is missing from the noise sweep at tt_27} 1 1}

# POINTS AND DECKS
test noise-7.1 {every point holds MN1 at the share of MP1's W/L and one length, and one point has the design's MP1} -body {
    set points [sizing::noise_candidates $sizes]
    set kept 1
    set design 0
    foreach {label changes} $points {
        lassign [dict get $changes mn1] mn1_w mn1_l
        lassign [dict get $changes mp1] mp1_w mp1_l
        if {$mn1_l != $mp1_l || ($mn1_w > $sizing::min_w && ![within [expr {$mn1_w / $mp1_w}] $sizing::noise_share 0.01])} {set kept 0}
        if {$mn1_l == [dict get $sizes mn1_l] && $mp1_w == [dict get $sizes mp1_w] && $mp1_l == [dict get $sizes mp1_l]} {set design 1}
        foreach device {mn2 mp2 mn3} {
            if {[dict get $changes $device] ne [list [dict get $sizes ${device}_w] [dict get $sizes ${device}_l]]} {set kept 0}
        }
    }
    list [expr {[llength $points] / 2}] $kept $design
} -result [list [expr {[llength $sizing::noise_lengths] * [llength $sizing::noise_ratios]}] 1 1]

test noise-7.2 {each copy of the sweep deck has its own supply, source and .noise} -body {
    set core ".subckt pfga_core in out vb vdd vss\nXMN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=8.0 W=1.5 nf=1\nXMP1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8.0 W=3.36 nf=1\nXMN2 vdd out in in sky130_fd_pr__nfet_01v8_lvt L=8.0 W=0.42 nf=1\n.ends\n"
    set top ".subckt pfga_spike inp out vb vdd vss\nXCORE in out vb vdd vss pfga_core\nXCF1 in out sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1\n.ends\n"
    set candidates [list a [dict create mn1 {1.5 8.0} mp1 {3.36 8.0} mn2 {0.42 8.0} pw_tie out] \
        b [dict create mn1 {3.0 8.0} mp1 {6.72 8.0} mn2 {0.42 8.0} pw_tie out]]
    set text [sizing::noise_deck tt_27 $core $top $candidates {2 1} 0.05 {300 7000} 1.2 1p]
    list [regexp -all {(?n)^vdd_[ab] vdd_[ab] 0 1\.2$} $text] [regexp -all {(?n)^noise v\(out_[ab]\) vinp_[ab] dec 20 300 7000 1$} $text] \
        [regexp {(?n)^xa inp_a out_a vb vdd_a 0 top_a$} $text] [regexp {XMP1 [^\n]* L=8.0 W=6.72 } $text]
} -result {2 2 1 1}

# The sweep's own deck at the design's sizes against a plain .noise of the committed schematic
test noise-7.3 {the sweep's noise of the design at tt_27 agrees with a .noise of the committed schematic} -body {
    set channel [open [file join $root designs pfga_spike pfga_core.spice] r]
    set core [read $channel]
    close $channel
    set channel [open [file join $root designs pfga_spike pfga_spike.spice] r]
    set top [read $channel]
    close $channel
    dict set sizing::junction leak 1
    set deck [sizing::noise_deck tt_27 $core $top [list design [sizing::device_sizes $sizes]] [sizing::units_of $sizes] \
        [dict get $sizes vb] [dict get $spec band] [dict get $spec supply] [dict get $spec load]]
    set sweep [sim::run [file join $folder sweep] $deck [dict get $spec seed] {design_noise design_idd}]
    set direct [sim::run [file join $folder direct] [hand_deck tt_27 1 1] [dict get $spec seed] {total id_p}]
    list [within [dict get $sweep design_noise] [dict get $direct total] 0.01] \
        [within [dict get $sweep design_idd] [dict get $direct id_p] 0.01]
} -result {1 1}

# The rows' limits that the sweep copies, against the limits file of the specification
test noise-8.1 {the supply, THD and area limits of the sweep are those of signoff/pfga_spike.limits.toml} -body {
    set channel [open [file join $root signoff pfga_spike.limits.toml] r]
    set text [read $channel]
    close $channel
    set limits [dict create]
    foreach block [split [regsub -all {\[\[spec\]\]} $text \x01] \x01] {
        if {[regexp {(?n)^name = "([a-z_]+)"} $block -> name] && [regexp {(?n)^max = ([0-9.e+-]+)} $block -> max]} {
            dict set limits $name $max
        }
    }
    list [within [expr {[dict get $limits supply_current] * 1e-6}] $sizing::supply_limit 1e-9] \
        [expr {[dict get $limits thd] == $sizing::thd_limit}] [expr {[dict get $limits area] == $sizing::area_limit}]
} -result {1 1 1}

# REPORT
# Two points at two corners, each figure unequal between the corners
proc report_point {mn1 mp1 area} {
    set values [dict create changes [dict create mn1 $mn1 mp1 $mp1] thd_corner fs_85 thd 0.5 area $area misses {}]
    dict set values tt_27 [dict create idd 1e-6 noise 4e-6 peak 19.0 fh 50000.0 density_low 2.5e-7 density_high 4.2e-8]
    dict set values fs_85 [dict create idd 2e-6 noise 6e-6 peak 18.5 fh 40000.0 density_low 9.1e-7 density_high 7.3e-8]
    return $values
}
set report_points [dict create \
    l4p0 [report_point {1.8 4.0} {6.0 4.0} 12000] \
    l12p0 [report_point {0.42 12.0} {5.04 12.0} 15000]]

# By hand the gate area of MN1 and MP1 is 1.8 x 4.0 + 6.0 x 4.0 = 31.2 um2, and
# 0.42 x 12.0 + 5.04 x 12.0 = 65.5 um2
test noise-9.1 {the gate area of each row is W times L of MN1 and MP1 together} -body {
    set text [sizing::noise_report $two $sizes $report_points l4p0 tt_27 0]
    lmap line [regexp -all -inline -line {^\| (?:4|12)\.0 \|.*$} $text] {
        lassign [lmap cell [split $line |] {string trim $cell}] - length ratio mn1_w mp1_w area
        list $length $ratio $area
    }
} -result {{4.0 1.50 31} {12.0 0.42 66}}

test noise-9.2 {the densities of the point taken are those at the corner of the report, in nV/rtHz at the band's edges} -body {
    set text [sizing::noise_report $two $sizes $report_points l4p0 tt_27 0]
    regexp {density there is\s+(\S+) nV/rtHz at (\S+) Hz and\s+(\S+) nV/rtHz at (\S+) Hz} $text -> low low_edge high high_edge
    list $low $low_edge $high $high_edge
} -result {250 300 42 7000}

test noise-9.3 {a point taken without a density at the band's low edge, or with a garbled one, fails} -body {
    set missing $report_points
    dict unset missing l4p0 tt_27 density_low
    set garbled $report_points
    dict set garbled l4p0 tt_27 density_low n/a
    list [catch {sizing::noise_report $two $sizes $missing l4p0 tt_27 0} message] $message \
        [catch {sizing::noise_report $two $sizes $garbled l4p0 tt_27 0}]
} -result {1 {key "density_low" not known in dictionary} 1}

cleanupTests
