package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec junction sizing step3 sim pool vtc startup ac benches step4 model} {
    source [file join $root lib $package.tcl]
}
set cases [file join $root tests cases model]
set work [file join $root build test model]
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

# Figures of both runs alike, with one key of the model's changed
proc sides {{key ""} {value ""}} {
    set netlist [dict create vout_mv 600.0 gain_db 18.9 fl_hz 40.0 fh_hz 3.3e5 thd_pct 0.5 tran_s 1.2]
    set model $netlist
    if {$key ne ""} {
        dict set model $key $value
    }
    return [list $model $netlist]
}

proc judged {key value} {
    lassign [sides $key $value] model netlist
    return [model::misses [model::differences $model $netlist]]
}

# LIMITS
test model-1.1 {equal runs give zero differences, a time ratio of 1 and no miss} -body {
    lassign [sides] model netlist
    set figures [model::differences $model $netlist]
    list [dict get $figures vout_diff_mv] [dict get $figures fl_diff_pct] [dict get $figures thd_ratio] \
        [dict get $figures time_ratio] [model::misses $figures]
} -result {0.0 0.0 1.0 1.0 {}}

test model-1.2 {Vout 10.01 mV off misses the row, 9.99 mV off meets it} -body {
    list [judged vout_mv 610.01] [judged vout_mv 589.99] [judged vout_mv 609.99]
} -result {vout_diff_mv vout_diff_mv {}}

test model-1.3 {a gain 0.51 dB off misses the row either way, 0.49 dB meets it} -body {
    list [judged gain_db 19.41] [judged gain_db 18.39] [judged gain_db 19.39]
} -result {gain_diff_db gain_diff_db {}}

test model-1.4 {f_L 10.1 % above or below misses the row, 9.9 % meets it} -body {
    list [judged fl_hz 44.04] [judged fl_hz 35.96] [judged fl_hz 43.96]
} -result {fl_diff_pct fl_diff_pct {}}

test model-1.5 {f_H 10.1 % above or below misses the row, 9.9 % meets it} -body {
    list [judged fh_hz 3.6333e5] [judged fh_hz 2.9667e5] [judged fh_hz 3.6267e5]
} -result {fh_diff_pct fh_diff_pct {}}

test model-1.6 {THD 1.31 times the netlist's, or the netlist's 1.31 times the model's, misses the row} -body {
    list [judged thd_pct 0.655] [judged thd_pct [expr {0.5 / 1.31}]] [judged thd_pct 0.645] \
        [judged thd_pct [expr {0.5 / 1.29}]]
} -result {thd_ratio thd_ratio {} {}}

test model-1.7 {a figure missing from one run is an error} -body {
    lassign [sides] model netlist
    model::differences [dict remove $model fh_hz] $netlist
} -returnCodes error -match glob -result {*model run gives no fh_hz*}

test model-1.8 {a THD of zero is an error, not a ratio} -body {
    lassign [sides] model netlist
    dict set netlist thd_pct 0
    model::differences $model $netlist
} -returnCodes error -match glob -result {*netlist run gives thd_pct = 0*}

test model-1.9 {a figure left out of the differences misses its row} -body {
    lassign [sides] model netlist
    model::misses [dict remove [model::differences $model $netlist] thd_ratio]
} -result thd_ratio

# CARDS
test model-2.1 {a card file as fesgate model writes it gives every key of sf_85} -body {
    set card [model::read_card [case cards_good.spice] pfga_spike sf_85]
    list [llength [dict keys $card]] [expr {[dict keys $card] eq $model::card_keys}] [expr {[dict get $card vb0] == 0.05}]
} -result {31 1 1}

test model-2.2 {a missing card file is an error} -body {
    model::read_card [case no_such_cards.spice] pfga_spike sf_85
} -returnCodes error -match glob -result {model: cannot read *no_such_cards.spice}

foreach {number file words pattern} {
    3 cards_missing_key.spice "a card without go" {*has no go}
    4 cards_garbled_value.spice "go with two decimal points" {*go=1.2.3e-07, not a number}
    5 cards_unknown_key.spice "a key that the module does not take" {*unknown key gout}
    6 cards_twice.spice "a corner given twice" {*holds corner sf_85 twice}
    7 cards_garbled_line.spice "a line that is no .model line" {*cannot read the line 'pfga_spike_sf_85 go=1e-7'*}
    8 cards_nan.spice "i3 as nan" {*i3=nan, not a number}
} {
    test model-2.$number "$words is an error" -body {
        model::read_card [case $file] pfga_spike sf_85
    } -returnCodes error -match glob -result $pattern
}

