package provide fesgate::junction 1.0

# MN2's body is its source, so its isolated p-well is part of node in, and the junction of that
# p-well to the deep n-well around it leaks into in. Magic extracts no device for it, so every
# deck that simulates in adds it: the signoff benches from the include that `fesgate layout`
# measures on the GDS, or at schematic level the one that `fesgate views` estimates, and the
# sizing decks from the island that layout/core.tcl will draw.

namespace eval junction {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ties {vdd out}
    variable cards {pw2dn pw2dn_pfet_20v0}
    variable design_leak 3        ;# js and jsw that sizing holds, against the card of record
    variable corner_leak {{pw2dn_leak}}   ;# the layout's include, set by a corner's parameter
    variable ring_over_l 1.6      ;# um, the kit's nfet tap ring beyond the gate length
    variable ring_over_w 1.43     ;# um, beyond the width, with the gate contact on top
    variable nwell_inside 1.03    ;# um, the n-well ring of sky130::deep_nwell_draw inside the deep n-well
}

# MODEL FILES
proc junction::models {} {
    variable root
    variable cards
    return [lmap card $cards {file join $root models $card.spice}]
}

proc junction::model_lines {} {
    return [join [lmap path [models] {expr {".include \"$path\""}}] \n]\n
}

# ISLAND
# The p-well that layout/core.tcl draws around MN2, in um past the tap ring on every side: the deep
# n-well lies island_margin outside the tap ring, and the kit's n-well ring takes nwell_inside of
# that back.
proc junction::margin {} {
    variable root
    variable nwell_inside
    if {![info exists ::core::island_margin]} {
        uplevel #0 [list source [file join $root layout core.tcl]]
    }
    return [expr {$::core::island_margin - $nwell_inside}]
}

# The island's area and edge from MN2's size
proc junction::island {sizes} {
    variable ring_over_l
    variable ring_over_w
    set margin [margin]
    set x [expr {[dict get $sizes mn2_l] + $ring_over_l + 2 * $margin}]
    set y [expr {[dict get $sizes mn2_w] + $ring_over_w + 2 * $margin}]
    return [dict create area [expr {$x * $y}] perim [expr {2 * ($x + $y)}]]
}

# INSTANCE LINES
# One junction from node pwell to node tie, with card at leak times its js and jsw where the card
# is the card of record
proc junction::line {name pwell tie island {card pw2dn} {leak 1}} {
    variable cards
    if {$card ni $cards} {
        error "junction: card '$card' is not one of [join $cards {, }]"
    }
    set text "$name $pwell $tie $card area=[format %.3f [dict get $island area]] perim=[format %.3f [dict get $island perim]]"
    if {$leak ne $::junction::corner_leak && ![string is double -strict $leak]} {
        error "junction: leakage factor '$leak' is neither a number nor $::junction::corner_leak"
    }
    if {$leak eq $::junction::corner_leak || $leak != 1} {
        if {$card ne "pw2dn"} {
            error "junction: only the card pw2dn takes a leakage factor"
        }
        append text " leak=$leak"
    }
    return $text
}

