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

# PLACEMENT
# Every object drawn on a schematic as a box: an instance by the lines, boxes, polygons and arcs
# of its symbol, and a text of the schematic itself by xschem's font without cairo, 30 by 65
# units a character at size 1. Texts inside a symbol are left out, because xschem lets them run
# past the symbol's body by design.
set cases [file join $here cases schematic]
set shapes [dict create]

proc records {text} {
    set result {}
    set record ""
    foreach line [split $text \n] {
        append record $line
        if {[info complete $record]} {
            if {[string trim $record] ne ""} {lappend result $record}
            set record ""
        } else {
            append record \n
        }
    }
    if {[string trim $record] ne ""} {
        error "placement: unbalanced braces in '[string range $record 0 40]'"
    }
    return $result
}

proc numbers {values} {
    foreach value $values {
        if {![string is double -strict $value]} {return 0}
    }
    return 1
}

# The schematic's own folder first, then the libraries of the kit's xschemrc
proc symbol_path {symbol folder} {
    global env
    set program [lindex [auto_execok xschem] 0]
    if {$program eq ""} {
        error "placement: xschem is not on the path"
    }
    set share [file join [file dirname [file dirname $program]] share xschem xschem_library]
    foreach library [list $folder [file join $share devices] $share [file join $env(PDK_ROOT) sky130A libs.tech xschem]] {
        if {[file isfile [file join $library $symbol]]} {
            return [file join $library $symbol]
        }
    }
    error "placement: no symbol $symbol on the library path"
}

