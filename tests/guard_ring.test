package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib layout.tcl]

set python python3
if {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
}

set cases [file join $root build test guard_ring]
file delete -force $cases
exec $python [file join $root tests cases guard_ring.py] $cases

# Exit status and the lines printed, with the path taken out
proc ring_check {args} {
    global python root
    set status 0
    try {
        set output [exec $python [file join $root checks guard_ring.py] {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set lines {}
    foreach line [split [string trimright $output \n] \n] {
        if {[llength $args] > 0} {
            set line [string map [list "[lindex $args 0]: " ""] $line]
        }
        lappend lines $line
    }
    return [list $status $lines]
}

proc case_check {name} {
    global cases
    return [ring_check [file join $cases $name.gds]]
}

# PASSING LAYOUTS
test guard_ring-1.1 {an intact ring around every shape of net in passes} -body {
    case_check intact
} -result {0 {{guard_ring: ring closed on p+ tap, li1 and met1 at (0.000, 0.000)-(40.000, 30.000), tied to vss, with 46 shapes of net in inside}}}

test guard_ring-1.2 {the layout of the design's sizes passes} -body {
    set channel [open [file join $root designs pfga_spike sizing.tcl] r]
    set sizes [regsub -all -line {^#.*$} [read $channel] ""]
    close $channel
    set folder [file join $root build test guard_ring_design]
    layout::build $root $sizes pfga_spike $folder
    lassign [ring_check [file join $folder pfga_spike.gds]] status lines
    list $status [string match "guard_ring: ring closed on p+ tap, li1 and met1 at *, tied to vss, with * shapes of net in inside" [lindex $lines 0]]
} -result {0 1}

# RING MISSING OR OPEN
test guard_ring-2.0 {a layout with no ring fails} -body {
    case_check no_ring
} -result {1 {{guard_ring: no closed loop of p+ tap around net in}}}

test guard_ring-2.1 {a gap through tap, li1 and met1 fails at the gap} -body {
    case_check gap_all
} -result {1 {{guard_ring: no closed loop of p+ tap around net in; it breaks at (39.900, 14.915)-(40.000, 15.085)}}}

test guard_ring-2.2 {a gap in the tap alone fails} -body {
    case_check gap_tap
} -result {1 {{guard_ring: no closed loop of p+ tap around net in; it breaks at (39.900, 14.915)-(40.000, 15.085)}}}

test guard_ring-2.3 {a gap in li1 alone fails} -body {
    case_check gap_li1
} -result {1 {{guard_ring: no closed loop of li1 on the p+ tap ring around net in; it breaks at (39.900, 14.915)-(40.000, 15.085)}}}

test guard_ring-2.4 {a gap in met1 alone fails} -body {
    case_check gap_met1
} -result {1 {{guard_ring: no closed loop of met1 on the p+ tap ring around net in; it breaks at (39.900, 14.915)-(40.000, 15.085)}}}

test guard_ring-2.5 {a ring of n+ tap is no p+ ring} -body {
    case_check ntap_ring
} -result {1 {{guard_ring: no closed loop of p+ tap around net in}}}

# TIE TO VSS
test guard_ring-3.1 {a ring with no label and no via to vss fails} -body {
    case_check floating
} -result {1 {{guard_ring: the ring's p+ tap loop at (0.000, 0.000)-(40.000, 30.000) is not tied to vss}}}

test guard_ring-3.2 {a ring labelled vss but not joined to the core's vss fails} -body {
    case_check split_vss
} -result {1 {{guard_ring: the labels vss lie on 2 separate nets}}}

test guard_ring-3.3 {tap, li1 and met1 loops with no contacts between them fail} -body {
    case_check no_contacts
} -result {1 {{guard_ring: the loops of p+ tap, li1, met1 are on 3 nets, not joined by contacts} {guard_ring: the ring's p+ tap loop at (0.000, 0.000)-(40.000, 30.000) is not tied to vss} {guard_ring: the ring's li1 loop at (0.000, 0.000)-(40.000, 30.000) is not tied to vss}}}

# NET IN
test guard_ring-4.1 {a met4 strap of net in that leaves the ring fails} -body {
    case_check in_outside
} -result {1 {{guard_ring: 1 shapes of net in lie outside the ring's hole, within (39.200, 12.800)-(44.000, 13.200)}}}

test guard_ring-4.2 {poly of another net crossing under the ring fails} -body {
    case_check poly_cross
} -result {1 {{guard_ring: poly crosses the guard ring at (25.000, -2.000)-(25.500, 5.000)}}}

test guard_ring-4.3 {a layout with no label in fails} -body {
    case_check no_in_label
} -result {1 {{guard_ring: no label in lies on a shape, so net in cannot be found}}}

# INPUT THAT CANNOT BE READ
test guard_ring-5.1 {a missing file fails} -body {
    case_check missing
} -result {1 {{guard_ring: no such file}}}

test guard_ring-5.2 {a text file fails} -body {
    lassign [case_check not_gds] status lines
    list $status [string match "guard_ring: cannot be read as GDS (*)" [lindex $lines 0]] [llength $lines]
} -result {1 1 1}

test guard_ring-5.3 {an empty file fails} -body {
    lassign [case_check empty] status lines
    list $status [string match "guard_ring: cannot be read as GDS (*)" [lindex $lines 0]] [llength $lines]
} -result {1 1 1}

test guard_ring-5.4 {two top cells and no --top fail} -body {
    case_check two_tops
} -result {1 {{guard_ring: has 2 top cells, give --top}}}

test guard_ring-5.5 {a --top that the file does not hold fails} -body {
    ring_check [file join $cases intact.gds] --top pfga_spike
} -result {1 {{guard_ring: holds no cell pfga_spike}}}

test guard_ring-5.6 {no file named fails} -body {
    lassign [ring_check] status lines
    list $status [string match "guard_ring: *required*" [lindex $lines 0]]
} -result {1 1}

cleanupTests
