# TOP CELL
# The core sits at the bottom, the MIM columns above it with their top plates on node in, and a
# closed p+ tap ring with li1 and met1 at vss surrounds both. Only met2 and met3 cross the ring.

namespace eval top {
    variable column_units 5   ;# unit capacitors in a column at most
    variable column_gap 1.6   ;# between met3 plates of C_IN and C_F (capm.11 needs 1.34 um)
    variable ring_width 0.8
    variable ring_margin 1.5
    variable strap_width 0.6
}

proc top::draw {sizes core} {
    variable column_units
    variable column_gap
    variable ring_width
    variable ring_margin
    variable strap_width

    set upper [dict get $core upper]
    set lower [dict get $core lower]
    set bus_width [dict get $core bus_width]

    # CORE
    box values 0 0 0 0
    getcell pfga_core child 0 0 parent 0 0

    # CAPACITOR COLUMNS
    set strap_y [expr {[dict get $upper in] + 2.0}]
    set column_y [expr {$strap_y + $strap_width / 2.0 + 1.0}]
    set x [dict get $core left]
    set columns {}
    foreach {group units} [list cin [dict get $sizes cin_units] cf [dict get $sizes cf_units]] {
        set index 1
        set first 1
        while {$units > 0} {
            set count [expr {min($units, $column_units)}]
            set column [layout::mim_column x${group}$index [dict get $sizes cap_w] [dict get $sizes cap_l] $count $x $column_y]
            dict set column group $group
            lappend columns $column
            lassign [dict get $column plate] px1 py1 px2 py2
            # Joined bottom plates of one capacitor
            if {!$first} {
                layout::paint m3 $previous_x2 $py1 $px1 $py2
            }
            set previous_x2 $px2
            set first 0
            set units [expr {$units - $count}]
            incr index
            set x [expr {$px2 + 1.2}]
        }
        set x [expr {$x - 1.2 + $column_gap}]
    }

    # TOP PLATES TO NODE IN
    set strap_left Inf
    set strap_right -Inf
    foreach column $columns {
        lassign [dict get $column top] tx1 ty1 tx2 ty2
        set centre [expr {($tx1 + $tx2) / 2.0}]
        layout::paint m4 [expr {$centre - 0.26}] $strap_y [expr {$centre + 0.26}] [expr {$ty1 + 0.5}]
        set strap_left [expr {min($strap_left, $centre - 0.26)}]
        set strap_right [expr {max($strap_right, $centre + 0.26)}]
    }
    layout::wire m4 $strap_width $strap_left $strap_y $strap_right $strap_y
    set in_x [expr {$strap_left + 0.26}]
    layout::via via3 $in_x $strap_y
    layout::wire m3 0.4 $in_x $strap_y $in_x [dict get $upper in]
    layout::via via2 $in_x [dict get $upper in]
    layout::label in metal4 [expr {$in_x - 0.2}] [expr {$strap_y - 0.2}] [expr {$in_x + 0.2}] [expr {$strap_y + 0.2}]

    # BOTTOM PLATE OF C_F TO NODE OUT
    foreach column $columns {
        if {[dict get $column group] eq "cf"} break
    }
    lassign [dict get $column plate] px1 py1 px2 py2
    set out_x [expr {$px1 + 0.4}]
    set out_y [dict get $upper out]
    layout::wire m3 0.4 $out_x $py1 $out_x $out_y
    set bus_right [dict get $core right]
    if {$out_x > $bus_right} {
        layout::wire m2 $bus_width $bus_right $out_y $out_x $out_y
    }
    layout::via via2 $out_x $out_y

    # GUARD RING
    set extent_x2 [expr {max($bus_right, $px2)}]
    set extent_y2 $py2
    foreach column $columns {
        lassign [dict get $column metal4] mx1 my1 mx2 my2
        set extent_y2 [expr {max($extent_y2, $my2)}]
    }
    set ring_x1 [expr {[dict get $core left] - $ring_margin - $ring_width}]
    set ring_y1 [expr {[dict get $lower vss] - $bus_width / 2.0 - $ring_margin - $ring_width}]
    set ring_x2 [expr {$extent_x2 + $ring_margin + $ring_width}]
    set ring_y2 [expr {$extent_y2 + $ring_margin + $ring_width}]
    ring $ring_x1 $ring_y1 $ring_x2 $ring_y2

    # PORTS
    set outside [expr {$ring_x1 - 2.0}]
    foreach net {out vb} {
        set y [dict get $upper $net]
        layout::wire m2 $bus_width $outside $y [dict get $core left] $y
    }
    set y [dict get $lower vdd]
    layout::wire m2 $bus_width $outside $y [dict get $core left] $y
    set vss_y [dict get $lower vss]
    set ring_centre [expr {$ring_x1 + $ring_width / 2.0}]
    layout::wire m2 $bus_width $ring_centre $vss_y [dict get $core left] $vss_y
    layout::via via1 $ring_centre $vss_y

    set cin [lindex $columns 0]
    lassign [dict get $cin plate] px1 py1 px2 py2
    set inp_y [expr {($py1 + $py2) / 2.0}]
    layout::wire m3 1.0 $outside $inp_y $px1 $inp_y

    set half [expr {$bus_width / 2.0}]
    set index 1
    foreach {net layer y} [list inp metal3 $inp_y out metal2 [dict get $upper out] vb metal2 [dict get $upper vb] \
            vdd metal2 [dict get $lower vdd]] {
        layout::label $net $layer $outside [expr {$y - $half}] [expr {$outside + 0.6}] [expr {$y + $half}] $index
        incr index
    }
    layout::label vss metal1 $ring_x1 [expr {$ring_y1 + 2.0}] [expr {$ring_x1 + $ring_width}] [expr {$ring_y1 + 2.6}] $index
}

# Closed p+ tap ring with li1 and met1 over it. Tap contacts run along the inner half of each side
# and met1 contacts along the outer half, so that the two never stack.
proc top::ring {x1 y1 x2 y2} {
    variable ring_width
    set w $ring_width
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        layout::paint psubdiff $a1 $b1 $a2 $b2
        layout::paint li $a1 $b1 $a2 $b2
        layout::paint m1 $a1 $b1 $a2 $b2
    }
    set near 0.14
    set far [expr {$near + 0.17}]
    set clear [expr {$w + 0.2}]

    # Lower and upper sides, between the upright sides
    foreach {b outward} [list $y1 -1 $y2 1] {
        set outer [expr {$b - $outward * $near}]
        set outer2 [expr {$b - $outward * $far}]
        set inner [expr {$b - $outward * ($w - $near)}]
        set inner2 [expr {$b - $outward * ($w - $far)}]
        layout::paint mcon [expr {$x1 + $clear}] $outer [expr {$x2 - $clear}] $outer2
        layout::paint psc [expr {$x1 + $clear}] $inner [expr {$x2 - $clear}] $inner2
    }

    # Left and right sides
    foreach {a outward} [list $x1 -1 $x2 1] {
        set outer [expr {$a - $outward * $near}]
        set outer2 [expr {$a - $outward * $far}]
        set inner [expr {$a - $outward * ($w - $near)}]
        set inner2 [expr {$a - $outward * ($w - $far)}]
        layout::paint mcon $outer [expr {$y1 + $near}] $outer2 [expr {$y2 - $near}]
        layout::paint psc $inner [expr {$y1 + $clear}] $inner2 [expr {$y2 - $clear}]
    }
}
