package provide fesgate::startup 1.0

if {![namespace exists ::junction]} {
    source [file join [file dirname [file normalize [info script]]] junction.tcl]
}

namespace eval startup {
    variable time_constants 200  ;# transient stop time, in time constants of the predicted f_L
    variable points 2000         ;# transient points at least, set through the maximum step
    variable window 0.02         ;# V, the settling band about the solved bias point
    variable mim_density 2e-15   ;# F/um2 of cap_mim_m3_1 on the drawn size grown by 0.15 um
}

# NETLIST
# The extracted top cell with its inner node in made a port, so that a testbench can force it
proc startup::expose {text name} {
    set pattern "(?ni)^(\\.subckt\\s+$name\\s+\[^\\n\]*)$"
    if {![regexp $pattern $text -> header]} {
        error "startup: the netlist has no .subckt $name"
    }
    if {[lsearch -exact [lrange $header 2 end] in] >= 0} {
        error "startup: node in is a port of $name already"
    }
    set found 0
    foreach line [cell_lines $text $name] {
        if {[lsearch -exact [lrange [element_nodes $line] 1 end] in] >= 0} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "startup: no element of $name connects to node in"
    }
    return [regsub $pattern $text "\\1 in"]
}

# The element lines inside .subckt name, with continuation lines joined
proc startup::cell_lines {text name} {
    set lines {}
    set inside 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {set inside 1; continue}
        if {[regexp -nocase {^\.ends} $line]} {set inside 0; continue}
        if {$inside && [regexp {^[A-Za-z]} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# The element name and its nodes: every word before the first key=value, less the model or
# subcircuit name of an X or M line, and less the value of an R or C line
proc startup::element_nodes {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} break
        lappend words $word
    }
    return [lrange $words 0 end-1]
}

# The net of a node. An RC extraction names the other pieces of net NET as NET__*.
proc startup::net {node} {
    return [regsub {__.*$} $node ""]
}

# The cell with every piece of net joined into one node, and the wiring resistors and capacitors
# between its pieces left out. Node in carries femtoamperes, so its wiring resistance does nothing
# to the DC point or to a start-up that takes milliseconds to seconds. Kept, the resistors of
# 0.01 to 1 ohm between pieces at about 0.5 V carry round-off of about 1e-14 A, and the .op and
# the transients then settle a few tenths of a mV in Vin off the true point at the cold corners.
proc startup::merge {text name net} {
    set result {}
    set inside 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {set inside 1}
        if {[regexp -nocase {^\.ends} $line]} {set inside 0}
        if {!$inside || ![regexp {^[A-Za-z]} $line]} {
            lappend result $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set count [llength [element_nodes $line]]
        set joined {}
        for {set k 1} {$k < $count} {incr k} {
            set node [lindex $words $k]
            if {[net $node] eq $net} {
                lset words $k $net
                lappend joined $k
            }
        }
        if {[regexp -nocase {^[rc]} $line] && $joined eq {1 2}} continue
        lappend result [join $words " "]
    }
    return [join $result \n]
}

# The top cell with MN2's p-well junction from the design's include, which the extraction leaves
# out because Magic draws no device for it
proc startup::with_junction {text name} {
    set junction [junction::read [junction::include_path $name]]
    if {[dict get $junction pwell] ne "in"} {
        error "startup: the p-well junction of $name starts at net [dict get $junction pwell], not in"
    }
    return [junction::insert $text $name [junction::inside $junction]]
}

# Capacitance on node in, from the MIM devices and the wiring capacitors of the netlist, split
# into C_IN (to inp), C_F (to out) and the rest (C_G). Gate capacitance is left out; it is a few
# fF against picofarads. Pieces of one net count as that net.
proc startup::capacitances {text name} {
    variable mim_density
    set sums [dict create cin 0.0 cf 0.0 cg 0.0]
    foreach line [cell_lines $text $name] {
        set value ""
        if {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> a b parameters]} {
            if {![regexp -nocase {(?:^|\s)w=([0-9.eE+-]+)} $parameters -> w] ||
                ![regexp -nocase {(?:^|\s)l=([0-9.eE+-]+)} $parameters -> l]} {
                error "startup: cannot read the size of MIM line '$line'"
            }
            # xschem writes MF=1 m=1 on every instance, and a multiplier of 1 changes nothing
            foreach {match key factor} [regexp -all -inline -nocase {(?:^|\s)(m|mf|mult)=(\S*)} $parameters] {
                if {![string is double -strict $factor] || $factor != 1} {
                    error "startup: MIM line '$line' carries a multiplier, which is not read"
                }
            }
            set value [expr {$mim_density * ($w + 0.15) * ($l + 0.15)}]
        } elseif {[regexp -nocase {^c} $line]} {
            if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> a b farads]} {
                error "startup: cannot read the capacitor line '$line'"
            }
            set value $farads
        } else {
            continue
        }
        set a [net $a]
        set b [net $b]
        if {($a eq "in") == ($b eq "in")} continue
        set other [expr {$a eq "in" ? $b : $a}]
        set key [expr {$other eq "inp" ? "cin" : ($other eq "out" ? "cf" : "cg")}]
        dict set sums $key [expr {[dict get $sums $key] + $value}]
    }
    if {[dict get $sums cin] <= 0 || [dict get $sums cf] <= 0} {
        error "startup: no C_IN or C_F on node in of $name"
    }
    return $sums
}