test model-2.9 {a corner that the file does not hold is an error} -body {
    model::read_card [case cards_good.spice] pfga_spike ff_85
} -returnCodes error -match glob -result {*holds no card for corner ff_85}

test model-2.10 {a corner of a model by another name is an error} -body {
    model::read_card [case cards_good.spice] pfga_lfp sf_85
} -returnCodes error -match glob -result {*cannot read the line*}

test model-2.11 {the bench refuses a card fitted at another leakage than the corner's} -body {
    set spec [spec::read [file join $root specs spike.tcl]]
    set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]
    model::bench $spec $sizes $root $work header.spice netlist.spice 1 tt_85_leak3 1.2 1
} -returnCodes error -match glob -result {*card of tt_85_leak3 is fitted at pw2dn_leak = 3 and VDD = 1.2 V, but the bench runs at 1 and 1.2 V}

test model-2.12 {the bench takes a card at its own supply, or within 1 nV of it, and refuses one just past that either way} -body {
    set spec [spec::read [file join $root specs spike.tcl]]
    set toml [file join $root signoff pfga_spike.toml]
    set results {}
    foreach supply {1.2 1.2000000005 1.2000000015 1.1999999985} {
        if {[catch {model::fitted_corner $spec $toml tt_27 $supply 1} fitted]} {
            lappend results [string match "*card of tt_27 is fitted at pw2dn_leak = 1 and VDD = 1.2 V,*" $fitted]
        } else {
            lappend results [dict get $fitted name]
        }
    }
    set results
} -result {tt_27 tt_27 1 1}

