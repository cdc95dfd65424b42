package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec sizing step3 step4 sim pool benches mismatch} {
    source [file join $root lib $package.tcl]
}

set core {.subckt pfga_core in out vb vdd vss
XMN2 vdd out in in sky130_fd_pr__nfet_01v8_lvt L=8.0 W=0.42 nf=1
XMN3 in vb vss vss sky130_fd_pr__nfet_01v8_lvt L=8.0 W=0.42 nf=1
.ends
}
set top {.subckt pfga_spike inp out vb vdd vss
XCORE in out vb vdd vss pfga_core
XCIN1 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN2 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCF1 in out sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
.ends
}

# CAPACITOR CORNERS
test step4-1.1 {the capacitors low and high swap the kit's capacitor parameters, and nom keeps them} -body {
    set low [sizing::cap_header title sf_85 low]
    set high [sizing::cap_header title ss_m20 high]
    list [regexp {parameters_cap_low\.spice} $low] [regexp {parameters_cap_nom} $low] \
        [regexp {parameters_fet_sf\.spice} $low] [regexp {\.temp 85\n} $low] \
        [regexp {parameters_cap_high\.spice} $high] [regexp {\.temp -20\n} $high] \
        [regexp {parameters_cap_nom\.spice} [sizing::cap_header title tt_27 nom]]
} -result {1 0 1 1 1 1 1}

test step4-1.2 {a capacitor corner that is not nom, low or high is refused} -body {
    sizing::cap_header title tt_27 typical
} -returnCodes error -result "sim: capacitor corner 'typical' is not nom, low or high"

# MISMATCH AND CAPACITOR UNITS IN THE NETLIST
test step4-2.1 {a higher threshold of MN2 is a lower gate, from a source in series} -body {
    set text [sizing::core_mn2_shift $core 0.009]
    list [regexp {(?n)^XMN2 vdd mn2_gate in in } $text] [regexp {(?n)^vmn2_shift mn2_gate out dc -0.009\n\.ends} $text] \
        [regexp {(?n)^vmn2_shift mn2_gate out dc 0.009$} [sizing::core_mn2_shift $core -0.009]]
} -result {1 1 1}

test step4-2.2 {a core without MN2 is refused} -body {
    sizing::core_mn2_shift [string map {XMN2 XMN9} $core] 0.009
} -returnCodes error -result "sizing: the core netlist has no XMN2"

test step4-2.3 {units rewrite C_IN and C_F as counts of the unit, or as ideal capacitors} -body {
    set units [sizing::top_with $top top_a core_a {30 3}]
    set ideal [sizing::top_with $top top_b core_b {ideal 1e-13 1e-14}]
    list [regexp -all {(?n)^XCIN[0-9]+ in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1$} $units] \
        [regexp -all {(?n)^XCF[0-9]+ in out sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1$} $units] \
        [regexp {XCF3 [^\n]*\n\.ends} $units] [regexp -all {XC(IN|F)} $ideal] \
        [regexp {(?n)^cin in inp 1e-13$} $ideal] [regexp {(?n)^cf in out 1e-14$} $ideal]
} -result {30 3 1 0 1 1}

test step4-2.4 {a top cell without a unit of C_F takes no units, nor one whose array index is not a number} -body {
    list [catch {sizing::top_with [string map {XCF1 XCX1} $top] top_a core_a {10 1}} message] $message \
        [catch {sizing::top_with [string map {XCF1 XCF[a]} $top] top_a core_a {10 1}} message] $message
} -result {1 {sizing: the top cell pfga_spike has no unit of C_F from in to out} 1 {sizing: the top cell pfga_spike has no unit of C_F from in to out}}

