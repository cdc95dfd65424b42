package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec sizing sim pool gmid} {
    source [file join $root lib $package.tcl]
}

# DEVICES AND SUMMARY
test gmid-1.1 {every length of sizing.tcl is swept once for its kind} -body {
    lsort [gmid::devices [sizing::read [file join $root designs pfga_spike sizing.tcl]]]
} -result {{nfet 8.00} {pfet 20.00} {pfet 8.00}}

test gmid-1.2 {the lengths that step 3 tries are swept too, each once} -body {
    gmid::devices {mn1_l 1.0 mn2_l 8.0 mn3_l 8.0 mp1_l 1.0 mp2_l 20.0} {{nfet 4.0} {nfet 8.0} {pfet 2}}
} -result {{nfet 1.00} {nfet 4.00} {nfet 8.00} {pfet 1.00} {pfet 2.00} {pfet 20.00}}

# Straight lines: I_D/W = vgs, gm/ID = 10 vgs, V_th = 0.4 V
proc line_rows {} {
    set rows {}
    for {set k 0} {$k <= 12} {incr k} {
        set vgs [expr {$k * 0.1}]
        lappend rows [list tt_27 nfet 1.00 $vgs $vgs 0 0 [expr {10 * $vgs}] $vgs 0.4]
    }
    return $rows
}

test gmid-1.2 {a value between sweep points is interpolated} -body {
    format %.3f [gmid::at_level [line_rows] 7 0.15]
} -result 5.500

test gmid-1.3 {a level below the threshold reads the lower curve} -body {
    format %.3f [gmid::at_level [line_rows] 8 -0.1]
} -result 0.300

test gmid-1.4 {a level past the sweep is an error} -body {
    gmid::at_level [line_rows] 7 0.9
} -returnCodes error -match glob -result "*outside the sweep"

test gmid-1.5 {a missing figure is an error naming it and the corner} -body {
    gmid::rows tt_27 {{nfet 1.00}} {points 2 nfet_l1p00_id_0 1e-9 nfet_l1p00_gm_0 1e-8 nfet_l1p00_gds_0 1e-10 nfet_l1p00_vth_0 0.4}
} -returnCodes error -result "gmid: figure nfet_l1p00_id_1 is missing at tt_27"

# SECOND CALCULATION AT tt_27
# gm/ID from the model against the slope of log I_D, and gm against the slope of I_D.
set spec [dict create corners {tt_27} supply 1.2 seed 1]
set rows [gmid::sweep $spec {mn1_l 1.0 mn2_l 1.0 mn3_l 1.0 mp1_l 1.0 mp2_l 1.0} \
    [file join $root build test gmid]]

proc curve {kind} {
    global rows
    return [lsearch -all -inline -index 1 $rows $kind]
}

proc index_near {curve vgs} {
    set best 0
    set distance Inf
    foreach row $curve index [lsearch -all $curve *] {
        set d [expr {abs([lindex $row 3] - $vgs)}]
        if {$d < $distance} {
            set distance $d
            set best $index
        }
    }
    return $best
}

set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

foreach kind {nfet pfet} {
    test gmid-2.1-$kind "$kind gm/ID in weak inversion is 1/(n U_T) within 10 %" -body {
        set curve [curve $kind]
        set vth [lindex [lindex $curve [expr {[llength $curve] / 2}]] 9]
        set k [index_near $curve [expr {$vth - 0.15}]]
        lassign [lrange [lindex $curve [expr {$k - 1}]] 3 4] v0 i0
        lassign [lrange [lindex $curve [expr {$k + 1}]] 3 4] v1 i1
        set slope [expr {(log($i1) - log($i0)) / ($v1 - $v0)}]
        set n [expr {1.0 / ($slope * $thermal)}]
        set model [lindex [lindex $curve $k] 7]
        list [expr {$n > 1.0 && $n < 2.0}] [expr {abs($model * $n * $thermal - 1.0) < 0.10}]
    } -result {1 1}

    test gmid-2.2-$kind "$kind gm is the slope of I_D within 5 % in strong inversion" -body {
        set curve [curve $kind]
        set vth [lindex [lindex $curve [expr {[llength $curve] / 2}]] 9]
        set k [index_near $curve [expr {$vth + 0.25}]]
        lassign [lrange [lindex $curve [expr {$k - 1}]] 3 4] v0 i0
        lassign [lrange [lindex $curve [expr {$k + 1}]] 3 4] v1 i1
        set numerical [expr {($i1 - $i0) / ($v1 - $v0)}]
        set model [lindex [lindex $curve $k] 5]
        expr {abs($model / $numerical - 1.0) < 0.05}
    } -result 1
}

cleanupTests