test model-2.13 {a corner that is neither the spec's nor a crossing is refused} -body {
    model::fitted_corner [spec::read [file join $root specs spike.tcl]] [file join $root signoff pfga_spike.toml] \
        tt_85_cap_low 1.2 1
} -returnCodes error -match glob -result {model: corner tt_85_cap_low is neither the spec's nor a crossing of *pfga_spike.toml}

# CORNERS
test model-3.1 {the signoff configuration gives ten crossings, five with the junction at 3} -body {
    set crossings [model::crossings [file join $root signoff pfga_spike.toml]]
    list [llength $crossings] \
        [llength [lsearch -all -exact [lmap corner $crossings {dict get $corner leak}] 3]] \
        [lsort -unique [lmap corner $crossings {dict get $corner cap}]]
} -result {10 5 {high low nom}}

test model-3.2 {the spec's corners and the crossings make 21, with no name twice} -body {
    set corners [model::corners [spec::read [file join $root specs spike.tcl]] [file join $root signoff pfga_spike.toml]]
    set names [lmap corner $corners {dict get $corner name}]
    list [llength $names] [llength [lsort -unique $names]] [lindex $names 0] [lindex $names end]
} -result {21 21 tt_27 sf_85_leak3}

test model-3.3 {a crossing of the capacitors and one of the leakage are read with their values} -body {
    lmap corner [model::crossings [case crossing_good.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner temp] [dict get $corner cap] [dict get $corner leak]
    }
} -result {{sf_85_cap_low sf 85 low 1} {fs_85_leak3 fs 85 nom 3}}

foreach {number file words pattern} {
    4 crossing_unknown_key.toml "a corner key spelt tmp" {*line 20 of *sets 'tmp', which a corner does not take}
    5 crossing_garbled.toml "vdd without its equals sign" {*line 11 of *'vdd 1.2', is not a key and a value}
    6 crossing_unpaired.toml "res low with cap high" {*corner sf_85_cap_low has res low and cap high*}
    7 crossing_leak_word.toml "pw2dn_leak as a word" {*corner fs_85_leak3 has params*}
    8 crossing_open_string.toml "a string left open" {*line 2 of *is not a key and a value}
} {
    test model-3.$number "$words is an error" -body {
        model::crossings [case $file]
    } -returnCodes error -match glob -result $pattern
}

test model-3.9 {a missing configuration is an error} -body {
    model::crossings [case no_such.toml]
} -returnCodes error -match glob -result {model: cannot read *no_such.toml}

# FIT
# Curves made from known parameters, on the sweeps of the curve deck, with the junction currents
# beside each channel
namespace eval known {
    variable supply 1.2
    variable vb 0.05
    variable vin 0.5
    variable vout 0.6
    variable gain 250.0
    variable go 2e-8
    variable i2 1e-12
    variable s2 0.035
    variable ip 2e-13
    variable sp 0.04
    variable ipw 1e-12
    variable spw 0.03
    variable i3 8e-13
    variable s3 0.036
    variable l3 0.2
    variable j2 1e-14
    variable jp 5e-15
    variable j3 -3e-14
    variable cio 3e-14
    variable cio1 -1e-14
    variable cio2 3e-14
    variable cout 8e-14
    variable cout1 1e-14
    variable cout2 2e-14
}

proc known::curves {} {
    namespace upvar ::known supply supply vb vb vin vin vout vout gain gain go go i2 i2 s2 s2 ip ip sp sp \
        ipw ipw spw spw i3 i3 s3 s3 l3 l3 j2 j2 jp jp j3 j3 cio cio cio1 cio1 cio2 cio2 cout cout cout1 cout1 \
        cout2 cout2
    set figures [dict create]
    set slope [expr {4.0 * $gain / $supply}]
    set start [format %.7f [expr {$vin - $model::vtc_half}]]
    set count [expr {int(round(2 * $model::vtc_half / $model::vtc_step)) + 1}]
    dict set figures vtc_points $count
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$start + $k * $model::vtc_step}]
        dict set figures vtc_0_$k $x
        dict set figures vtc_1_$k [expr {$supply / (1 + exp($slope * ($x - $vin) + 2e7 * ($x - $vin) ** 3))}]
    }
    foreach {sweep first last step} [list go [expr {$vout - $model::go_half}] [expr {$vout + $model::go_half}] $model::go_step \
            buffer [expr {$vin + $model::buffer_low}] [expr {$vin + $model::buffer_high}] $model::buffer_step \
            vb [expr {$vb - $model::mn3_off}] [expr {$vb + $model::mn3_window}] $model::mn3_step \
            vin [expr {$vin - $model::mn3_window}] [expr {$vin + $model::mn3_window}] $model::mn3_step] {
        set count [expr {int(round(($last - $first) / $step)) + 1}]
        dict set figures ${sweep}_points $count
        for {set k 0} {$k < $count} {incr k} {
            set x [expr {$first + $k * $step}]
            dict set figures ${sweep}_0_$k $x
            set d [expr {$x - $vin}]
            set d0 [expr {$vout - $vin}]
            switch $sweep {
                go {dict set figures go_1_$k [expr {-$go * ($x - $vout)}]}
                buffer {
                    set mn2 [expr {$i2 * exp(($d - $d0) / $s2) + $j2}]
                    set mp2 [expr {$jp - $ip * exp(($d0 - $d) / $sp)}]
                    set pw [expr {$ipw * (1 - exp(-$d / $spw))}]
                    set mn3 [expr {$j3 - $i3}]
                    dict set figures buffer_1_$k [expr {$mn2 + $mp2 + $pw + $mn3}]
                    dict set figures buffer_2_$k $mn2
                    dict set figures buffer_3_$k $mp2
                    dict set figures buffer_4_$k $pw
                    set x [expr {$d - $d0}]
                    dict set figures buffer_5_$k [expr {$cio + $cio1 * $x + $cio2 * $x * $x}]
                    dict set figures buffer_6_$k [expr {$cout + $cout1 * $x + $cout2 * $x * $x}]
                }
                vb {dict set figures vb_1_$k [expr {$j3 - $i3 * exp(($x - $vb) / $s3)}]}
                vin {dict set figures vin_1_$k [expr {$j3 - $i3 * (1 + $l3 * ($x - $vin))}]}
            }
        }
    }
    return $figures
}

