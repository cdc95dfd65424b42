package provide fesgate::schematic 1.0

namespace eval schematic {
    variable program xschem
    variable version {xschem version=3.4.7 file_version=1.2}
    variable core pfga_core

    # name, kit symbol, drain gate source body
    variable devices {
        MN1 nfet_01v8_lvt {out in  vss vss}
        MP1 pfet_01v8_lvt {out in  vdd vdd}
        MN2 nfet_01v8_lvt {vdd out in  in}
        MP2 pfet_01v8_lvt {vss out in  vdd}
        MN3 nfet_01v8_lvt {in  vb  vss vss}
    }

    # port, pin type, x, y on the symbol
    variable core_ports {
        in  ipin  -80 -20
        out opin   80   0
        vb  ipin  -80  20
        vdd iopin   0 -80
        vss iopin   0  80
    }
    variable top_ports {
        inp ipin  -80 -20
        out opin   80   0
        vb  ipin  -80  20
        vdd iopin   0 -80
        vss iopin   0  80
    }

    # PFGA_CORE DRAWING
    # The inverter stands in the middle, MP1 over MN1. The buffer MN2 over MP2 sits below it, mirrored
    # so that its gates face out on the right and its sources face in on the left, and MN3 hangs from
    # in at the lower left. A kit MOSFET has its gate at (-20, 0) and its drain, body and source on
    # the right at x = 20, drain on top for an nfet and source on top for a pfet, and a flip mirrors
    # it.

    # device, x, y, flip
    variable core_places {
        MP1    0 -100 0
        MN1    0  100 0
        MN2  240  300 1
        MP2  240  380 1
        MN3 -220  500 0
    }

    # pin, x, y
    variable core_pins {
        in  -360    0
        out  480    0
        vb  -360  500
        vdd -360 -240
        vss -360  620
    }

    # net, x, y of a label: the rails, and the body of MP2, which is not its source
    variable core_labels {
        vdd   20 -180
        vss   20  180
        vdd  220  230
        vdd  100  380
        vss  220  460
        vss -200  580
    }

    # x, y, text
    variable core_notes {
        250 490 "MN2 sits in its own p-well inside deep n-well,\nwith its body tied to its source"
    }

    # the origin's line, inside the drawing, since xschem fits its picture to the instances alone
    variable core_stamp {140 -220}

    # x1 y1 x2 y2 of each wire. A wire ends on a pin or on another wire's end, since xschem joins
    # nothing in the middle of a wire. A body tied to its source is a wire from the body pin to the
    # source pin along the symbol's own line.
    variable core_wires {
        -360    0 -200    0
        -200    0  -60    0
        -200    0 -200  340
        -200  340 -200  470
        -200  340  220  340
         -60 -100  -20 -100
         -60 -100  -60    0
         -60    0  -60  100
         -60  100  -20  100
         220  330  220  340
         220  340  220  350

          20  -70   20    0
          20    0   20   70
          20    0  360    0
         360    0  480    0
         360    0  360  340
         300  340  360  340
         260  300  300  300
         300  300  300  340
         300  340  300  380
         300  380  260  380

          20 -180   20 -130
          20 -130   20 -100
          20  100   20  130
          20  130   20  180
         220  230  220  270
         220  300  220  330
         100  380  220  380
         220  410  220  460
        -360  500 -240  500
        -200  500 -200  530
        -200  530 -200  580
    }

    # PFGA TOP DRAWING
    # The core stands in the middle with C_IN to its left, from inp, and C_F over it, from out back
    # to in. Each capacitor is one instance array of unit MIM devices, turned a quarter so that its
    # top plate c0 faces in: to the right for C_IN (rotation 1) and to the left for C_F (rotation 3).
    variable top_core {0 0}

    # array, count key, x, y, rotation
    variable top_arrays {
        CIN cin_units -280  -20 1
        CF  cf_units     0 -260 3
    }

    # pin, x, y
    variable top_pins {
        inp -520  -20
        out  400    0
        vb  -520  140
        vdd -520 -120
        vss -520  200
    }

    # net, x, y of a label
    variable top_labels {
        in  -160  -20
        vdd    0 -120
        vss    0  120
    }

    variable top_stamp {-520 -200}

    variable top_wires {
        -520  -20 -310  -20
        -250  -20 -160  -20
        -160  -20  -80  -20
        -160  -20 -160 -260
        -160 -260  -30 -260

          80    0  240    0
         240    0  400    0
         240    0  240 -260
          30 -260  240 -260

        -520  140 -120  140
        -120  140 -120   20
        -120   20  -80   20
           0 -120    0  -80
           0   80    0  120
    }
}

