# PFGA CORE
# Devices sit in one row with their gate pads on top. Gate nets run on met2 buses above the row
# and diffusion and tap nets on met2 buses below it, reached by upright met1 wires. A bus of
# another net lies between the buses of in and out above and below the row, because side by side
# they added about 9 fF between in and out, 4 % of C_F, which lowers the gain.

namespace eval core {
    variable gap 2.4            ;# between tap rings, for nwell.2a between the two pfets
    variable island_margin 1.65 ;# MN2 tap ring to the edge of the deep n-well
    variable dnwell_gap 5.0     ;# tap ring of MP2 to deep n-well, so its n-well keeps nwell.7
    variable pitch 1.0          ;# between met2 buses
    variable bus_width 0.4
    variable wire_width 0.23
}

proc core::draw {sizes} {
    variable gap
    variable island_margin
    variable dnwell_gap
    variable pitch
    variable bus_width
    variable wire_width

    # DEVICES
    set x 0.0
    set devices {}
    foreach {name kind} {mn3 nfet mn1 nfet mp1 pfet mp2 pfet} {
        set terminals [layout::mos $kind x$name [dict get $sizes ${name}_w] [dict get $sizes ${name}_l] $x 0.0]
        dict set devices $name $terminals
        lassign [dict get $terminals ring] x1 y1 x2 y2
        set x [expr {$x2 + $gap}]
    }

    # MN2 in its own p-well inside deep n-well
    set well_left [expr {$x - $gap + $dnwell_gap}]
    set mn2_x [expr {$well_left + $island_margin + 0.085}]
    set terminals [layout::mos nfet xmn2 [dict get $sizes mn2_w] [dict get $sizes mn2_l] $mn2_x 0.0]
    dict set devices mn2 $terminals
    lassign [dict get $terminals ring] x1 y1 x2 y2
    set well [list [expr {$x1 - $island_margin}] [expr {$y1 - $island_margin}] \
        [expr {$x2 + $island_margin}] [expr {$y2 + $island_margin}]]
    lassign $well w1 v1 w2 v2
    box values [layout::i $w1] [layout::i $v1] [layout::i $w2] [layout::i $v2]
    sky130::deep_nwell_draw

    # BUSES
    set top 0.0
    foreach name [dict keys $devices] {
        lassign [dict get $devices $name ring] x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
    }
    set top [expr {max($top, $v2 + 0.4)}]
    set bottom [expr {$v1 - 0.4}]
    set left -3.0
    set right [expr {$w2 + 0.4 + 1.0}]

    set upper {}
    foreach net {out vb in} index {0 1 2} {
        dict set upper $net [expr {$top + 1.2 + $index * $pitch}]
    }
    set lower {}
    foreach net {in vdd out vss} index {0 1 2 3} {
        dict set lower $net [expr {$bottom - 1.2 - $index * $pitch}]
    }
    foreach {net y} [concat $upper $lower] {
        layout::wire m2 $bus_width $left $y $right $y
    }

    # GATES UP
    foreach {name net} {mn3 vb mn1 in mp1 in mp2 out mn2 out} {
        lassign [layout::centre [dict get $devices $name gate]] gx gy
        set y [dict get $upper $net]
        layout::wire m1 $wire_width $gx $gy $gx $y
        layout::via via1 $gx $y
    }

    # DIFFUSIONS DOWN
    foreach {name side net} {
        mn3 left vss  mn3 right in
        mn1 left vss  mn1 right out
        mp1 left vdd  mp1 right out
        mp2 left in   mp2 right vss
        mn2 left in   mn2 right vdd
    } {
        lassign [dict get $devices $name $side] sx1 sy1 sx2 sy2
        set sx [expr {($sx1 + $sx2) / 2.0}]
        set y [dict get $lower $net]
        layout::wire m1 $wire_width $sx [expr {$sy1 + $wire_width}] $sx $y
        layout::via via1 $sx $y
    }

    # TAPS DOWN
    # A contact on the lower left corner of each tap ring; the MN2 ring is the isolated p-well
    # and so belongs to node in, as the body of MN2 is its source.
    foreach {name net} {mn3 vss mn1 vss mp1 vdd mp2 vdd mn2 in} {
        lassign [dict get $devices $name ring] x1 y1 x2 y2
        set cx [expr {$x1 + 0.085}]
        set cy [expr {$y1 + 0.085}]
        layout::via mcon $cx $cy
        set y [dict get $lower $net]
        layout::wire m1 $wire_width $cx $cy $cx $y
        layout::via via1 $cx $y
    }

    # Deep n-well ring to the net that sizing ties it to, on its lower edge just inside the left
    # corner. Tied to out, its junction to MN2's p-well sees only Vout - Vin in reverse.
    set tie [dict get $sizes pw_tie]
    if {$tie ni {vdd out}} {
        error "core: the deep n-well tie '$tie' is not vdd or out"
    }
    set cx [expr {$w1 + 0.6}]
    set cy [expr {$v1 - 0.03}]
    layout::via mcon $cx $cy
    layout::wire m1 $wire_width $cx $cy $cx [dict get $lower $tie]
    layout::via via1 $cx [dict get $lower $tie]

    # UPPER AND LOWER BUSES OF ONE NET
    foreach {net column} {in -2.5 out -1.5} {
        set y1 [dict get $lower $net]
        set y2 [dict get $upper $net]
        layout::wire m1 $wire_width $column $y1 $column $y2
        layout::via via1 $column $y1
        layout::via via1 $column $y2
    }

    # PORTS
    set half [expr {$bus_width / 2.0}]
    set index 1
    foreach {net y} [list in [dict get $lower in] out [dict get $lower out] vb [dict get $upper vb] \
            vdd [dict get $lower vdd] vss [dict get $lower vss]] {
        layout::label $net metal2 [expr {$right - 0.6}] [expr {$y - $half}] $right [expr {$y + $half}] $index
        incr index
    }

    return [dict create left $left right $right bottom [dict get $lower vss] top [dict get $upper in] \
        upper $upper lower $lower bus_width $bus_width]
}