proc near {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

test model-4.1 {the fit gives back the currents, slopes and conductance that made the curves within 0.5 %, and the junctions within 0.1 % of MN3's current} -body {
    lassign [model::fit [dict create vin_loop $known::vin vout_loop $known::vout] [known::curves] \
        $known::supply $known::vb] card residuals
    set found {}
    foreach key {i2 s2 ip sp ipw spw i3 s3 l3 go cio1 cio2 cout1 cout2} {
        if {![near [dict get $card $key] [set known::$key] 0.005]} {
            lappend found "$key [dict get $card $key] against [set known::$key]"
        }
    }
    # The junctions are read where the channels are off, which leaves about 2e-4 of MN3's current in them
    if {abs([dict get $card ij] - ($known::j2 + $known::jp + $known::j3)) > 1e-3 * $known::i3} {
        lappend found "ij [dict get $card ij]"
    }
    if {![near [dict get $residuals gain] $known::gain 0.005]} {
        lappend found "gain [dict get $residuals gain]"
    }
    set found
} -result {}

# The committed card of the worst hot corner against the netlist's own closed-loop point, by hand:
# the currents into in sum to nothing there, and the inverter's curve passes through it
test model-4.2 {at sf_85 the card's currents into in balance within 2 % of MN3's and its curve meets the point within 1 mV} -body {
    set card [model::read_card [file join $root designs pfga_spike pfga_spike_model.inc] pfga_spike sf_85]
    dict with card {}
    set into [expr {$i2 - $i3 - $ip + $ipw * (1 - exp(-$d0 / $spw)) + $ij}]
    set out [model::target $card $vin0 1.2]
    list [expr {abs($into) < 0.02 * $i3}] [expr {abs($out - ($vin0 + $d0)) < 1e-3}] [expr {$i2 > 0.5 * $i3 && $ipw > 0}]
} -result {1 1 1}

# A second simulation: the compiled module at sf_85 in ngspice against the same equations solved here
proc solved_vout {card supply vb} {
    set low [expr {[dict get $card vin0] - 0.02}]
    set high [expr {[dict get $card vin0] + 0.02}]
    for {set k 0} {$k < 80} {incr k} {
        set vin [expr {($low + $high) / 2}]
        set vout [model::target $card $vin $supply]
        if {[model::buffer_current $card [expr {$vout - $vin}] $vin $vb] > 0} {
            set low $vin
        } else {
            set high $vin
        }
    }
    return [model::target $card [expr {($low + $high) / 2}] $supply]
}

test model-4.3 {the compiled module's closed loop at sf_85 lies within 0.2 mV of the equations solved by hand} -body {
    set path [file join $root designs pfga_spike pfga_spike_model.inc]
    set card [model::read_card $path pfga_spike sf_85]
    set osdi [model::compile [file join $root designs pfga_spike pfga_spike.va] [file join $work pfga_spike.osdi]]
    set deck "* model closed loop at sf_85
.include \"$path\"
vdd vdd 0 1.2
vb vb 0 0.05
vinp inp 0 0
ndut inp out vb vdd 0 pfga_spike_sf_85
.control
pre_osdi $osdi
op
let vout_mv = v(out) * 1000
let vin_mv = v(ndut#in) * 1000
print vout_mv
print vin_mv
.endc
.end
"
    set figures [sim::run [file join $work loop] $deck 1 {vout_mv vin_mv}]
    set hand [expr {1000 * [solved_vout $card 1.2 0.05]}]
    list [expr {abs([dict get $figures vout_mv] - $hand) < 0.2}] [format %.1f $hand]
} -result {1 547.2}

# THD AGAINST C_IN
# The sweep of sizing step 4 at the worst hot corner against the transistor-level table of
# sizing.md. The sizing decks hold MN2's p-well junction at three times its card, so the model
# runs with the card of sf_85_leak3.
proc step4_sweep {} {
    set channel [open [file join $::root designs pfga_spike sizing.md] r]
    set text [read $channel]
    close $channel
    set start [string first "## Step 4" $text]
    if {$start < 0} {
        error "sizing.md has no step 4"
    }
    set text [string range $text $start end]
    if {![regexp {source amplitude is fixed at ([0-9.]+) mV} $text -> amplitude]} {
        error "sizing.md gives no source amplitude for the C_IN sweep"
    }
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "| C_IN (pF) |*" $line]} {set inside 1; continue}
        if {!$inside} continue
        if {[string match "|---*" $line]} continue
        if {![string match "|*" $line]} break
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        lappend rows [dict create cin [expr {[lindex $cells 0] * 1e-12}] thd [lindex $cells 6]]
    }
    return [list [expr {$amplitude / 1000.0}] $rows]
}

