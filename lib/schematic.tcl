package provide fesgate::schematic 1.0

namespace eval schematic {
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

proc schematic::label {net x y side} {
    variable label_count
    incr label_count
    set flip [expr {$side eq "right" ? 1 : 0}]
    return [instance lab_pin.sym $x $y 0 $flip "name=l$label_count sig_type=std_logic lab=$net"]
}

proc schematic::pins {ports} {
    set text ""
    set y -200
    set count 0
    foreach {port type - -} $ports {
        incr count
        append text [instance $type.sym -300 $y 0 0 "name=p$count lab=$port"]
        incr y 40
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
    append text "T {@symname} 10 65 0 0 0.2 0.2 {}\n"
    return $text
}

# CORE SCHEMATIC
proc schematic::core_text {sizes} {
    variable version
    variable devices
    variable core_ports
    variable label_count 0

    set text "v {$version}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text [pins $core_ports]

    set x 0
    foreach {name symbol nets} $devices {
        set key [string tolower $name]
        set width [dict get $sizes ${key}_w]
        set length [dict get $sizes ${key}_l]
        append text [instance sky130_fd_pr/$symbol.sym $x 0 0 0 \
            "name=$name\nW=$width\nL=$length\nnf=1\nmult=1\nmodel=$symbol\nspiceprefix=X\n"]

        # drain and source swap places on the pfet symbol
        lassign $nets drain gate source body
        set drain_y [expr {[string match pfet* $symbol] ? 30 : -30}]
        append text [label $drain [expr {$x + 20}] $drain_y right]
        append text [label $gate [expr {$x - 20}] 0 left]
        append text [label $source [expr {$x + 20}] [expr {-$drain_y}] right]
        append text [label $body [expr {$x + 20}] 0 right]
        incr x 200
    }
    return $text
}

# TOP SCHEMATIC
proc schematic::top_text {sizes} {
    variable version
    variable core
    variable core_ports
    variable top_ports
    variable label_count 0

    set text "v {$version}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text [pins $top_ports]

    append text [instance $core.sym 0 0 0 0 "name=XCORE"]
    foreach {port type x y} $core_ports {
        set side [expr {$x > 0 ? "right" : "left"}]
        append text [label $port $x $y $side]
    }

    # input and feedback capacitors, one instance per unit
    set width [dict get $sizes cap_w]
    set length [dict get $sizes cap_l]
    foreach {prefix key bottom y} {CIN cin_units inp -300 CF cf_units out 300} {
        for {set unit 1} {$unit <= [dict get $sizes $key]} {incr unit} {
            set x [expr {200 + 120 * $unit}]
            append text [instance sky130_fd_pr/cap_mim_m3_1.sym $x $y 0 0 \
                "name=$prefix$unit\nmodel=cap_mim_m3_1\nW=$width\nL=$length\nMF=1\nspiceprefix=X\n"]
            append text [label in $x [expr {$y - 30}] right]
            append text [label $bottom $x [expr {$y + 30}] right]
        }
    }
    return $text
}

# WRITER
# origin, where given, is the command that made the files, stamped into each schematic
proc schematic::write {sizes folder name {origin ""}} {
    variable core
    variable core_ports
    variable top_ports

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
        foreach file [list $core.sch $name.sch] {
            dict append texts $file "T {Written by $origin} -300 -320 0 0 0.3 0.3 {}\n"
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

# NETLISTER
# origin, where given, heads each netlist
proc schematic::netlist {folder name {origin ""}} {
    variable core
    global env

    check_name $name
    if {![info exists env(PDK_ROOT)]} {
        error "schematic: PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        error "schematic: cannot read $rcfile"
    }

    # Make ~/.xschem ahead of xschem, which expects it, since CI starts with an empty HOME.
    if {[info exists env(HOME)] && $env(HOME) ne ""} {
        file mkdir [file join $env(HOME) .xschem]
    }

    # Put the folder first on the library path so that NAME.sch finds this pfga_core.sym from
    # any working folder, and not a stale copy in ~/.xschem/xschem_library.
    set folder [file normalize $folder]
    if {[string first : $folder] >= 0} {
        error "schematic: $folder has a colon, which xschem takes as a library path separator"
    }
    set settings "set undo_type memory; set top_is_subckt 1;\
        set XSCHEM_LIBRARY_PATH \[join \[list [list $folder] \$XSCHEM_LIBRARY_PATH\] :\]"
    foreach cell [list $core $name] {
        set schematic [file join $folder $cell.sch]
        set spice [file join $folder $cell.spice]
        if {![file readable $schematic]} {
            error "schematic: $schematic does not exist"
        }
        file delete -force $spice
        if {[catch {
            exec xschem -n -s -q -x --rcfile $rcfile --tcl $settings -o $folder $schematic </dev/null 2>@1
        } output]} {
            error "schematic: xschem failed on $schematic: [string trim $output]"
        }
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