# A symbol's type, bounding box and pin boxes, each box as {x1 y1 x2 y2}
proc symbol_shape {path} {
    global shapes
    if {[dict exists $shapes $path]} {
        return [dict get $shapes $path]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set type ""
    set points {}
    set pins {}
    foreach record [records $text] {
        set kind [lindex $record 0]
        switch -- $kind {
            K {regexp {(?:^|\s)type=(\S+)} [lindex $record 1] -> type}
            L - B {
                set corners [lrange $record 2 5]
                if {[llength $record] != 7 || ![numbers $corners]} {
                    error "placement: [file tail $path] has a garbled $kind line"
                }
                lappend points {*}$corners
                if {$kind eq "B" && [lindex $record 1] == 5 && [regexp {(?:^|\s)name=} [lindex $record 6]]} {
                    lappend pins $corners
                }
            }
            P {
                set count [lindex $record 2]
                set corners [lrange $record 3 [expr {2 + 2 * $count}]]
                if {![string is integer -strict $count] || [llength $corners] != 2 * $count || ![numbers $corners]} {
                    error "placement: [file tail $path] has a garbled P line"
                }
                lappend points {*}$corners
            }
            A {
                lassign $record - - x y radius start sweep
                if {![numbers [list $x $y $radius $start $sweep]]} {
                    error "placement: [file tail $path] has a garbled A line"
                }
                # ends of the arc and every quarter of the circle it passes, to a millionth of a
                # unit so that the error of cos and sin does not make boxes that touch overlap
                set angles [list $start [expr {$start + $sweep}]]
                for {set k [expr {int(ceil($start / 90.0))}]} {$k * 90.0 <= $start + $sweep} {incr k} {
                    lappend angles [expr {$k * 90.0}]
                }
                foreach angle $angles {
                    set radians [expr {$angle * acos(-1) / 180.0}]
                    lappend points [expr {round(1e6 * ($x + $radius * cos($radians))) / 1e6}] \
                        [expr {round(1e6 * ($y - $radius * sin($radians))) / 1e6}]
                }
            }
        }
    }
    if {[llength $points] == 0} {
        error "placement: [file tail $path] draws nothing"
    }
    set shape [dict create type $type box [extent $points] pins $pins]
    dict set shapes $path $shape
    return $shape
}

proc extent {points} {
    set xs [lmap {x y} $points {set x}]
    set ys [lmap {x y} $points {set y}]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# A box of a symbol at x y, mirrored first where flip is 1 and then turned a quarter a step, as
# xschem places it
proc placed {box rotation flip x y} {
    lassign $box x1 y1 x2 y2
    set points {}
    foreach {px py} [list $x1 $y1 $x2 $y2] {
        if {$flip} {set px [expr {-$px}]}
        switch -- $rotation {
            1 {lassign [list [expr {-$py}] $px] px py}
            2 {lassign [list [expr {-$px}] [expr {-$py}]] px py}
            3 {lassign [list $py [expr {-$px}]] px py}
        }
        lappend points [expr {$x + $px}] [expr {$y + $py}]
    }
    return [extent $points]
}

# Every instance and text of a schematic as name {box pins connector}. A connector is a label or
# pin symbol, which is drawn on the pin it names.
proc drawn {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set items [dict create]
    foreach record [records $text] {
        switch -- [lindex $record 0] {
            v - G - K - V - S - E {}
            C {
                lassign $record - symbol x y rotation flip attributes
                if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
                    error "placement: [file tail $path]: an instance of $symbol has no name"
                }
                if {[llength $record] != 7 || ![numbers [list $x $y]] || $rotation ni {0 1 2 3} || $flip ni {0 1}} {
                    error "placement: [file tail $path]: $name is not placed at two numbers with a rotation of 0 to 3 and a flip of 0 or 1"
                }
                set shape [symbol_shape [symbol_path $symbol [file dirname $path]]]
                set pins [lmap pin [dict get $shape pins] {placed $pin $rotation $flip $x $y}]
                set connector [expr {[dict get $shape type] in {label ipin opin iopin} && [llength $pins] == 1}]
                dict set items $name [list [placed [dict get $shape box] $rotation $flip $x $y] $pins $connector]
            }
            N {
                if {[llength $record] != 6 || ![numbers [lrange $record 1 4]]} {
                    error "placement: [file tail $path] has a garbled wire '$record'"
                }
            }
            T {
                lassign $record - string x y rotation flip xscale yscale
                if {[llength $record] != 9 || ![numbers [list $x $y $xscale $yscale]] || $rotation ni {0 1 2 3} || $flip ni {0 1}} {
                    error "placement: [file tail $path] has a garbled text '$string'"
                }
                set lines [split $string \n]
                set longest [tcl::mathfunc::max {*}[lmap line $lines {string length $line}]]
                set box [list 0 0 [expr {30.0 * $xscale * $longest}] [expr {65.0 * $yscale * [llength $lines]}]]
                dict set items "text:[lindex $lines 0]" [list [placed $box $rotation $flip $x $y] {} 0]
            }
            default {
                error "placement: [file tail $path] holds a [lindex $record 0] line, which the check does not read"
            }
        }
    }
    return $items
}

# A connector whose own pin lies on a pin of the other object is attached to it
proc attached {connector other} {
    lassign $connector - pins is_connector
    if {!$is_connector} {return 0}
    lassign [lindex $pins 0] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    foreach pin [lindex $other 1] {
        lassign $pin left top right bottom
        if {$x >= $left && $x <= $right && $y >= $top && $y <= $bottom} {return 1}
    }
    return 0
}

# Pairs of objects whose boxes share an area, each pair and the list sorted. Boxes that only
# touch do not overlap.
proc overlaps {path} {
    set items [drawn $path]
    set names [dict keys $items]
    set pairs {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
            set first [dict get $items [lindex $names $i]]
            set second [dict get $items [lindex $names $j]]
            lassign [lindex $first 0] ax1 ay1 ax2 ay2
            lassign [lindex $second 0] bx1 by1 bx2 by2
            if {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2
                    && ![attached $first $second] && ![attached $second $first]} {
                lappend pairs [lsort [list [lindex $names $i] [lindex $names $j]]]
            }
        }
    }
    return [lsort $pairs]
}

test placement-stacked {two units at one point overlap} -body {
    overlaps [file join $cases stacked.sch]
} -result {{C1 C2}}

