package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
source [file join $root lib pool.tcl]

# P-WELL JUNCTION CARDS
# The project's cards against the kit's own at 0.6 V reverse, on the junction of MN2's p-well
# (33.5 um2, 27.9 um). Every junction has its own sources, so that one deck a temperature gives the
# currents of all of them and, from a 1 MHz .ac, their capacitance.
set area 33.5
set perim 27.9
set figures {kit ours leak kit_pfet ours_pfet sense_in sense_vdd
    cap_kit cap_ours cap_kit_pfet cap_ours_pfet}

# The 20 V pfet card needs the two multipliers of the generic junction that the combined library
# lacks. They are read from the kit's tt corner file.
proc junction_mults {} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech ngspice corners tt nonfet.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach kind {ajunction pjunction} {
        set name sky130_fd_pr__model__parasitic__diode_pw2dn__${kind}_mult
        if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
            error "no $name in $path"
        }
        lappend lines ".param $name = $value"
    }
    return [join $lines \n]
}

proc deck {corner} {
    global root area perim env
    lassign [sim::corner $corner] process temperature
    set pfet_card [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_pr spice \
        sky130_fd_pr__pfet_20v0__parasitic__diode_pw2dn.model.spice]
    return "* p-well junction cards at $corner
[string trimright [sim::model_lines $process] \n]
.include \"[file join $root models pw2dn.spice]\"
.include \"[file join $root models pw2dn_pfet_20v0.spice]\"
[junction_mults]
.include \"$pfet_card\"
.temp $temperature
.options gmin=$sim::gmin

va_kit a_kit 0 0
vc_kit c_kit 0 0.6 ac 1
xkit a_kit c_kit sky130_fd_pr__model__parasitic__diode_pw2dn area=$area perim=$perim

va_ours a_ours 0 0
vc_ours c_ours 0 0.6 ac 1
xours a_ours c_ours pw2dn area=$area perim=$perim

va_leak a_leak 0 0
vc_leak c_leak 0 0.6
xleak a_leak c_leak pw2dn area=$area perim=$perim leak=3

va_kit_pfet a_kit_pfet 0 0
vc_kit_pfet c_kit_pfet 0 0.6 ac 1
dkit_pfet a_kit_pfet c_kit_pfet sky130_fd_pr__pfet_20v0__parasitic__diode_pw2dn area=$area pj=$perim

va_ours_pfet a_ours_pfet 0 0
vc_ours_pfet c_ours_pfet 0 0.6 ac 1
xours_pfet a_ours_pfet c_ours_pfet pw2dn_pfet_20v0 area=$area perim=$perim

vin in 0 0.6
vdd vdd 0 1.2
xsense in vdd pw2dn area=$area perim=$perim

.control
op
let kit = i(va_kit)
let ours = i(va_ours)
let leak = i(va_leak)
let kit_pfet = i(va_kit_pfet)
let ours_pfet = i(va_ours_pfet)
let sense_in = i(vin)
let sense_vdd = i(vdd)
print kit ours leak kit_pfet ours_pfet sense_in sense_vdd
ac lin 1 1e6 1e6
let cap_kit = abs(imag(i(vc_kit))) / (2 * pi * 1e6)
let cap_ours = abs(imag(i(vc_ours))) / (2 * pi * 1e6)
let cap_kit_pfet = abs(imag(i(vc_kit_pfet))) / (2 * pi * 1e6)
let cap_ours_pfet = abs(imag(i(vc_ours_pfet))) / (2 * pi * 1e6)
print cap_kit cap_ours cap_kit_pfet cap_ours_pfet
.endc
.end
"
}

proc within {value reference tolerance} {
    expr {abs($value / $reference - 1) <= $tolerance}
}

set corners {tt_27 tt_85}
set jobs {}
foreach corner $corners {
    lappend jobs [list $corner [file join $root build test pw2dn $corner] [deck $corner] 1 $figures]
}
set results [pool::run $jobs]
foreach corner $corners {
    puts "pw2dn: $corner reverse current [format %.4g [dict get $results $corner ours]] A\
        (kit [format %.4g [dict get $results $corner kit]] A), 20 V pfet card\
        [format %.4g [dict get $results $corner ours_pfet]] A"
}

