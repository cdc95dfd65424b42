namespace eval layout {
    variable grid 0.005
    variable min_w 0.42
    variable min_l 0.35
}

# UNITS AND PAINT
proc layout::i {um} {
    variable grid
    return [expr {int(round($um / $grid))}]
}

proc layout::um {internal} {
    variable grid
    return [expr {$internal * $grid}]
}

proc layout::paint {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    magic::paint $layer
}

proc layout::erase {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    magic::erase $layer
}

# Wire of a given width between two points on one axis
proc layout::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        paint $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } elseif {$y1 == $y2} {
        paint $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        error "layout: wire on $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# VIAS
# Each is centred on (x, y) and drawn with the kit's own enclosures.
proc layout::via {kind x y} {
    array set size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    if {![info exists size($kind)]} {
        error "layout: unknown via $kind"
    }
    set half [expr {$size($kind) / 2.0}]
    box values [i [expr {$x - $half}]] [i [expr {$y - $half}]] \
        [i [expr {$x + $half}]] [i [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Stack from li or met1 up to a higher metal at one point
proc layout::stack {from to x y} {
    set order {li m1 m2 m3 m4}
    set vias {mcon via1 via2 via3}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    if {$first < 0 || $last < 0 || $last <= $first} {
        error "layout: no via stack from $from to $to"
    }
    for {set level $first} {$level < $last} {incr level} {
        via [lindex $vias $level] $x $y
    }
    # Landing pads keep the minimum metal area on the levels in between
    for {set level [expr {$first + 1}]} {$level < $last} {incr level} {
        set layer [lindex $order $level]
        paint $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc layout::label {net layer x1 y1 x2 y2 {port ""}} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    magic::label $net FreeSans 0.2um 0 0 0 c $layer
    if {$port ne ""} {
        port $net make $port
        port $net class bidirectional
        port $net use [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
    }
}

# GENERATED DEVICES
# Rectangles of one layer in a saved cell, in the cell's own internal units
proc layout::read_rects {path layer} {
    set channel [open $path r]
    set current ""
    set rects {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return $rects
}

proc layout::fixed_bbox {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x1 y1 x2 y2]} {
        error "layout: no FIXED_BBOX in $path"
    }
    return [list $x1 $y1 $x2 $y2]
}

# Rectangles merged into the bounding boxes of their touching groups
proc layout::groups {rects} {
    set boxes {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set merged 1
        while {$merged} {
            set merged 0
            set kept {}
            foreach other $boxes {
                lassign $other a1 b1 a2 b2
                if {$a1 <= $x2 && $x1 <= $a2 && $b1 <= $y2 && $y1 <= $b2} {
                    set x1 [expr {min($x1, $a1)}]
                    set y1 [expr {min($y1, $b1)}]
                    set x2 [expr {max($x2, $a2)}]
                    set y2 [expr {max($y2, $b2)}]
                    set merged 1
                } else {
                    lappend kept $other
                }
            }
            set boxes $kept
        }
        lappend boxes [list $x1 $y1 $x2 $y2]
    }
    return $boxes
}

# Places a MOS device from the kit's generator with its lower left corner at (x, y) and returns
# its terminals in microns: the left and right diffusion strips and the gate pad on met1, and the
# outer edge of the contacts of its tap ring.
proc layout::mos {kind name w l x y} {
    variable min_w
    variable min_l
    if {$kind ni {nfet pfet}} {
        error "layout: $name is a $kind, not an nfet or pfet"
    }
    if {![string is double -strict $w] || $w < $min_w} {
        error "layout: $name width $w um is below the lvt minimum of $min_w um"
    }
    if {![string is double -strict $l] || $l < $min_l} {
        error "layout: $name length $l um is below the lvt minimum of $min_l um"
    }
    set device sky130_fd_pr__${kind}_01v8_lvt
    set parameters [sky130::${device}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf 1
    dict set parameters botc 0
    dict set parameters topc 1
    dict set parameters guard 1
    box values [i $x] [i $y] [i $x] [i $y]
    magic::gencell sky130::$device $name {*}$parameters
    return [terminals $name $x $y]
}

# The generated cell of an instance saved beside the run, and the instance's origin in internal
# units: the generator puts the lower left corner of FIXED_BBOX at the box, here (x, y).
proc layout::saved_cell {name x y} {
    set cell [instance list celldef $name]
    writeall force $cell
    set path [file join [pwd] $cell.mag]
    lassign [fixed_bbox $path] fx1 fy1
    return [list $path [expr {[i $x] - $fx1}] [expr {[i $y] - $fy1}]]
}

proc layout::terminals {name x y} {
    lassign [saved_cell $name $x $y] path ox oy

    set pads [groups [read_rects $path metal1]]
    if {[llength $pads] != 3} {
        error "layout: $name has [llength $pads] metal1 groups, not 3"
    }
    set pads [lsort -real -index 3 $pads]
    set gate [lindex $pads end]
    set sides [lsort -real -index 0 [lrange $pads 0 1]]

    set ring {}
    foreach layer {psubdiffcont nsubdiffcont} {
        lappend ring {*}[read_rects $path $layer]
    }
    set outer [bounds $ring]

    set result [dict create]
    foreach key {left right gate ring} rect [list {*}$sides $gate $outer] {
        lassign $rect x1 y1 x2 y2
        dict set result $key [list [um [expr {$x1 + $ox}]] [um [expr {$y1 + $oy}]] \
            [um [expr {$x2 + $ox}]] [um [expr {$y2 + $oy}]]]
    }
    return $result
}

proc layout::bounds {rects} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach rect $rects {
        lassign $rect a1 b1 a2 b2
        set x1 [expr {min($x1, $a1)}]
        set y1 [expr {min($y1, $b1)}]
        set x2 [expr {max($x2, $a2)}]
        set y2 [expr {max($y2, $b2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc layout::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Places a column of unit MIM capacitors from the kit's generator with its lower left corner at
# (x, y). The generator joins the top plates of the column by a met4 strip over their centres and
# the bottom plates by met4 over a via3 strip on the right. Returns, in microns, the met3 plate,
# the top plate contacts, the via3 strip of the bottom plates and all met4.
proc layout::mim_column {name w l count x y} {
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nx 1
    dict set parameters ny $count
    box values [i $x] [i $y] [i $x] [i $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$parameters

    lassign [saved_cell $name $x $y] path ox oy

    set plate [bounds [read_rects $path metal3]]
    set top [bounds [read_rects $path mimcapcontact]]
    set bottom [bounds [read_rects $path via3]]
    set metal4 [bounds [read_rects $path metal4]]

    # The generator anchors a column on its top unit, so the column is moved to put the lower
    # left corner of its met4 at (x, y).
    lassign $metal4 mx1 my1
    set dx [expr {[i $x] - ($mx1 + $ox)}]
    set dy [expr {[i $y] - ($my1 + $oy)}]
    select cell $name
    if {$dx > 0} {move e ${dx}i} elseif {$dx < 0} {move w [expr {-$dx}]i}
    if {$dy > 0} {move n ${dy}i} elseif {$dy < 0} {move s [expr {-$dy}]i}
    select clear
    set ox [expr {$ox + $dx}]
    set oy [expr {$oy + $dy}]

    set result [dict create]
    foreach key {plate top bottom metal4} rect [list $plate $top $bottom $metal4] {
        lassign $rect x1 y1 x2 y2
        dict set result $key [list [um [expr {$x1 + $ox}]] [um [expr {$y1 + $oy}]] \
            [um [expr {$x2 + $ox}]] [um [expr {$y2 + $oy}]]]
    }
    return $result
}