# DECKS
# The inverter curve forces in and reads out. The buffer curves, one for each V_B in vbs, come from
# the current into a forced in; the inverter instance is biased at the first of them.
proc startup::sweep_deck {header netlist name vbs supply} {
    set text "* inverter and buffer transfer curves of $name
.include \"$header\"
.include \"$netlist\"
vdd vdd 0 $supply
vb vb 0 [lindex $vbs 0]
vsweep sweep 0 0
vinp inp 0 0
xinverter inp inverter_out vb vdd 0 sweep $name
[vtc::referenced buffer "xbuffer @INP@ @OUT@ @VB@ @VDD@ @VSS@ @IN@ $name" $supply [lindex $vbs 0] 0 0]
.control
dc vsweep 0 $supply $::vtc::step
let points = length(v(sweep))
echo \"points = \$&points\"
let swept = v(sweep)
let inverter = v(inverter_out)
echo vector swept = \$&swept
echo vector inverter = \$&inverter
[vtc::buffer_control buffer $supply $vbs].endc
.end
"
    return $text
}

# Small-signal conductances at node in, with in and out forced at the solved point and in as the
# reference. Moving every other node by 1 V gives the whole conductance of node in, and moving out
# alone gives the feedback part through MN2.
proc startup::conductance_deck {header netlist name vb supply vin vout} {
    set instance "@INP@ @OUT@ @VB@ @VDD@ @VSS@ @IN@ $name"
    return "* conductances at node in of $name
.include \"$header\"
.include \"$netlist\"
[vtc::referenced whole "xwhole $instance" $supply $vb [expr {-$vin}] $vout 1 0][vtc::referenced feedback "xfeedback $instance" $supply $vb [expr {-$vin}] $vout 0 1]
.control
option reltol=1e-9
ac lin 1 1 1
let g_total = real(i(vwhole_in))
let g_feedback = real(i(vfeedback_in))
print g_total
print g_feedback
.endc
.end
"
}

proc startup::transient_deck {header netlist name vb supply stop target} {
    variable points
    variable window
    set maximum [expr {$stop / $points}]
    set text "* start-up of $name from both rail conditions
.include \"$header\"
.include \"$netlist\"
vdd vdd 0 $supply
vb vb 0 $vb
vinp inp 0 0
xlow inp out_low vb vdd 0 in_low $name
xhigh inp out_high vb vdd 0 in_high $name
.ic v(in_low)=0 v(out_low)=$supply v(in_high)=$supply v(out_high)=0

.control
tran $maximum $stop 0 $maximum
"
    foreach start {low high} {
        append text "let error_$start = abs(v(out_$start) - $target)
let count = length(time)
let settled_$start = vecmax(time * (error_$start gt $window))
let out_end_$start = v(out_$start)\[count - 1\]
let in_end_$start = v(in_$start)\[count - 1\]
print settled_$start
print out_end_$start
print in_end_$start
"
    }
    append text ".endc\n.end\n"
    return $text
}