test placement-offset {units 15 apart overlap and 105 apart do not, in either order of the lines} -body {
    list [overlaps [file join $cases offset.sch]] [overlaps [file join $cases offset_reversed.sch]]
} -result {{{C1 C2}} {{C1 C2}}}

test placement-touching {units whose boxes only touch do not overlap} -body {
    overlaps [file join $cases touching.sch]
} -result {}

test placement-rotated {a unit turned a quarter reaches a neighbour that it would clear upright} -body {
    overlaps [file join $cases rotated.sch]
} -result {{C1 C2}}

test placement-labels {labels on a unit's pins and a free pin are apart, and a label on its body is not} -body {
    overlaps [file join $cases labels.sch]
} -result {{C1 l3}}

test placement-text {a text over a unit overlaps it, and a text beside it does not} -body {
    overlaps [file join $cases text.sch]
} -result {{C1 text:over}}

test placement-refused {a garbled place, an unknown symbol or an instance without a name is refused} -body {
    lmap name {garbled unknown_symbol unnamed} {
        catch {overlaps [file join $::cases $name.sch]} message
        set message
    }
} -result {{placement: garbled.sch: C2 is not placed at two numbers with a rotation of 0 to 3 and a flip of 0 or 1} {placement: no symbol nokit/cap.sym on the library path} {placement: unnamed.sch: an instance of sky130_fd_pr/cap_mim_m3_1.sym has no name}}

# The views as the generator writes them, stamp included
proc written_views {} {
    set folder [file join $::root views]
    if {![file exists [file join $folder amp.sch]]} {
        schematic::write $::spike $folder amp "fesgate views specs/spike.tcl"
    }
    return $folder
}

test top-instances-apart {no two instances of the written top schematic overlap, other than a label or pin on a pin} -body {
    lmap pair [overlaps [file join [written_views] amp.sch]] {
        expr {[string match text:* [lindex $pair 0]] || [string match text:* [lindex $pair 1]] ? [continue] : $pair}
    }
} -result {}

test top-stamp-apart {the stamp of the written top schematic overlaps no instance} -body {
    lmap pair [overlaps [file join [written_views] amp.sch]] {
        expr {[string match text:* [lindex $pair 0]] || [string match text:* [lindex $pair 1]] ? $pair : [continue]}
    }
} -result {}

test core-instances-apart {no two objects of the written core schematic overlap, other than a label or pin on a pin} -body {
    overlaps [file join [written_views] pfga_core.sch]
} -result {}

test top-lfp-instances-apart {the top schematic of the LFP amplifier, with more units, has no two instances over each other} -body {
    set sizes [sizing::read [file join $here .. designs pfga_lfp sizing.tcl]]
    set folder [file join $::root lfp_views]
    schematic::write $sizes $folder amp "fesgate views specs/lfp.tcl"
    overlaps [file join $folder amp.sch]
} -result {}

# TEXTS OF THE DRAWING
# The texts as xschem draws them, read from its SVG export, where each text stands at its baseline's
# left end and may be turned by rotate(). A text's box is its advance width in DejaVu Sans, which the
# SVG is rendered with, by 0.75 of the font size above the baseline and 0.2 below. The kit's pin
# letters (D, G, S, B, c0, c1), drawn in the pin layer's red, are left out: they sit on the symbol's
# own lines, and in a mirrored or turned kit symbol they touch its model name or its instance name,
# which the kit draws so.
proc em_width {string} {
    set width 0.0
    foreach char [split $string ""] {
        if {[string first $char " .,:;'|!()\[\]/ilj"] >= 0} {
            set width [expr {$width + 0.32}]
        } elseif {[string first $char "frt"] >= 0} {
            set width [expr {$width + 0.39}]
        } elseif {[string first $char "mwMW="] >= 0} {
            set width [expr {$width + 0.92}]
        } elseif {[string is upper $char]} {
            set width [expr {$width + 0.72}]
        } else {
            set width [expr {$width + 0.62}]
        }
    }
    return $width
}