# xschem names the units of an instance array XCIN[1], XCIN[0], and the decks that take units are
# the same whichever way the netlist names them
test step4-2.5 {the units of arrays are replaced as those numbered one by one} -body {
    set arrays [string map {XCIN1 XCIN[1] XCIN2 XCIN[0] XCF1 XCF[0]} $top]
    list [string equal [sizing::top_with $arrays top_a core_a {30 3}] [sizing::top_with $top top_a core_a {30 3}]] \
        [regexp {XC(IN|F)\[} [sizing::top_with $arrays top_a core_a {30 3}]]
} -result {1 0}

# FIGURES OF A COPY
proc figures {h1 h2 h3 source} {
    return [dict create d_1000_h1 $h1 d_1000_h2 $h2 d_1000_h3 $h3 d_1000_source $source]
}

test step4-3.1 {1 % second and 0.5 % third give 1.118 %, in either order, with level and gain} -body {
    set first [sizing::thd_figures [figures 0.05 0.0005 0.00025 0.005] d 1000 tt_27]
    set second [sizing::thd_figures [figures 0.05 0.00025 0.0005 0.005] d 1000 tt_27]
    list [format %.4f [dict get $first thd]] [format %.4f [dict get $second thd]] \
        [format %.1f [dict get $first level]] [format %.3f [dict get $first gain_db]]
} -result {1.1180 1.1180 100.0 20.000}

test step4-3.2 {a missing harmonic or a zero fundamental is an error} -body {
    list [catch {sizing::thd_figures [dict remove [figures 0.05 0.0005 0.00025 0.005] d_1000_h3] d 1000 tt_27} message] $message \
        [catch {sizing::thd_figures [figures 0 0.0005 0.00025 0.005] d 1000 tt_27} message] $message
} -result {1 {sizing: figure d_1000_h3 is missing from the step 4 run at tt_27} 1 {sizing: copy d at 1000 Hz has no fundamental at tt_27}}

# CEILING
proc cases {pairs} {
    set cases [dict create]
    foreach {vb thd fl} $pairs {
        dict set cases $vb [dict create worst [list $thd "nom nominal"] hot_fl $fl]
    }
    return $cases
}

test step4-4.1 {the highest V_B at the margin is taken, just past it is not, in either order of V_B} -body {
    set cases [cases {0.000 0.5 40.0 0.010 0.8 50.01 0.020 0.8001 60.0}]
    list [sizing::thd_ceiling $cases {0.000 0.010 0.020}] [sizing::thd_ceiling $cases {0.020 0.000 0.010}]
} -result {{0.010 1 50.1} {0.010 1 50.1}}

test step4-4.2 {where no V_B meets the margin the lowest stands, and the miss is flagged} -body {
    sizing::thd_ceiling [cases {0.010 0.9 50.0 0.000 0.85 40.0}] {0.010 0.000}
} -result {0.000 0 40.0}

test step4-4.3 {the THD limit is the locked thd row's} -body {
    set channel [open [file join $root signoff pfga_spike.limits.toml] r]
    set text [read $channel]
    close $channel
    regexp {name = "thd"\nfigure = "thd.thd_pct"\nmax = ([0-9.]+)\n} $text -> limit
    expr {$limit == $sizing::thd_limit}
} -result 1

test step4-4.4 {the V_B settings near a V_B are the grid two steps either way, none below 0} -body {
    list [sizing::vb_near 0.020] [sizing::vb_near 0.000]
} -result {{0.000 0.010 0.020 0.030 0.040} {0.000 0.010 0.020}}

# TRENDS
proc rows {values} {
    return [lmap value $values {dict create thd $value}]
}

test step4-5.1 {a peak inside the sweep rises and falls, and a sweep that only grows has no fall} -body {
    list [sizing::peak_of [rows {0.3 2.4 8.9 3.6 3.4}]] [sizing::peak_of [rows {3.4 3.6 8.9 2.4 0.3}]] \
        [sizing::peak_of [rows {0.3 0.5 0.7}]] [sizing::peak_of [rows {0.3 0.9 0.5 0.8 0.2}]]
} -result {{2 1 1} {2 1 1} {2 1 0} {1 1 0}}

# UNITS OF C_F
proc corner_shares {pairs} {
    set corners [dict create]
    foreach {corner share} $pairs {
        dict set corners $corner [dict create leakage_share $share]
    }
    return $corners
}

test step4-6.1 {the cold share is the largest away from the hot corners, in either order} -body {
    list [sizing::cold_share [corner_shares {ss_m20 0.02 tt_27 0.05 ff_85 0.9}] ff_85] \
        [sizing::cold_share [corner_shares {ff_85 0.9 tt_27 0.05 ss_m20 0.02}] ff_85]
} -result {{0.05 tt_27} {0.05 tt_27}}

test step4-6.2 {with only hot corners there is no cold share} -body {
    sizing::cold_share [corner_shares {ff_85 0.9}] ff_85
} -returnCodes error -result "sizing: no corner below the hot ones to hold the junction share at"

proc count_scan {entries} {
    set scan [dict create]
    foreach {count ok weak share} $entries {
        dict set scan $count [dict create ok $ok passes [list $weak 1 1] share $share]
    }
    return $scan
}

test step4-6.3 {the smallest passing count is taken} -body {
    sizing::choose_units [count_scan {1 0 1 0.2 2 1 1 0.1 4 1 1 0.05}]
} -result 2

test step4-6.4 {with none passing, the least share in weak inversion is taken, in either order} -body {
    list [sizing::choose_units [count_scan {1 0 1 0.3 2 0 1 0.2 4 0 0 0.1}]] \
        [sizing::choose_units [count_scan {4 0 0 0.1 2 0 1 0.2 1 0 1 0.3}]]
} -result {2 2}

test step4-6.5 {with none in weak inversion the scan is refused} -body {
    sizing::choose_units [count_scan {1 0 0 0.3 2 0 0 0.2}]
} -returnCodes error -result "sizing: step 4 finds no count of C_F units with MN3 in weak inversion at every corner"

# AGAINST THE THD TESTBENCH
proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test step4-7.1 {the levelled THD of step 4 is the thd testbench's at sf_85 on the schematic, within 1 %} -body {
    set spec [spec::read [file join $root specs spike.tcl]]
    set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]
    set core_text [contents [file join $root designs pfga_spike pfga_core.spice]]
    set top_text [contents [file join $root designs pfga_spike pfga_spike.spice]]
    set copy [dict create label design core [sizing::device_sizes $sizes] units [sizing::units_of $sizes] vb [dict get $sizes vb]]
    set deck [sizing::thd_deck [sizing::deck_header "step 4 against the bench" sf_85] $core_text $top_text \
        [list $copy] 1000 [dict get $spec supply] [dict get $spec load] 0]
    set step4 [sizing::thd_figures [sim::run [file join $root build test step4 levelled] $deck 1 {}] design 1000 sf_85]
    # The bench reads the junction as the layout measures it, and here as sizing predicts it
    set include [file join $root build test step4 pw2dn.spice]
    file mkdir [file dirname $include]
    sizing::write_junction $include $sizes
    set bench [string map [list {$ROOT/build/pfga_spike/pfga_spike_pw2dn.spice} $include] [benches::thd $spec $sizes]]
    set title [string range $bench 0 [string first \n $bench]]
    set bench "$title[sizing::deck_header bench sf_85].param vdd=[dict get $spec supply]\n$top_text\n[string range $bench [string length $title] end]"
    set figures [sim::run [file join $root build test step4 bench] $bench 1 {thd_pct gain_db vout_pp_mv}]
    puts "step4: THD at sf_85 [dict get $step4 thd] % in step 4 against [dict get $figures thd_pct] % in the testbench"
    list [expr {abs([dict get $step4 thd] / [dict get $figures thd_pct] - 1) < 0.01}] \
        [expr {abs([dict get $step4 gain_db] - [dict get $figures gain_db]) < 0.02}]
} -result {1 1}