# The include that `fesgate layout` writes: one line from xdut's p-well net to its tie, as
# {pwell tie card area perim leak line}
proc junction::read {path} {
    variable cards
    if {![file isfile $path] || ![file readable $path]} {
        error "junction: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*|$)} $line]} continue
        lappend found [string trim $line]
    }
    if {[llength $found] != 1} {
        error "junction: $path holds [llength $found] element lines, not one"
    }
    set number {[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    set line [lindex $found 0]
    if {![regexp "^x\\S+\\s+xdut\\.(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+area=($number)\\s+perim=($number)(?:\\s+leak=($number|\\{pw2dn_leak\\}))?\$" \
            $line -> pwell tie card area perim leak]} {
        error "junction: cannot read the line '$line' of $path"
    }
    if {$card ni $cards} {
        error "junction: card '$card' in $path is not one of [join $cards {, }]"
    }
    if {!($area > 0) || !($perim > 0)} {
        error "junction: the island in $path has no area or edge"
    }
    if {$leak eq ""} {set leak 1}
    return [dict create pwell $pwell tie $tie card $card area $area perim $perim leak $leak line $line]
}

# The include of a design at schematic level (spec layout 0), which has no GDS to measure: the
# island that layout/core.tcl would draw around MN2 at the sizes given, tied as they tie it, at the
# corner's leakage as in the layout's own include
proc junction::estimate {sizes name} {
    variable ties
    set tie [dict get $sizes pw_tie]
    if {$tie ni $ties} {
        error "junction: pw_tie '$tie' is not one of [join $ties {, }]"
    }
    set island [island $sizes]
    return "* MN2's isolated p-well to its deep n-well, estimated from sizing.tcl by fesgate views, since $name is at\
schematic level and has no layout to measure\n* p-well net in, deep n-well tied to $tie, area\
[format %.3f [dict get $island area]] um2, edge [format %.3f [dict get $island perim]] um, the island that\
layout/core.tcl would draw\n[line xpw2dn xdut.in $tie $island pw2dn $::junction::corner_leak]\n"
}

# The include's junction inside the top cell, for a netlist whose top cell has the include's two
# nets as its own
proc junction::inside {junction} {
    return [line xpw2dn [dict get $junction pwell] [dict get $junction tie] $junction \
        [dict get $junction card] [dict get $junction leak]]
}

# The include of the design: the layout's own, or the file that FESGATE_PW2DN names
proc junction::include_path {name} {
    variable root
    if {[info exists ::env(FESGATE_PW2DN)] && $::env(FESGATE_PW2DN) ne ""} {
        return $::env(FESGATE_PW2DN)
    }
    return [file join $root build $name ${name}_pw2dn.spice]
}

# The top cell of a netlist with one more element line before its .ends
proc junction::insert {text name element} {
    set start [regexp -nocase -indices -inline "(?n)^\\.subckt\\s+$name\\s" $text]
    if {$start eq ""} {
        error "junction: the netlist has no .subckt $name"
    }
    set end [string first "\n.ends" [string tolower $text] [lindex $start 0 0]]
    if {$end < 0} {
        error "junction: .subckt $name has no .ends"
    }
    return "[string range $text 0 $end]$element\n[string range $text [expr {$end + 1}] end]"
}

# CORNER LEAKAGE
# signoff states a corner's parameters in the header before models/pw2dn.spice, whose default
# would then stand, because ngspice takes the last .param of a name. A command bench states the
# corner's value again after the header.
proc junction::corner_header {header folder} {
    if {![info exists ::env(SIGNOFF_PW2DN_LEAK)]} {
        return $header
    }
    set value $::env(SIGNOFF_PW2DN_LEAK)
    if {![string is double -strict $value] || $value <= 0} {
        error "junction: SIGNOFF_PW2DN_LEAK is '$value', not a positive number"
    }
    set path [file join $folder corner_header.spice]
    set channel [open $path w]
    puts $channel ".include \"$header\"\n.param pw2dn_leak=$value"
    close $channel
    return $path
}

# CHECK
# Problems of a measured include against the sizes it was drawn from: the tie of sizing.tcl, net in
# as the p-well, and the island that sizing predicts, within tolerance as a fraction
namespace eval junction {
    variable tolerance 0.01
}

proc junction::check {sizes junction} {
    variable tolerance
    set problems {}
    if {[dict get $junction pwell] ne "in"} {
        lappend problems "the p-well is net [dict get $junction pwell], not in"
    }
    if {[dict get $junction tie] ne [dict get $sizes pw_tie]} {
        lappend problems "the deep n-well is tied to [dict get $junction tie], but sizing.tcl ties it to [dict get $sizes pw_tie]"
    }
    if {[dict get $junction leak] ne $::junction::corner_leak} {
        lappend problems "the junction's leakage is [dict get $junction leak], not the corner's $::junction::corner_leak"
    }
    set island [island $sizes]
    foreach {key words unit} {area area um2 perim edge um} {
        set measured [dict get $junction $key]
        set predicted [dict get $island $key]
        if {abs($measured - $predicted) > $tolerance * $predicted} {
            lappend problems "the p-well $words is [format %.3f $measured] $unit, against [format %.3f $predicted] $unit\
from MN2's size"
        }
    }
    return $problems
}