proc svg_texts {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach element [regexp -all -inline {<text[^>]*>[^<]*<} $text] {
        if {![regexp {fill="([^"]*)"} $element -> fill] ||
                ![regexp {font-size="([0-9.]+)"} $element -> size] ||
                ![regexp {transform="translate\(([-0-9.]+), ([-0-9.]+)\)( rotate\(([-0-9.]+)\))?"} $element -> x y - rotation] ||
                ![regexp {>([^<]*)<$} $element -> string]} {
            error "texts: [file tail $path] has a text that cannot be read: [string range $element 0 80]"
        }
        if {$fill eq "#ff0000"} continue
        set width [expr {$size * [em_width $string]}]
        set up [expr {0.75 * $size}]
        set down [expr {0.2 * $size}]
        switch -- $rotation {
            "" - 0 {set box [list $x [expr {$y - $up}] [expr {$x + $width}] [expr {$y + $down}]]}
            270 {set box [list [expr {$x - $up}] [expr {$y - $width}] [expr {$x + $down}] $y]}
            90 {set box [list [expr {$x - $down}] $y [expr {$x + $up}] [expr {$y + $width}]]}
            default {error "texts: [file tail $path] turns '$string' by $rotation degrees, which the check does not read"}
        }
        lappend result [list $string $box]
    }
    if {[llength $result] == 0} {
        error "texts: [file tail $path] holds no text"
    }
    return $result
}

# Pairs of texts whose boxes share an area
proc text_overlaps {path} {
    set texts [svg_texts $path]
    set pairs {}
    for {set i 0} {$i < [llength $texts]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $texts]} {incr j} {
            lassign [lindex $texts $i] first first_box
            lassign [lindex $texts $j] second second_box
            lassign $first_box ax1 ay1 ax2 ay2
            lassign $second_box bx1 by1 bx2 by2
            if {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2} {
                lappend pairs [lsort [list $first $second]]
            }
        }
    }
    return [lsort $pairs]
}

test texts-cases {texts at one point overlap, texts apart do not, a turned text reaches up, and a pin letter is left out} -body {
    lmap name {texts_stacked texts_apart texts_turned texts_pin} {
        text_overlaps [file join $::cases $name.svg]
    }
} -result {{{MN1 MN2}} {} {{{CIN[19:0]} vdd}} {}}

test texts-refused {an SVG text without a place, one turned by 45 degrees, or an SVG without texts is refused} -body {
    lmap name {texts_unplaced texts_oblique texts_none} {
        catch {text_overlaps [file join $::cases $name.svg]} message
        set message
    }
} -result {{texts: texts_unplaced.svg has a text that cannot be read: <text fill="#222222" font-size="8">MN1<} {texts: texts_oblique.svg turns 'MN1' by 45 degrees, which the check does not read} {texts: texts_none.svg holds no text}}

test texts-before {the core drawing that the wired one replaced has labels over device texts} -body {
    set folder [file join $::root before]
    file mkdir $folder
    file copy -force [file join $::cases before pfga_core.sch] $folder
    expr {[llength [text_overlaps [schematic::svg $folder pfga_core [file join $folder pfga_core.svg]]]] >= 10}
} -result 1

test texts-apart {no two texts of the written core, spike and LFP drawings overlap, as xschem exports them} -body {
    set results {}
    foreach {design folder} [list pfga_spike [written_views] pfga_lfp [file join $::root lfp_views]] {
        foreach cell {pfga_core amp} {
            lappend results $design $cell [text_overlaps [schematic::svg $folder $cell [file join $folder $cell.svg]]]
        }
    }
    set results
} -result {pfga_spike pfga_core {} pfga_spike amp {} pfga_lfp pfga_core {} pfga_lfp amp {}}