# CLOSED LOOP
# The loop as the op testbench solves it: a first .op, then a second with ground moved to the level
# of node in. Vin and Vout are read against vss.
proc startup::loop_deck {header netlist name vb supply} {
    return "* closed-loop operating point of $name
.include \"$header\"
.include \"$netlist\"
vss vss 0 0
vdd vdd vss $supply
vb vb vss $vb
vinp inp vss 0
xloop inp out vb vdd vss in $name

.control
op
let shift = -v(in)
alter vss dc = shift
op
let vin_loop = v(in) - v(vss)
let vout_loop = v(out) - v(vss)
print vin_loop
print vout_loop
.endc
.end
"
}

proc startup::loop_point {header exposed name vb supply seed corner folder} {
    set figures [sim::run [file join $folder loop] [loop_deck $header $exposed $name $vb $supply] $seed \
        {vin_loop vout_loop}]
    foreach {key label} {vin Vin vout Vout} {
        set value [dict get $figures ${key}_loop]
        if {!($value >= 0 && $value <= $supply)} {
            error "startup: the closed loop at $corner sits at $label = [format %.4f $value] V,\
                outside the supply of $supply V"
        }
    }
    return [dict create vin [dict get $figures vin_loop] vout [dict get $figures vout_loop]]
}

# PREDICTED F_L
# The two curves from the sweep deck and the bias point solved from them
proc startup::bias {header exposed name vb supply seed corner folder} {
    set figures [sim::run [file join $folder sweep] [sweep_deck $header $exposed $name [list $vb] $supply] $seed points]
    set inverter [vtc::inverter_curve $figures $corner]
    set buffer [vtc::buffer_curve $figures buffer0 $corner]
    return [dict create inverter $inverter solution [vtc::solve $inverter $buffer $supply $corner]]
}

# The exposed top cell with MN2's p-well junction, written to folder, and its capacitances at in
proc startup::prepare {name folder netlist_path} {
    set channel [open $netlist_path r]
    set text [read $channel]
    close $channel
    set text [with_junction [merge $text $name in] $name]
    set exposed [file join $folder exposed.spice]
    set channel [open $exposed w]
    puts -nonewline $channel [expose $text $name]
    close $channel
    return [dict create exposed $exposed capacitance [capacitances $text $name]]
}

# Inverter gain over 1 mV either side of vin, both inside the sweep
proc startup::gain {inverter vin corner} {
    set low [expr {$vin - 0.001}]
    set high [expr {$vin + 0.001}]
    if {!($low >= [lindex $inverter 0 0] && $high <= [lindex $inverter end 0])} {
        error "startup: the inverter gain at Vin = [format %.4f $vin] V needs the curve 1 mV either side,\
            outside the sweep at $corner"
    }
    return [expr {-([vtc::value_at $inverter $high] - [vtc::value_at $inverter $low]) / 0.002}]
}

# f_L = (g_fb (1 + A) + g_in) / (2 pi (C_IN + C_G + C_F (1 + A))), with the conductances of node in
# and the gain of the inverter at the point vin, vout
proc startup::fl_at {header exposed name vb supply seed corner folder inverter capacitance vin vout} {
    set figures [sim::run [file join $folder conductance] \
        [conductance_deck $header $exposed $name $vb $supply $vin $vout] $seed {g_total g_feedback}]
    set g_fb [dict get $figures g_feedback]
    set g_in [expr {[dict get $figures g_total] - $g_fb}]
    set gain [gain $inverter $vin $corner]
    set cin [dict get $capacitance cin]
    set cf [dict get $capacitance cf]
    set cg [dict get $capacitance cg]
    set fl [expr {($g_fb * (1 + $gain) + $g_in) / (2 * acos(-1) * ($cin + $cg + $cf * (1 + $gain)))}]
    return [dict create g_fb $g_fb g_in $g_in gain $gain fl $fl]
}

