package provide fesgate::gmid 1.0

namespace eval gmid {
    variable step 0.01          ;# V_GS step of the sweep in V
    variable quantities {id gm gds vth}
    variable levels {-0.1 0.0 0.2}   ;# V_GS - V_th at which the summary reads the tables
}

# Every length that sizing.tcl gives each device kind, and those in extra, as {kind length}
proc gmid::devices {sizes {extra {}}} {
    set result {}
    foreach {device kind} {mn1 nfet mn2 nfet mn3 nfet mp1 pfet mp2 pfet} {
        lappend result [list $kind [format %.2f [dict get $sizes ${device}_l]]]
    }
    foreach device $extra {
        lassign $device kind length
        lappend result [list $kind [format %.2f $length]]
    }
    return [lsort -unique $result]
}

proc gmid::label {kind length} {
    return ${kind}_l[string map {. p} $length]
}

# DECK
# One deck a corner: every device at W = 1 um with V_DS = VDD/2, their gates swept together.
# The pfet gates follow VDD - V_gate, so every curve is against V_GS (V_SG for the pfets).
proc gmid::deck {corner devices supply} {
    variable step
    variable quantities
    lassign [sim::corner $corner] process temperature
    set half [expr {$supply / 2.0}]
    set text "* gm/ID sweep at $corner\n[sim::model_lines $process].temp $temperature\n"
    append text "vdd vdd 0 $supply\nvgate gate 0 0\nbpgate pgate 0 v=$supply-v(gate)\n"
    set saves {}
    foreach device $devices {
        lassign $device kind length
        set label [label $kind $length]
        if {$kind eq "nfet"} {
            append text "x$label d$label gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=$length\n"
            append text "v$label d$label 0 $half\n"
        } else {
            append text "x$label d$label pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=$length\n"
            append text "v$label d$label 0 [expr {$supply - $half}]\n"
        }
        foreach quantity {gm gds vth} {
            lappend saves "@m.x$label.msky130_fd_pr__${kind}_01v8_lvt\[$quantity\]"
        }
    }
    append text "\n.control\nsave all [join $saves]\ndc vgate 0 $supply $step\n"
    append text "let points = length(v(gate))\necho \"points = \$&points\"\n"
    foreach device $devices {
        lassign $device kind length
        set label [label $kind $length]
        set model "@m.x$label.msky130_fd_pr__${kind}_01v8_lvt"
        append text "let ${label}_id = abs(i(v$label))\n"
        foreach quantity {gm gds vth} {
            append text "let ${label}_$quantity = abs($model\[$quantity\])\n"
        }
    }
    foreach device $devices {
        set label [label {*}$device]
        foreach quantity $quantities {
            append text "echo vector ${label}_$quantity = \$&${label}_$quantity\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# TABLES
# Rows of {corner kind length vgs id gm gds gm_id id_w vth} from the figures of one corner
proc gmid::rows {corner devices figures} {
    variable step
    set points [expr {int([dict get $figures points])}]
    set rows {}
    foreach device $devices {
        lassign $device kind length
        set label [label $kind $length]
        for {set k 0} {$k < $points} {incr k} {
            foreach quantity {id gm gds vth} {
                set name ${label}_${quantity}_$k
                if {![dict exists $figures $name]} {
                    error "gmid: figure $name is missing at $corner"
                }
                set $quantity [dict get $figures $name]
            }
            set ratio [expr {$id > 0 ? $gm / $id : 0.0}]
            lappend rows [list $corner $kind $length [format %.3f [expr {$k * $step}]] \
                $id $gm $gds $ratio $id $vth]
        }
    }
    return $rows
}

# Runs the sweep at every corner of the spec, one ngspice process a corner, and returns the rows
proc gmid::sweep {spec sizes folder {extra {}}} {
    set devices [devices $sizes $extra]
    set jobs {}
    foreach corner [dict get $spec corners] {
        lappend jobs [list $corner [file join $folder $corner] \
            [deck $corner $devices [dict get $spec supply]] [dict get $spec seed] points]
    }
    set figures [pool::run $jobs]
    set rows {}
    foreach corner [dict get $spec corners] {
        lappend rows {*}[rows $corner $devices [dict get $figures $corner]]
    }
    return $rows
}

proc gmid::write_table {rows path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "corner,kind,l_um,vgs_v,id_a,gm_s,gds_s,gm_id_per_v,id_w_a_per_um,vth_v"
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

# SUMMARY
# A value of one curve at V_GS = V_th + level, linearly between the two nearest sweep points
proc gmid::at_level {rows column level} {
    set vth_mid [lindex [lindex $rows [expr {[llength $rows] / 2}]] 9]
    set target [expr {$vth_mid + $level}]
    set previous ""
    foreach row $rows {
        set vgs [lindex $row 3]
        if {$previous ne "" && $vgs >= $target} {
            set v0 [lindex $previous 3]
            set y0 [lindex $previous $column]
            set y1 [lindex $row $column]
            return [expr {$y0 + ($y1 - $y0) * ($target - $v0) / ($vgs - $v0)}]
        }
        set previous $row
    }
    error "gmid: V_GS = $target V lies outside the sweep"
}

proc gmid::summary {rows} {
    variable levels
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [lrange $row 0 2] $row
    }
    set text "| corner | device | L (um) | V_th (V) |"
    foreach level $levels {
        append text " gm/ID at [format %+.1f $level] V (1/V) | I_D/W at [format %+.1f $level] V (A/um) |"
    }
    append text "\n|---|---|---|---|[string repeat ---|---| [llength $levels]]\n"
    dict for {key curve} $groups {
        lassign $key corner kind length
        set vth [lindex [lindex $curve [expr {[llength $curve] / 2}]] 9]
        append text "| $corner | $kind | $length | [format %.3f $vth] |"
        foreach level $levels {
            append text " [format %.1f [at_level $curve 7 $level]] | [format %.3g [at_level $curve 8 $level]] |"
        }
        append text "\n"
    }
    return $text
}