# xschem fits its picture to the instances and leaves out a text that falls outside it, which the
# check above would then never see. Every instance name and every line of the schematic's own texts
# must stand in the exported drawing.
proc missing_texts {folder cell} {
    set shown [lmap item [svg_texts [schematic::svg $folder $cell [file join $folder $cell.svg]]] {lindex $item 0}]
    set channel [open [file join $folder $cell.sch] r]
    set text [read $channel]
    close $channel
    set wanted {}
    foreach record [records $text] {
        switch -- [lindex $record 0] {
            C {
                if {![string match *lab_pin.sym [lindex $record 1]] && [regexp {(?:^|\s)name=(\S+)} [lindex $record 6] -> name]
                        && ![string match {p[0-9]*} $name]} {
                    lappend wanted $name
                }
            }
            T {lappend wanted {*}[split [lindex $record 1] \n]}
        }
    }
    return [lmap name $wanted {expr {$name in $shown ? [continue] : $name}}]
}

test texts-shown {every instance name and text line of the written drawings stands in xschem's export} -body {
    set results {}
    foreach folder [list [written_views] [file join $::root lfp_views]] {
        foreach cell {pfga_core amp} {
            lappend results [missing_texts $folder $cell]
        }
    }
    set results
} -result {{} {} {} {}}

test texts-cut {a text far outside the instances is cut off the export and named} -body {
    set folder [file join $::root cut]
    file delete -force $folder
    file copy [written_views] $folder
    set channel [open [file join $folder pfga_core.sch] a]
    puts $channel "T {far away} 3000 3000 0 0 0.2 0.2 {}"
    close $channel
    missing_texts $folder pfga_core
} -result {{far away}}

test svg-missing {the export of a cell that has no schematic fails and names it} -body {
    schematic::svg [written_views] nothing [file join $::root nothing.svg]
} -returnCodes error -match glob -result {schematic: *nothing.sch does not exist}

# THE NETLISTS AGAINST THE DRAWING BEFORE
# tests/cases/schematic/before holds the netlists of both designs as the drawing without wires and
# arrays gave them at commit 40449f1. netgen with the kit's setup compares each with the netlist of
# the schematic written now from the committed sizing. netgen merges parallel units, so a unit
# missing or moved shows as a property error.
proc netgen_compare {before after cell folder} {
    global env
    set setup [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    set report [file join $folder $cell.lvs]
    file delete -force $report
    exec netgen -batch lvs [list $before $cell] [list $after $cell] $setup $report </dev/null >/dev/null 2>@1
    set channel [open $report r]
    set text [read $channel]
    close $channel
    return [expr {[regexp {Final result: Circuits match uniquely\.} $text] && ![regexp {Property errors were found} $text]
        && ![regexp -nocase {do not match} $text]}]
}

proc views_of {design folder} {
    set sizes [sizing::read [file join $::here .. designs $design sizing.tcl]]
    schematic::write $sizes $folder $design
    schematic::netlist $folder $design
    return [file join $folder $design.spice]
}

test netgen-same {the netlists of both designs' schematics match those before, devices, sizes and nets} -body {
    lmap design {pfga_spike pfga_lfp} {
        set folder [file join $::root netgen $design]
        netgen_compare [file join $::cases before $design.spice] [views_of $design $folder] $design $folder
    }
} -result {1 1}

test netgen-differs {a unit of C_IN moved to out, or one left out, does not match} -body {
    set folder [file join $::root netgen moved]
    set after [views_of pfga_spike $folder]
    set channel [open $after r]
    set text [read $channel]
    close $channel
    set results {}
    foreach {label changed} [list moved [regsub {(?n)^(XCIN\[0\]) in inp } $text {\1 in out }] \
            dropped [regsub {(?n)^XCIN\[0\] [^\n]*\n} $text ""]] {
        set path [file join $folder $label.spice]
        set channel [open $path w]
        puts -nonewline $channel $changed
        close $channel
        lappend results [expr {$changed ne $text}] \
            [netgen_compare [file join $::cases before pfga_spike.spice] $path pfga_spike $folder]
    }
    set results
} -result {1 0 1 0}

file delete -force $root
cleanupTests