test model-5.1 {THD of the model at sf_85 with the junction at 3 rises and falls with C_IN, with its peak within a factor of 2 of the transistor level's} -body {
    lassign [step4_sweep] amplitude rows
    set path [file join $root designs pfga_spike pfga_spike_model.inc]
    set card [model::read_card $path pfga_spike sf_85_leak3]
    set osdi [model::compile [file join $root designs pfga_spike pfga_spike.va] [file join $work pfga_spike.osdi]]
    lassign [benches::window 1000] step stop start
    set deck "* model THD against C_IN at sf_85_leak3\nvdd vdd 0 1.2\nvb vb 0 0.05\nvinp inp 0 dc 0 sin(0 $amplitude 1000)\n"
    set index 0
    foreach row $rows {
        set cin [dict get $row cin]
        dict set card cin $cin
        dict set card cf [expr {$cin / 10}]
        append deck "[model::card_line pfga_spike c$index $card]\nn$index inp out$index vb vdd 0 pfga_spike_c$index\ncload$index out$index 0 1p\n"
        incr index
    }
    append deck ".control\npre_osdi $osdi\n[benches::harmonic_function]tran $step $stop $start $step\nlinearize\n"
    for {set k 0} {$k < $index} {incr k} {
        append deck "let thd_$k = 100 * sqrt(harmonic(v(out$k), time, 2000) ^ 2 + harmonic(v(out$k), time, 3000) ^ 2) / harmonic(v(out$k), time, 1000)\nprint thd_$k\n"
    }
    append deck ".endc\n.end\n"
    set names {}
    for {set k 0} {$k < $index} {incr k} {lappend names thd_$k}
    set figures [sim::run [file join $work sweep] $deck 1 $names]
    set modelled {}
    for {set k 0} {$k < $index} {incr k} {
        lappend modelled [dict create cin [dict get [lindex $rows $k] cin] thd [dict get $figures thd_$k]]
    }
    lassign [sizing::peak_of $modelled] top rises falls
    lassign [sizing::peak_of $rows] reference
    set ratio [expr {[dict get [lindex $modelled $top] cin] / [dict get [lindex $rows $reference] cin]}]
    puts "model-5.1: model THD [join [lmap row $modelled {format %.3f [dict get $row thd]}] { }] %, peak\
[format %.3f [dict get [lindex $modelled $top] thd]] % at [format %.3g [dict get [lindex $modelled $top] cin]] F against\
[dict get [lindex $rows $reference] thd] % at [format %.3g [dict get [lindex $rows $reference] cin]] F"
    list $rises $falls [expr {$ratio <= 2 && $ratio >= 0.5}]
} -result {1 1 1}

# INTERPOLATION
# By hand on the segment from (0.2, 1.0) to (0.4, 3.0): 1.0 + 2.0 (0.3 - 0.2) / 0.2 = 2.0, and on the
# next one 3.0 + 1.0 (0.5 - 0.4) / 0.2 = 3.5. Neither segment starts at 0 V.
test model-6.1 {a curve is read between its two nearest points, on segments that start away from 0 V} -body {
    lmap x {0.3 0.5 0.6} {format %.6f [model::value_at {0.2 0.4 0.6} {1.0 3.0 4.0} $x]}
} -result {2.000000 3.500000 4.000000}

test model-6.2 {a point just above or just below the sweep is an error} -body {
    list [catch {model::value_at {0.2 0.4 0.6} {1.0 3.0 4.0} 0.61} message] $message \
        [catch {model::value_at {0.2 0.4 0.6} {1.0 3.0 4.0} 0.19} message] $message
} -result {1 {model: 0.610000 V lies outside the sweep} 1 {model: 0.190000 V lies outside the sweep}}

test model-6.3 {a curve of one point or none is an error} -body {
    list [catch {model::value_at {0.2} {1.0} 0.2} message] $message [catch {model::value_at {} {} 0.2} message] $message
} -result {1 {model: 0.200000 V lies outside the sweep} 1 {model: 0.200000 V lies outside the sweep}}

cleanupTests