# KIT AGREEMENT
foreach corner $corners {
    test pw2dn-1.$corner "pw2dn gives the kit's reverse current at $corner within 1 %" -body {
        within [dict get $results $corner ours] [dict get $results $corner kit] 0.01
    } -result 1
}

test pw2dn-1.3 {the reverse currents are those of the kit card at 27 C and 85 C} -body {
    list [format %.3g [dict get $results tt_27 ours]] [format %.3g [dict get $results tt_85 ours]]
} -result {4.45e-16 7.89e-13}

# The area term follows n and the sidewall term ns, which the card leaves at ngspice's 1.0. Taking n
# for both gives 6.51e-13 A, 17.5 % low. area and pj enter as plain numbers (um2, um) because ngspice
# applies neither the kit's scale=1u nor the card's area=1e12 to this current.
test pw2dn-1.4 {the 85 C reverse current follows from js, jsw, n, eg, xti and tref within 5 %} -body {
    set boltzmann 8.617333262e-5
    set reference [expr {30 + 273.15}]
    set kelvin [expr {85 + 273.15}]
    set js 1.4693e-17
    set jsw 7.41e-18
    set n 1.0791
    set ns 1.0
    set eg 1.17
    set xti 3.0
    set arrhenius [expr {$eg / $boltzmann * (1 / $reference - 1 / $kelvin)}]
    set bottom [expr {$js * $area * pow($kelvin / $reference, $xti / $n) * exp($arrhenius / $n)}]
    set side [expr {$jsw * $perim * pow($kelvin / $reference, $xti / $ns) * exp($arrhenius / $ns)}]
    within [dict get $results tt_85 ours] [expr {$bottom + $side}] 0.05
} -result 1

test pw2dn-1.5 {pw2dn gives the kit's capacitance at 0.6 V reverse at 85 C within 1 %} -body {
    within [dict get $results tt_85 cap_ours] [dict get $results tt_85 cap_kit] 0.01
} -result 1

# SENSE AND LEAK
# i(v) is the current into the source's positive terminal, so a positive i(vin) is current that
# the junction delivers into node in.
test pw2dn-2.1 {with c at 1.2 V and a at 0.6 V current flows from vdd into node in} -body {
    set into [dict get $results tt_27 sense_in]
    set from [dict get $results tt_27 sense_vdd]
    list [expr {$into > 0}] [expr {$from < 0}] [within $into [expr {-$from}] 0.01] \
        [within $into [dict get $results tt_27 ours] 0.05]
} -result {1 1 1 1}

foreach corner $corners {
    test pw2dn-2.$corner "leak=3 triples the reverse current at $corner within 1 %" -body {
        within [dict get $results $corner leak] [expr {3 * [dict get $results $corner ours]}] 0.01
    } -result 1
}

# 20 V PFET BOUND
test pw2dn-3.1 {pw2dn_pfet_20v0 gives the kit card's reverse current at 85 C within 1 %} -body {
    within [dict get $results tt_85 ours_pfet] [dict get $results tt_85 kit_pfet] 0.01
} -result 1

test pw2dn-3.2 {pw2dn_pfet_20v0 leaks between 5 and 15 times pw2dn at 85 C} -body {
    set ratio [expr {[dict get $results tt_85 ours_pfet] / [dict get $results tt_85 ours]}]
    puts "pw2dn: 20 V pfet card over generic at 85 C [format %.2f $ratio]"
    expr {$ratio > 5 && $ratio < 15}
} -result 1

test pw2dn-3.3 {pw2dn_pfet_20v0 gives the kit card's capacitance at 85 C within 1 %} -body {
    within [dict get $results tt_85 cap_ours_pfet] [dict get $results tt_85 cap_kit_pfet] 0.01
} -result 1

# PARSING
test pw2dn-4.1 {output without the ours figure is an error} -body {
    set folder [file join $root build test pw2dn tt_85]
    set channel [open [file join $folder ngspice.out] r]
    set text [regsub -all -line {^ours = .*$} [read $channel] ""]
    close $channel
    sim::parse [file join $folder deck.sp] $text 0 $figures
} -returnCodes error -match glob -result "sim: figure ours is missing from the output of *deck.sp"

cleanupTests
