package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib spec.tcl]
source [file join $here .. lib sizing.tcl]
source [file join $here .. lib schematic.tcl]

set root [file join $here .. build test schematic-[pid]]
file mkdir $root
set spike [sizing::read [file join $here .. designs pfga_spike sizing.tcl]]

# NETLIST READER
proc cards {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text

    set result [dict create]
    foreach line [split $text \n] {
        switch -regexp -- $line {
            {^\.subckt } {set cell [lindex $line 1]; dict set result $cell [dict create]}
            {^X} {dict set result $cell [lindex $line 0] [lrange $line 1 end]}
        }
    }
    return $result
}

proc parameter {card key} {
    foreach word $card {
        if {[string match $key=* $word]} {return [string range $word [string length $key]+1 end]}
    }
    return ""
}

proc build {sizes folder} {
    schematic::write $sizes $folder amp
    schematic::netlist $folder amp
    return [cards [file join $folder amp.spice]]
}

# CORE DEVICES
test core-devices {five lvt devices with the sized W and L on the right nets} -body {
    set folder [file join $::root spike]
    set core [dict get [build $::spike $folder] pfga_core]
    set result {}
    dict for {name card} $core {
        set key [string tolower [string range $name 1 end]]
        lappend result $name [lrange $card 0 4] \
            [expr {[parameter $card W] eq [dict get $::spike ${key}_w] && [parameter $card L] eq [dict get $::spike ${key}_l]}]
    }
    lappend result [file exists [file join $folder pfga_core.spice]]
} -result [list \
    XMN1 {out in vss vss sky130_fd_pr__nfet_01v8_lvt} 1 \
    XMP1 {out in vdd vdd sky130_fd_pr__pfet_01v8_lvt} 1 \
    XMN2 {vdd out in in sky130_fd_pr__nfet_01v8_lvt} 1 \
    XMP2 {vss out in vdd sky130_fd_pr__pfet_01v8_lvt} 1 \
    XMN3 {in vb vss vss sky130_fd_pr__nfet_01v8_lvt} 1 \
    1]

# TOP LEVEL
proc mim_counts {top sizes} {
    set counts [dict create in_inp 0 in_out 0 other 0]
    dict for {name card} $top {
        if {$name eq "XCORE"} continue
        lassign $card top_plate bottom_plate model
        set unit [expr {$model eq "sky130_fd_pr__cap_mim_m3_1"
            && [parameter $card W] eq [dict get $sizes cap_w]
            && [parameter $card L] eq [dict get $sizes cap_l]
            && [parameter $card m] eq "1"}]
        if {$unit && $top_plate eq "in" && $bottom_plate in {inp out}} {
            dict incr counts in_$bottom_plate
        } else {
            dict incr counts other
        }
    }
    return $counts
}

test top-spike {XCORE without m= and one MIM instance per unit} -body {
    set top [dict get [cards [file join $::root spike amp.spice]] amp]
    list [dict get $top XCORE] [mim_counts $top $::spike]
} -result [list {in out vb vdd vss pfga_core} \
    [list in_inp [dict get $spike cin_units] in_out [dict get $spike cf_units] other 0]]

test top-counts {unit counts come from the sizing, from another working folder} -body {
    set sizes [dict merge $::spike {cin_units 3 cf_units 2}]
    set previous [pwd]
    cd $::root
    try {
        set netlist [build $sizes counts]
    } finally {
        cd $previous
    }
    mim_counts [dict get $netlist amp] $sizes
} -result {in_inp 3 in_out 2 other 0}

# FAILURES
test netlist-missing {a missing schematic is named in the error} -body {
    file mkdir [file join $::root empty]
    schematic::netlist [file join $::root empty] amp
} -returnCodes error -match glob -result {*pfga_core.sch*}

file delete -force $root
cleanupTests