# TEXT BUILDERS
proc schematic::check_name {name} {
    variable core
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name] || $name eq $core} {
        error "schematic: '$name' is not a usable cell name"
    }
}

proc schematic::instance {symbol x y rotation flip attributes} {
    return "C {$symbol} $x $y $rotation $flip {$attributes}\n"
}

proc schematic::wires {segments} {
    set text ""
    foreach {x1 y1 x2 y2} $segments {
        append text "N $x1 $y1 $x2 $y2 {}\n"
    }
    return $text
}

# The rest of the row of a name in a table of rows of width values
proc schematic::row {table width name} {
    for {set index 0} {$index < [llength $table]} {incr index $width} {
        if {[lindex $table $index] eq $name} {
            return [lrange $table $index+1 [expr {$index + $width - 1}]]
        }
    }
    error "schematic: no place for $name"
}

# Pin symbols in port order, each at its place in places
proc schematic::pins {ports places} {
    set text ""
    set count 0
    foreach {port type - -} $ports {
        incr count
        lassign [row $places 3 $port] x y
        append text [instance $type.sym $x $y 0 0 "name=p$count lab=$port"]
    }
    return $text
}

proc schematic::labels {labels} {
    set text ""
    set count 0
    foreach {net x y} $labels {
        incr count
        append text [instance lab_pin.sym $x $y 0 0 "name=l$count sig_type=std_logic lab=$net"]
    }
    return $text
}

proc schematic::symbol {ports} {
    variable version
    set text "v {$version}\nG {}\n"
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=X1\"\n}\n"
    append text "V {}\nS {}\nE {}\n"
    append text "L 4 -60 -60 60 -60 {}\nL 4 60 -60 60 60 {}\nL 4 60 60 -60 60 {}\nL 4 -60 60 -60 -60 {}\n"

    # pins in port order, since the order of B lines sets the .subckt port order
    foreach {port type x y} $ports {
        set direction [dict get {ipin in opin out iopin inout} $type]
        if {$x < 0} {
            lassign [list -60 $y -55 [expr {$y - 10}] 0] edge_x edge_y text_x text_y flip
        } elseif {$x > 0} {
            lassign [list 60 $y 55 [expr {$y - 10}] 1] edge_x edge_y text_x text_y flip
        } elseif {$y < 0} {
            lassign [list $x -60 5 -55 0] edge_x edge_y text_x text_y flip
        } else {
            lassign [list $x 60 5 40 0] edge_x edge_y text_x text_y flip
        }
        append text "L 4 $edge_x $edge_y $x $y {}\n"
        append text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}\n"
        append text "T {$port} $text_x $text_y 0 $flip 0.2 0.2 {}\n"
    }

    append text "T {@name} -60 -80 0 0 0.2 0.2 {}\n"
    append text "T {@symname} 0 -7 0 0 0.2 0.2 {hcenter=true}\n"
    return $text
}

# CORE SCHEMATIC
proc schematic::core_text {sizes} {
    variable version
    variable devices
    variable core_ports
    variable core_places
    variable core_pins
    variable core_labels
    variable core_wires
    variable core_notes

    set text "v {$version}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text [pins $core_ports $core_pins]
    foreach {name symbol -} $devices {
        set key [string tolower $name]
        lassign [row $core_places 4 $name] x y flip
        append text [instance sky130_fd_pr/$symbol.sym $x $y 0 $flip \
            "name=$name\nW=[dict get $sizes ${key}_w]\nL=[dict get $sizes ${key}_l]\nnf=1\nmult=1\nmodel=$symbol\nspiceprefix=X\n"]
    }
    append text [labels $core_labels]
    append text [wires $core_wires]
    foreach {x y note} $core_notes {
        append text "T {$note} $x $y 0 0 0.2 0.2 {}\n"
    }
    return $text
}

# TOP SCHEMATIC
proc schematic::top_text {sizes} {
    variable version
    variable core
    variable top_ports
    variable top_core
    variable top_arrays
    variable top_pins
    variable top_labels
    variable top_wires

    set text "v {$version}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text [pins $top_ports $top_pins]
    append text [instance $core.sym {*}$top_core 0 0 "name=XCORE"]

    # xschem netlists an array as one instance a unit, so no m= is needed
    set width [dict get $sizes cap_w]
    set length [dict get $sizes cap_l]
    foreach {prefix key x y rotation} $top_arrays {
        set last [expr {[dict get $sizes $key] - 1}]
        append text [instance sky130_fd_pr/cap_mim_m3_1.sym $x $y $rotation 0 \
            "name=$prefix\[$last:0\]\nmodel=cap_mim_m3_1\nW=$width\nL=$length\nMF=1\nspiceprefix=X\n"]
    }
    append text [labels $top_labels]
    append text [wires $top_wires]
    return $text
}

