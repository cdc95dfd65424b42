package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib layout.tcl]

set python python3
if {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
}

set cases [file join $root build test pwell]
file delete -force $cases
exec $python [file join $root tests cases pwell.py] $cases
set include [file join $cases pw2dn.spice]

# Exit status and the lines printed, with the GDS path taken out and the include path shown as OUT
proc pwell_run {args} {
    global python root include
    set status 0
    try {
        set output [exec $python [file join $root layout pwell.py] {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set lines {}
    foreach line [split [string trimright $output \n] \n] {
        if {[llength $args] > 0} {
            set line [string map [list "[lindex $args 0]: " ""] $line]
        }
        lappend lines [string map [list $include OUT] $line]
    }
    return [list $status $lines]
}

proc case_run {name args} {
    global cases include
    file delete $include
    return [pwell_run [file join $cases $name.gds] --out $include {*}$args]
}

proc include_text {} {
    global include
    set channel [open $include r]
    set text [read $channel]
    close $channel
    return $text
}

# PASSING LAYOUTS
test pwell-1.1 {a 9.94 x 6.94 um p-well tied to vdd is measured and written} -body {
    list [case_run intact] [include_text]
} -result {{0 {{pwell: p-well net in, deep n-well tied to vdd, area 68.984 um2, edge 33.760 um, written to OUT}}} {* MN2's isolated p-well to its deep n-well, measured from intact.gds by layout/pwell.py
* p-well net in, deep n-well tied to vdd, area 68.984 um2, edge 33.760 um
xpw2dn xdut.in vdd pw2dn area=68.984 perim=33.760 leak={pw2dn_leak}
}}

test pwell-1.2 {a ring tied to out gives out as the cathode} -body {
    list [case_run tie_out] [include_text]
} -result {{0 {{pwell: p-well net in, deep n-well tied to out, area 68.984 um2, edge 33.760 um, written to OUT}}} {* MN2's isolated p-well to its deep n-well, measured from tie_out.gds by layout/pwell.py
* p-well net in, deep n-well tied to out, area 68.984 um2, edge 33.760 um
xpw2dn xdut.in out pw2dn area=68.984 perim=33.760 leak={pw2dn_leak}
}}

test pwell-1.3 {an n-well tooth into the p-well takes area off and adds edge} -body {
    list [case_run notched] [include_text]
} -result {{0 {{pwell: p-well net in, deep n-well tied to vdd, area 66.984 um2, edge 37.760 um, written to OUT}}} {* MN2's isolated p-well to its deep n-well, measured from notched.gds by layout/pwell.py
* p-well net in, deep n-well tied to vdd, area 66.984 um2, edge 37.760 um
xpw2dn xdut.in vdd pw2dn area=66.984 perim=37.760 leak={pw2dn_leak}
}}

test pwell-1.4 {a database unit of 0.5 nm gives the same microns} -body {
    list [case_run fine_grid] [include_text]
} -result {{0 {{pwell: p-well net in, deep n-well tied to vdd, area 68.984 um2, edge 33.760 um, written to OUT}}} {* MN2's isolated p-well to its deep n-well, measured from fine_grid.gds by layout/pwell.py
* p-well net in, deep n-well tied to vdd, area 68.984 um2, edge 33.760 um
xpw2dn xdut.in vdd pw2dn area=68.984 perim=33.760 leak={pw2dn_leak}
}}

test pwell-1.5 {--top picks one of two top cells} -body {
    lindex [case_run two_tops --top pwell_case] 0
} -result 0

test pwell-1.6 {the layout of the design's sizes gives MN2's p-well on in} -body {
    set channel [open [file join $root designs pfga_spike sizing.tcl] r]
    set sizes [regsub -all -line {^#.*$} [read $channel] ""]
    close $channel
    set folder [file join $root build test pwell_design]
    layout::build $root $sizes pfga_spike $folder
    file delete $include
    lassign [pwell_run [file join $folder pfga_spike.gds] --out $include] status lines
    set text [include_text]
    set found [regexp {^\* MN2's isolated p-well to its deep n-well, measured from pfga_spike\.gds by layout/pwell\.py
\* p-well net in, deep n-well tied to (vdd|out), area ([0-9.]+) um2, edge ([0-9.]+) um
xpw2dn xdut\.in (vdd|out) pw2dn area=([0-9.]+) perim=([0-9.]+) leak=\{pw2dn_leak\}
$} $text -> tie area edge node area_given perim]
    list $status [llength $lines] $found [expr {$tie eq $node}] [expr {$area > 5 && $area < 60}] \
        [expr {$area_given eq $area && $perim eq $edge}]
} -result {0 1 1 1 1 1}

# WELLS
test pwell-2.1 {a layout with no deep n-well fails} -body {
    case_run no_dnwell
} -result {1 {{pwell: holds no deep n-well (64/18)}}}

test pwell-2.2 {a deep n-well under n-well all over holds no p-well and fails} -body {
    case_run filled
} -result {1 {{pwell: the deep n-well at (0.000, 0.000)-(12.000, 9.000) holds no p-well closed in by n-well}}}

test pwell-2.3 {an n-well ring with a gap leaves no isolated p-well and fails} -body {
    case_run open_ring
} -result {1 {{pwell: the deep n-well at (0.000, 0.000)-(12.000, 9.000) holds no p-well closed in by n-well}}}

test pwell-2.4 {two isolated p-wells fail and are counted} -body {
    case_run two_islands
} -result {1 {{pwell: holds 2 isolated p-wells, at (1.030, 1.030)-(10.970, 7.970) and (21.030, 1.030)-(30.970, 7.970), where the design has one}}}

# NETS
test pwell-3.1 {a ring with no label on its net fails} -body {
    case_run tie_unlabelled
} -result {1 {{pwell: the deep n-well at (0.000, 0.000)-(12.000, 9.000) is tied to no labelled net}}}

test pwell-3.2 {a ring tied to in fails} -body {
    case_run tie_in
} -result {1 {{pwell: the deep n-well at (0.000, 0.000)-(12.000, 9.000) is tied to in, the p-well's net}}}

test pwell-3.3 {a p-well on vss fails} -body {
    case_run pwell_vss
} -result {1 {{pwell: the p-well at (1.030, 1.030)-(10.970, 7.970) is on the net labelled vss, not in}}}

test pwell-3.4 {a p-well with no p+ tap is on no labelled net and fails} -body {
    case_run no_ptap
} -result {1 {{pwell: the p-well at (1.030, 1.030)-(10.970, 7.970) is on no labelled net}}}

# INPUT THAT CANNOT BE READ
test pwell-4.1 {a missing file fails} -body {
    case_run missing
} -result {1 {{pwell: no such file}}}

test pwell-4.2 {a text file fails} -body {
    case_run not_gds
} -result {1 {{pwell: is not a GDS stream}}}

test pwell-4.3 {an empty file fails} -body {
    case_run empty
} -result {1 {{pwell: is empty}}}

test pwell-4.4 {two top cells and no --top fail} -body {
    case_run two_tops
} -result {1 {{pwell: has 2 top cells (pwell_case, stray), give --top}}}

test pwell-4.5 {a --top that the file does not hold fails} -body {
    case_run intact --top pfga_spike
} -result {1 {{pwell: holds no cell pfga_spike}}}

test pwell-4.6 {no arguments fail} -body {
    lassign [pwell_run] status lines
    list $status [llength $lines] [string match "pwell: *required*" [lindex $lines 0]]
} -result {1 1 1}

test pwell-4.7 {no --out fails} -body {
    lassign [pwell_run [file join $cases intact.gds]] status lines
    list $status [llength $lines] [string match "pwell: *required: --out" [lindex $lines 0]]
} -result {1 1 1}

# INCLUDE FILE
test pwell-5.1 {a failing layout removes a stale include} -body {
    set channel [open $include w]
    puts $channel "xpw2dn xdut.in vdd pw2dn area=1.000 perim=1.000"
    close $channel
    set result [pwell_run [file join $cases tie_unlabelled.gds] --out $include]
    list [lindex $result 0] [file exists $include]
} -result {1 0}

test pwell-5.2 {an include in a missing folder fails} -body {
    lassign [pwell_run [file join $cases intact.gds] --out [file join $cases none pw2dn.spice]] status lines
    list $status [llength $lines] [string match "pwell: *cannot be written*" [lindex $lines 0]]
} -result {1 1 1}

cleanupTests