# f_L at the solved bias point, for the ac testbench. header holds the .lib, .temp and .options
# lines of the corner.
proc startup::predict {spec sizes folder header netlist_path seed corner supply} {
    set name [dict get $spec name]
    set vb [dict get $sizes vb]
    set cell [prepare $name $folder $netlist_path]
    set exposed [dict get $cell exposed]
    set capacitance [dict get $cell capacitance]

    set bias [bias $header $exposed $name $vb $supply $seed $corner $folder]
    set solution [dict get $bias solution]
    set vin [dict get $solution vin]
    set vout [dict get $solution vout]

    set at_solved [fl_at $header $exposed $name $vb $supply $seed $corner $folder \
        [dict get $bias inverter] $capacitance $vin $vout]
    return [dict create vin $vin vout $vout g_fb [dict get $at_solved g_fb] g_in [dict get $at_solved g_in] \
        gain [dict get $at_solved gain] cin [dict get $capacitance cin] cf [dict get $capacitance cf] \
        cg [dict get $capacitance cg] fl_pred_hz [dict get $at_solved fl] brackets [dict get $solution brackets] \
        exposed $exposed]
}

# SETTLING
# The larger distance of either start's end from the solved point, and the later settling time as
# {error settle}. A start that ends outside the window has not settled, so it counts the stop time.
proc startup::settling {figures vin vout stop} {
    variable window
    set error 0.0
    set settle 0.0
    foreach start {low high} {
        set distance [expr {max(abs([dict get $figures out_end_$start] - $vout), abs([dict get $figures in_end_$start] - $vin))}]
        set error [expr {max($error, $distance)}]
        set time [dict get $figures settled_$start]
        if {$distance > $window} {
            set time $stop
        }
        set settle [expr {max($settle, $time)}]
    }
    return [list $error $settle]
}

# BENCH
# Figures in mV, ms and Hz, printed as name = number for signoff
proc startup::run {spec sizes folder header netlist_path seed} {
    variable time_constants
    set name [dict get $spec name]
    set supply $::env(SIGNOFF_VDD)
    set corner $::env(SIGNOFF_CORNER)
    set vb [dict get $sizes vb]

    set cell [prepare $name $folder $netlist_path]
    set exposed [dict get $cell exposed]
    set bias [bias $header $exposed $name $vb $supply $seed $corner $folder]
    set solution [dict get $bias solution]
    set vin [dict get $solution vin]
    set vout [dict get $solution vout]

    # Stop time from the closed loop
    # The conductances are taken where the loop itself settles and never at the solved point,
    # which this testbench checks. A wrong root can lie outside the supply, where the forced
    # conductance deck does not converge.
    set loop [loop_point $header $exposed $name $vb $supply $seed $corner $folder]
    set at_loop [fl_at $header $exposed $name $vb $supply $seed $corner $folder \
        [dict get $bias inverter] [dict get $cell capacitance] [dict get $loop vin] [dict get $loop vout]]
    set fl [dict get $at_loop fl]
    if {!($fl > 0)} {
        error "startup: the predicted f_L at $corner is $fl Hz, so no stop time follows from it"
    }
    set stop [expr {$time_constants / (2 * acos(-1) * $fl)}]

    # Both rail starts
    set expected {}
    foreach start {low high} {
        lappend expected settled_$start out_end_$start in_end_$start
    }
    set figures [sim::run [file join $folder transient] \
        [transient_deck $header $exposed $name $vb $supply $stop $vout] $seed $expected]
    lassign [settling $figures $vin $vout $stop] error settle
    return [dict create err_mv [expr {$error * 1000}] t_settle_ms [expr {$settle * 1000}] \
        vin_solved_mv [expr {$vin * 1000}] vout_solved_mv [expr {$vout * 1000}] \
        vin_loop_mv [expr {[dict get $loop vin] * 1000}] vout_loop_mv [expr {[dict get $loop vout] * 1000}] \
        fl_pred_hz $fl gain_inverter [dict get $at_loop gain] stop_s $stop brackets [dict get $solution brackets]]
}