# WRITER
# origin, where given, is the command that made the files, stamped into each schematic
proc schematic::write {sizes folder name {origin ""}} {
    variable core
    variable core_ports
    variable top_ports
    variable core_stamp
    variable top_stamp

    check_name $name
    foreach key {mn1_w mn1_l mp1_w mp1_l mn2_w mn2_l mp2_w mp2_l mn3_w mn3_l cap_w cap_l cin_units cf_units} {
        if {![dict exists $sizes $key]} {
            error "schematic: sizing has no '$key'"
        }
    }
    foreach key {cin_units cf_units} {
        set units [dict get $sizes $key]
        if {![string is integer -strict $units] || $units < 1} {
            error "schematic: '$key' is not a whole number of at least 1 ('$units')"
        }
    }

    set texts [dict create \
        $core.sch [core_text $sizes] \
        $core.sym [symbol $core_ports] \
        $name.sch [top_text $sizes] \
        $name.sym [symbol $top_ports]]
    if {$origin ne ""} {
        foreach {file place} [list $core.sch $core_stamp $name.sch $top_stamp] {
            dict append texts $file "T {Written by $origin} [join $place] 0 0 0.25 0.25 {}\n"
        }
    }

    # write beside the targets and rename only once all four are on disk
    file mkdir $folder
    set written {}
    if {[catch {
        dict for {file text} $texts {
            set path [file join $folder $file.part]
            lappend written $path
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
        }
    } message]} {
        foreach path $written {file delete -force $path}
        error "schematic: cannot write into $folder: $message"
    }
    foreach path $written {
        file rename -force $path [file rootname $path]
    }
    return
}

# XSCHEM
# Runs xschem without X on a schematic of folder with the kit's xschemrc, after the Tcl of settings
proc schematic::xschem {folder schematic settings arguments} {
    variable program
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "schematic: PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        error "schematic: cannot read $rcfile"
    }
    if {[auto_execok $program] eq ""} {
        error "schematic: $program is not installed"
    }

    # Make ~/.xschem ahead of xschem, which expects it, since CI starts with an empty HOME.
    if {[info exists env(HOME)] && $env(HOME) ne ""} {
        file mkdir [file join $env(HOME) .xschem]
    }

    # Put the folder first on the library path so that NAME.sch finds this pfga_core.sym from
    # any working folder, and not a stale copy in ~/.xschem/xschem_library.
    if {[string first : $folder] >= 0} {
        error "schematic: $folder has a colon, which xschem takes as a library path separator"
    }
    if {![file readable $schematic]} {
        error "schematic: $schematic does not exist"
    }
    append settings "; set XSCHEM_LIBRARY_PATH \[join \[list [list $folder] \$XSCHEM_LIBRARY_PATH\] :\]"
    if {[catch {
        exec $program -q -x --rcfile $rcfile --tcl $settings {*}$arguments $schematic </dev/null 2>@1
    } output]} {
        error "schematic: $program failed on $schematic: [string trim $output]"
    }
    return
}

# The drawing of a cell of folder as xschem exports it, on a light background
proc schematic::svg {folder cell path} {
    set folder [file normalize $folder]
    set path [file normalize $path]
    file delete -force $path
    xschem $folder [file join $folder $cell.sch] "set undo_type memory; set dark_colorscheme 0" \
        [list --svg --plotfile $path]
    if {![file isfile $path] || [file size $path] == 0} {
        error "schematic: xschem drew no $path"
    }
    return $path
}

# NETLISTER
# origin, where given, heads each netlist
proc schematic::netlist {folder name {origin ""}} {
    variable core

    check_name $name
    set folder [file normalize $folder]
    foreach cell [list $core $name] {
        set schematic [file join $folder $cell.sch]
        set spice [file join $folder $cell.spice]
        file delete -force $spice
        xschem $folder $schematic "set undo_type memory; set top_is_subckt 1" [list -n -s -o $folder]
        if {![file exists $spice]} {
            error "schematic: xschem left no netlist for $schematic"
        }
        set channel [open $spice r]
        set text [read $channel]
        close $channel
        foreach expected [lsort -unique [list $cell $core]] {
            if {![regexp -nocase -line "^\\.subckt\\s+$expected\\s" $text]} {
                error "schematic: netlist of $schematic has no .subckt $expected"
            }
        }

        # The netlist is committed, so the scratch folder's paths are taken out of it
        set channel [open $spice w]
        if {$origin ne ""} {
            puts $channel "* Written by $origin, netlisted by xschem from $cell.sch"
        }
        puts -nonewline $channel [regsub -all -line {^\*\* (sch|sym)_path: .*\n} $text ""]
        close $channel
    }
    return
}
