package provide fesgate::sizing 1.0

if {![namespace exists ::junction]} {
    source [file join [file dirname [file normalize [info script]]] junction.tcl]
}

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable devices {mn1 mp1 mn2 mp2 mn3}
    variable min_w 0.42
    variable min_l 0.35
}

# KEYS AND THEIR CHECKS
proc sizing::keys {} {
    variable devices
    set keys {}
    foreach device $devices {
        lappend keys ${device}_w ${device}_l
    }
    lappend keys vb cap_w cap_l cin_units cf_units fl_ceiling pw_tie
    return $keys
}

proc sizing::check_value {key value} {
    variable min_w
    variable min_l
    if {$key eq "pw_tie"} {
        if {$value ni $::junction::ties} {return "is not one of [join $::junction::ties {, }]"}
        return ""
    }
    if {[regexp {_units$} $key]} {
        if {![regexp {^[1-9][0-9]{0,5}$} $value]} {return "is not a whole number of at least 1"}
        return ""
    }
    set unit [expr {$key eq "vb" ? "V" : $key eq "fl_ceiling" ? "Hz" : "um"}]
    if {![string is double -strict $value]} {return "is not a number in $unit"}
    switch -glob -- $key {
        fl_ceiling {
            if {!($value > 0.0 && $value < 1e6)} {return "is outside 0 to 1 MHz"}
        }
        cap_* {
            if {$value < 2.0 || $value > 30.0} {return "is outside the MIM range 2 to 30 um"}
        }
        *_w {
            if {$value < $min_w} {return "is below the lvt minimum width of $min_w um"}
        }
        *_l {
            if {$value < $min_l} {return "is below the lvt minimum length of $min_l um"}
        }
        vb {
            if {$value < 0.0 || $value > 1.2} {return "is outside 0 to 1.2 V"}
        }
    }
    return ""
}

# READER
# Every problem is one line naming the key and the file, and nothing is written by the caller.
proc sizing::read {path} {
    return [spec::read_pairs $path sizing [keys] sizing::check_value]
}

# DERIVED VALUES
proc sizing::unit_cap_ff {sizes} {
    # sky130_fd_pr__cap_mim_m3_1 at the nominal corner, 2 fF/um2 on the drawn size grown by 0.15 um
    set w [expr {[dict get $sizes cap_w] + 0.15}]
    set l [expr {[dict get $sizes cap_l] + 0.15}]
    return [expr {2.0 * $w * $l}]
}