# MISMATCH COPIES
# pool::run is swapped for one that keeps each deck and answers every figure it echoes with a
# fixed value, so that the copies of thd_cases are read from their decks without ngspice
proc canned_run {jobs {count ""}} {
    global decks
    set answers {h1 0.05 h2 0.0005 h3 0.00025 source 0.005 fl 40.0 fh 1e5 peak 19.0}
    set decks [dict create]
    set figures [dict create]
    foreach job $jobs {
        lassign $job key - deck
        dict set decks $key $deck
        set values [dict create]
        foreach {- name figure} [regexp -all -inline {echo "(\S+)_(h1|h2|h3|source|fl|fh|peak) = } $deck] {
            dict set values ${name}_$figure [dict get $answers $figure]
        }
        dict set figures $key $values
    }
    return $figures
}

proc canned_cases {sizes} {
    global root
    set core [contents [file join $root designs pfga_spike pfga_core.spice]]
    set top [contents [file join $root designs pfga_spike pfga_spike.spice]]
    set spec [dict replace [spec::read [file join $root specs spike.tcl]] corners {tt_27 ff_85}]
    rename ::pool::run ::pool::ngspice_run
    proc ::pool::run {jobs {count ""}} {canned_run $jobs}
    try {
        return [sizing::thd_cases $spec $sizes $core $top [file join $root build test step4 canned]]
    } finally {
        rename ::pool::run ""
        rename ::pool::ngspice_run ::pool::run
    }
}

# MN2's shift in mV as the deck writes it (a lower gate for a higher threshold), or none, and the
# copy's V_B in mV. A copy missing from the deck gives "".
proc copy_of {deck label} {
    set start [string first ".subckt core_$label " $deck]
    if {$start < 0} {return ""}
    set core [string range $deck $start [string first "\n.ends" $deck $start]]
    set shift none
    if {[regexp {(?n)^vmn2_shift mn2_gate \S+ dc (\S+)$} $core -> value]} {
        set shift [format %.2f [expr {1000 * $value}]]
    }
    regexp "(?n)^vb_$label vb_$label 0 (\\S+)\$" $deck -> vb
    return [list $shift [format %.2f [expr {1000 * $vb}]]]
}

set wide [sizing::read [file join $root tests cases sizing_mn2_wide.tcl]]

# From the kit, sigma of V_th is 2.976 mV at 0.42/8.0 um, so MN3 takes 3 sigma = 8.93 mV on V_B, and
# MN2 at 0.84/8.0 um takes 3 x 2.976 / sqrt(2) = 6.31 mV
test step4-8.1 {with the capacitors low, MN2 moves 3 sigma of its own size either way and V_B 3 sigma of MN3's, at V_B 50 mV} -body {
    canned_cases $wide
    set deck [dict get $decks ff_85_low]
    lmap suffix {"" _high _low _up_high _up_low} {copy_of $deck v0p050$suffix}
} -result {{none 50.00} {-6.31 58.93} {6.31 58.93} {-6.31 41.07} {6.31 41.07}}

test step4-8.2 {with the capacitors nominal, MN3's threshold is taken low alone, with MN2's either way} -body {
    set cases [canned_cases $wide]
    set deck [dict get $decks ff_85_nom]
    list [lmap suffix {"" _high _low _up_high _up_low} {copy_of $deck v0p050$suffix}] \
        [format %.3f [expr {3000 * [dict get $cases sigma_mn2]}]] [format %.3f [expr {3000 * [dict get $cases sigma_mn3]}]]
} -result {{{none 50.00} {-6.31 58.93} {6.31 58.93} {} {}} 6.314 8.929}

test step4-8.3 {a garbled width of MN2 is refused before any deck is run} -body {
    set decks {}
    list [catch {canned_cases [dict replace $wide mn2_w 0.8x4]} message] $message $decks
} -result {1 {mismatch: width '0.8x4' is not a number} {}}

cleanupTests