# REPORT
# Replaces the section of sizing.md that starts with the heading, or appends it, and keeps the
# hand-written parts around it.
proc sizing::write_section {path heading body} {
    set text ""
    if {[file exists $path]} {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
    }
    set section "$heading\n\n$body"
    set start [string first "$heading\n" $text]
    if {$start < 0} {
        set text "[string trimright $text]\n\n$section"
    } else {
        set rest [string range $text [expr {$start + [string length $heading]}] end]
        if {[regexp -indices {\n## } $rest match]} {
            set after [string range $rest [lindex $match 0] end]
        } else {
            set after ""
        }
        set text "[string range $text 0 [expr {$start - 1}]]$section[string trimright $after]"
    }
    set channel [open $path w]
    puts $channel [string trimright $text]
    close $channel
}

# Rewrites one value of sizing.tcl in place, keeping the rest of the file
proc sizing::set_value {path key value} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {![regexp "(?n)^$key\\s" $text]} {
        error "sizing: key '$key' is missing from $path"
    }
    set text [regsub "(?n)^$key\\s+\\S+" $text "$key $value"]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# DECK PIECES
namespace eval sizing {
    variable ac_start 1e-4                      ;# Hz
    variable ac_stop 1e8
    variable ac_points 10                       ;# a decade
}

# Header of a sizing deck at one corner
proc sizing::deck_header {title corner} {
    lassign [sim::corner $corner] process temperature
    return "* $title at $corner\n[sim::model_lines $process][junction::model_lines].temp $temperature\n.options gmin=$::sim::gmin\n"
}

# MN2's p-well junction in every copy of a deck: card and leakage of the run, or a copy's own in
# junction_of (label to a dict of either key). The tie is the copy's pw_tie.
namespace eval sizing {
    variable junction [dict create card pw2dn leak $::junction::design_leak]
    variable junction_of [dict create]
}

# The junction of one copy, with its island from the copy's MN2 and its tie on node out or vdd
proc sizing::junction_element {label changes pwell out vdd} {
    variable junction
    variable junction_of
    set settings $junction
    if {[dict exists $junction_of $label]} {
        set settings [dict merge $settings [dict get $junction_of $label]]
    }
    if {![dict exists $changes pw_tie]} {
        error "sizing: copy $label has no tie of the deep n-well"
    }
    lassign [dict get $changes mn2] w l
    set island [junction::island [dict create mn2_w $w mn2_l $l]]
    set tie [dict get $changes pw_tie]
    if {$tie ni $::junction::ties} {
        error "sizing: copy $label ties the deep n-well to '$tie', not to [join $::junction::ties { or }]"
    }
    set tie [expr {$tie eq "out" ? $out : $vdd}]
    return "[junction::line xpw_$label $pwell $tie $island [dict get $settings card] [dict get $settings leak]]\n"
}

# The pfga_core netlist with some devices at another size, as a subcircuit of its own name.
# changes maps a device (mn2) to {W L}, and pw_tie to the deep n-well's tie.
proc sizing::core_with {core_text name changes} {
    set text [regsub {(?n)^\.subckt\s+pfga_core\s} $core_text ".subckt $name "]
    dict for {device size} $changes {
        if {$device eq "pw_tie"} continue
        lassign $size w l
        set pattern "(?n)^(X[string toupper $device]\\s\[^\\n\]*\\s)L=\[0-9.\]+ W=\[0-9.\]+(\\s)"
        if {![regexp $pattern $text]} {
            error "sizing: the pfga_core netlist has no X[string toupper $device] with L= and W="
        }
        set text [regsub $pattern $text "\\1L=$l W=$w\\2"]
    }
    return $text
}

# The first subcircuit of a netlist, which xschem writes as the top cell
proc sizing::first_cell {text} {
    set start [string first ".subckt " $text]
    set end [string first "\n.ends" $text $start]
    if {$start < 0 || $end < 0} {
        error "sizing: the top netlist holds no subcircuit"
    }
    return [string range $text $start [expr {$end + 5}]]
}

# Every device of sizing.tcl as device {W L}, for core_with
proc sizing::device_sizes {sizes} {
    variable devices
    set changes [dict create]
    foreach device $devices {
        dict set changes $device [list [dict get $sizes ${device}_w] [dict get $sizes ${device}_l]]
    }
    dict set changes pw_tie [dict get $sizes pw_tie]
    return $changes
}

# The top cell over a core of another name. units, where given, replaces C_IN and C_F: as
# {CIN CF} counts of the unit MIM capacitor of the top cell, or as {ideal CIN CF} in farads.
proc sizing::top_with {top_text name core {units ""}} {
    set cell [first_cell $top_text]
    set top [lindex $cell 1]
    if {![regexp {(?n)^XCORE\s[^\n]*\spfga_core\s*$} $cell]} {
        error "sizing: the top cell $top has no XCORE of pfga_core"
    }
    set cell [regsub {^\.subckt\s+\S+} $cell ".subckt $name"]
    set cell [regsub {(?n)^(XCORE\s[^\n]*\s)pfga_core\s*$} $cell "\\1$core"]
    if {$units eq ""} {
        return $cell
    }
    # xschem names the units of an array XCF[1], XCF[0] and so on
    if {![regexp {(?n)^XCF(?:[0-9]+|\[[0-9]+\]) in out ([^\n]*)$} $cell -> unit]} {
        error "sizing: the top cell $top has no unit of C_F from in to out"
    }
    set lines [lmap line [split $cell \n] {
        expr {[regexp {^(XCIN|XCF)([0-9]+|\[[0-9]+\])\s} $line] ? [continue] : $line}
    }]
    set ends [lsearch -exact $lines .ends]
    if {[lindex $units 0] eq "ideal"} {
        lassign $units - cin cf
        set added [list "cin in inp $cin" "cf in out $cf"]
    } else {
        lassign $units cin cf
        set added {}
        for {set k 1} {$k <= $cin} {incr k} {lappend added "XCIN$k in inp $unit"}
        for {set k 1} {$k <= $cf} {incr k} {lappend added "XCF$k in out $unit"}
    }
    return [join [linsert $lines $ends {*}$added] \n]
}

# The units of C_IN and C_F of sizes, for top_with
proc sizing::units_of {sizes} {
    return [list [dict get $sizes cin_units] [dict get $sizes cf_units]]
}

# Control lines that find the peak of vdb(NODE) and the -3 dB points on both sides of it, as
# LABEL_peak, LABEL_fl and LABEL_fh, interpolated in log frequency. A side without a -3 dB point
# inside the sweep prints -1. The top is the first point at the peak, and each edge lies between
# the nearest point below peak - 3 dB on that side and its neighbour towards the top. The points
# are picked by vector operations, without a loop over them, since ngspice interprets a loop line
# by line: the loops that this replaced took 93 % of step 3's search.
proc sizing::band_control {node label} {
    return "let gain_db = vdb($node)
let peak = vecmax(gain_db)
let count = length(gain_db)
let place = vector(count)
let top = vecmin(place + count * (gain_db lt peak))
let below = gain_db lt (peak - 3)
let side = vecmax((place + 1) * below * (place lt top)) - 1
let edge = -1
if side >= 0
  let low = real(frequency\[side\])
  let high = real(frequency\[side + 1\])
  let edge = exp(ln(low) + ln(high / low) * (peak - 3 - gain_db\[side\]) / (gain_db\[side + 1\] - gain_db\[side\]))
end
echo \"${label}_fl = \$&edge\"
let above = below * (place gt top)
let side = vecmin(place * above + count * (1 - above))
let edge = -1
if side < count
  let low = real(frequency\[side - 1\])
  let high = real(frequency\[side\])
  let edge = exp(ln(low) + ln(high / low) * (gain_db\[side - 1\] - peak + 3) / (gain_db\[side - 1\] - gain_db\[side\]))
end
echo \"${label}_fh = \$&edge\"
echo \"${label}_peak = \$&peak\"
"
}

# The schematic netlist of the top cell over a core with the given changes and capacitor units,
# and a header of one corner, as files for the ac testbench's own code
proc sizing::write_schematic {path top_text core_text changes units} {
    set name [lindex [first_cell $top_text] 1]
    set text "[top_with $top_text $name pfga_core $units]\n\n[core_with $core_text pfga_core $changes]\n"
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sizing::write_header {path corner} {
    lassign [sim::corner $corner] process temperature
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "[sim::model_lines $process][junction::model_lines].temp $temperature\n.options gmin=$::sim::gmin"
    close $channel
}

# The junction include of the island that sizes will draw, in the form that `fesgate layout` writes,
# with the leakage and card of the sizing run
proc sizing::write_junction {path sizes} {
    variable junction
    set island [junction::island $sizes]
    set channel [open $path w]
    puts $channel "* MN2's isolated p-well to its deep n-well, predicted by fesgate size from sizing.tcl"
    puts $channel [junction::line xpw2dn xdut.in [dict get $sizes pw_tie] $island [dict get $junction card] [dict get $junction leak]]
    close $channel
}

# Every value of sizes as a sizing file, in the order of the keys
proc sizing::write_sizes {path sizes} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach key [keys] {
        puts $channel "$key [dict get $sizes $key]"
    }
    close $channel
}
