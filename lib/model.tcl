package provide fesgate::model 1.0

if {![namespace exists ::startup]} {
    source [file join [file dirname [file normalize [info script]]] startup.tcl]
}

# The large-signal model of the PFGA paper, Section 6 (Figure 13a), fitted at every corner that
# signoff judges from DC runs of the extracted top cell
namespace eval model {
    variable digits 6                 ;# significant digits of every fitted figure
    variable vtc_half 0.008           ;# V, the inverter sweep either side of the closed-loop Vin
    variable vtc_step 1e-5            ;# V
    variable vtc_window 0.06          ;# V, the inverter points fitted either side of the closed-loop Vout
    variable go_half 0.01             ;# V, out either side of the closed-loop Vout
    variable go_step 0.001            ;# V
    variable buffer_low -0.5          ;# V, Vout - Vin, where the channel of MN2 is off
    variable buffer_high 0.4          ;# V, where the channels of MP2 are off and the p-well junction saturates
    variable buffer_step 0.002        ;# V
    variable buffer_window 0.06       ;# V, the exponentials fitted either side of the closed-loop Vout - Vin
    variable mn3_off 0.35             ;# V below V_B, where the channel of MN3 is off
    variable mn3_window 0.02          ;# V, V_B and Vin either side of the point
    variable mn3_step 0.002           ;# V
    variable crossing_keys {name process vdd temp res cap params}
    variable card_keys {cin cf cio cio1 cio2 cg cout cout1 cout2 vm window a0 a1 a2 a3 a4 a5 go d0 i2 s2 vb0 vin0 i3 s3 l3 ip sp ipw spw ij}
    variable limits {vout_diff_mv 10 gain_diff_db 0.5 fl_diff_pct 10 fh_diff_pct 10 thd_ratio 1.3}
}

# CORNERS
# The spec's corners with the capacitors nominal and the card's leakage, then the crossings of
# the signoff configuration, as dicts of name, process, temp, vdd, cap and leak
proc model::corners {spec toml} {
    set corners {}
    foreach name [dict get $spec corners] {
        lassign [sim::corner $name] process temperature
        lappend corners [dict create name $name process $process temp $temperature \
            vdd [dict get $spec supply] cap nom leak 1]
    }
    foreach crossing [crossings $toml] {
        if {[dict get $crossing name] in [lmap corner $corners {dict get $corner name}]} {
            error "model: corner [dict get $crossing name] of $toml is one of the spec's"
        }
        lappend corners $crossing
    }
    return $corners
}

# The [[corner]] tables of a signoff configuration. Every line of the file must be a blank, a
# comment, a table header or a key with a value on one line, and inside a corner only the keys
# that signoff documents for sky130 are taken.
proc model::crossings {path} {
    variable crossing_keys
    if {![file isfile $path] || ![file readable $path]} {
        error "model: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel
    set string {"[^"\\]*"}
    set scalar "(?:$string|-?\[0-9\]+(?:\\.\[0-9\]+)?(?:\[eE\]\[-+\]?\[0-9\]+)?|true|false)"
    set value "(?:$scalar|\\\[\\s*(?:$scalar\\s*(?:,\\s*$scalar\\s*)*,?)?\\s*\\\]|\\{\[^{}\]*\\})"
    set corners {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {\s+#[^"]*$} $line ""]]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {[regexp {^\[\[\s*([A-Za-z_]+)\s*\]\]$} $text -> table] || [regexp {^\[\s*([A-Za-z_]+)\s*\]$} $text -> table]} {
            if {$current ne ""} {lappend corners [corner_of $current $path]}
            set current [expr {$text eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {![regexp "^(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*=\\s*($value)\$" $text -> key found]} {
            error "model: line $number of $path, '$text', is not a key and a value"
        }
        if {$current eq ""} continue
        if {$key ni $crossing_keys} {
            error "model: line $number of $path sets '$key', which a corner does not take"
        }
        if {[dict exists $current $key]} {
            error "model: line $number of $path sets '$key' twice in one corner"
        }
        dict set current $key $found
    }
    if {$current ne ""} {lappend corners [corner_of $current $path]}
    return $corners
}

proc model::corner_of {fields path} {
    set at "the corner of line [dict get $fields line] of $path"
    foreach key {name process vdd temp} {
        if {![dict exists $fields $key]} {
            error "model: $at has no $key"
        }
    }
    set name [dict get $fields name]
    if {![regexp {^"([a-z][a-z0-9_]*)"$} $name -> name]} {
        error "model: $at has the name [dict get $fields name], not a quoted name"
    }
    if {![regexp {^"(tt|ff|ss|fs|sf)"$} [dict get $fields process] -> process]} {
        error "model: corner $name has the process [dict get $fields process]"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $fields $key]]} {
            error "model: corner $name has $key = [dict get $fields $key], not a number"
        }
    }
    set cap nom
    if {[dict exists $fields cap] || [dict exists $fields res]} {
        foreach key {res cap} {
            if {![dict exists $fields $key] || ![regexp {^"(low|high)"$} [dict get $fields $key] -> level]} {
                error "model: corner $name needs res and cap both \"low\" or \"high\""
            }
            set $key $level
        }
        if {$res ne $cap} {
            error "model: corner $name has res $res and cap $cap, which the kit does not pair"
        }
    }
    set leak 1
    if {[dict exists $fields params]} {
        set params [dict get $fields params]
        if {![regexp {^\{\s*pw2dn_leak\s*=\s*([0-9]+(?:\.[0-9]+)?)\s*\}$} $params -> leak] || !($leak > 0)} {
            error "model: corner $name has params $params, where only a positive pw2dn_leak is read"
        }
    }
    return [dict create name $name process $process temp [expr {[dict get $fields temp]}] \
        vdd [expr {[dict get $fields vdd]}] cap $cap leak $leak]
}

# The header of a fit deck at one corner: the kit's section with its capacitors, the junction cards
# and the corner's leakage after them
proc model::header {corner} {
    return "[sim::model_lines [dict get $corner process] [dict get $corner cap]][junction::model_lines].temp [dict get $corner temp]\n.options gmin=$::sim::gmin\n.param pw2dn_leak=[dict get $corner leak]\n"
}

# DEVICES
# The five transistors of the merged top cell by role, each as {name model drain gate source body}
proc model::devices {text name} {
    set found [dict create]
    foreach line [startup::cell_lines $text $name] {
        if {![regexp -nocase {^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8_lvt)\s} $line -> element drain gate source body kind]} continue
        set nets [lmap node [list $drain $gate $source $body] {startup::net $node}]
        lassign $nets drain gate source body
        set role ""
        if {[string match *nfet* $kind]} {
            if {$gate eq "in"} {set role mn1}
            if {$gate eq "out" && "in" in [list $drain $source]} {set role mn2}
            if {$gate eq "vb"} {set role mn3}
        } else {
            if {$gate eq "in"} {set role mp1}
            if {$gate eq "out" && "in" in [list $drain $source]} {set role mp2}
        }
        if {$role eq ""} {
            error "model: device $element of $name, gate on $gate, is none of MN1, MP1, MN2, MN3 and MP2"
        }
        if {[dict exists $found $role]} {
            error "model: $name holds two devices that read as [string toupper $role]"
        }
        dict set found $role [list [string tolower $element] [string tolower $kind] $drain $gate $source $body]
    }
    foreach role {mn1 mp1 mn2 mn3 mp2} {
        if {![dict exists $found $role]} {
            error "model: $name holds no device that reads as [string toupper $role]"
        }
    }
    return $found
}

# The exposed top cell renamed to cell, with only the transistors of keep, and the p-well junction
# where junction is set
proc model::isolated {text name cell keep devices junction} {
    set drop [lmap role [dict keys $devices] {
        if {$role in $keep} continue
        lindex [dict get $devices $role] 0
    }]
    if {!$junction} {lappend drop xpw2dn}
    set lines {}
    set inside 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
            set line [regsub -nocase "^(\\.subckt\\s+)$name\\s" $line "\\1$cell "]
        } elseif {[regexp -nocase {^\.ends} $line] && $inside} {
            set inside 0
            set line ".ends $cell"
        } elseif {$inside && [string tolower [lindex [regexp -all -inline {\S+} $line] 0]] in $drop} {
            continue
        } elseif {!$inside} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

# POINT DECK
# The closed loop as the op testbench solves it, then the capacitances of node in and node out at
# that point: the MIM capacitors, the charge matrices of the devices and the p-well junction
proc model::point_deck {header exposed name vb supply devices mims} {
    set text [startup::loop_deck $header $exposed $name $vb $supply]
    set tail ".endc\n.end\n"
    if {[string range $text end-[expr {[string length $tail] - 1}] end] ne $tail} {
        error "model: the closed-loop deck does not end its control lines as expected"
    }
    set text [string range $text 0 end-[string length $tail]]
    dict for {role device} $devices {
        lassign $device element kind
        foreach key {cgg cgs cgd cgb cdd cdg csg css csb cbg cbs cbb capbd capbs} {
            append text "let value = @m.xloop.$element.m$kind\[$key\]\necho \"${role}_$key = \$&value\"\n"
        }
    }
    append text "let value = @d.xloop.xpw2dn.dpw2dn\[cd\]\necho \"pw_cd = \$&value\"\n"
    foreach element $mims {
        append text "let value = @c.xloop.$element.c1\[capacitance\]\necho \"mim_${element} = \$&value\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# CURVE DECK
# At the closed-loop point vin, vout: the inverter's curve with in forced, its output conductance
# with out forced too, the current into a forced in against Vout - Vin of the whole cell and of
# MN2, MP2 and the p-well junction alone, and MN3 alone against V_B and Vin
proc model::curve_deck {header cells name vb supply vin vout devices} {
    variable vtc_half
    variable vtc_step
    variable go_half
    variable go_step
    variable buffer_low
    variable buffer_high
    variable buffer_step
    variable mn3_off
    variable mn3_window
    variable mn3_step
    set text "* model fit, DC curves of $name
.include \"$header\"
.include \"$cells\"
vdd vdd 0 $supply
vb vb 0 $vb
vinp inp 0 0
vinv_in inv_in 0 $vin
xinv inp inv_out vb vdd 0 inv_in $name
vgo_in go_in 0 $vin
vgo_out go_out 0 $vout
xgo inp go_out vb vdd 0 go_in $name
vbuffer buffer_out 0 $vout
"
    foreach {part cell} [list whole $name mn2 ${name}_mn2 mp2 ${name}_mp2 pw ${name}_pw] {
        append text "v${part}_in ${part}_in 0 $vin\nx$part inp buffer_out vb vdd 0 ${part}_in $cell\n"
    }
    append text "vmn3_vb mn3_vb 0 $vb\nvmn3_in mn3_in 0 $vin\nxmn3 inp buffer_out mn3_vb vdd 0 mn3_in ${name}_mn3\n\n.control\n"
    lassign [dict get $devices mn2] mn2 mn2_kind
    lassign [dict get $devices mp2] mp2 mp2_kind
    set probes [list @d.xpw.xpw2dn.dpw2dn\[cd\] @m.xmn2.$mn2.m$mn2_kind\[csg\] @m.xmn2.$mn2.m$mn2_kind\[cbg\] \
        @m.xmp2.$mp2.m$mp2_kind\[csg\]]
    set terms {}
    foreach role {mn1 mp1} {
        lassign [dict get $devices $role] element kind
        foreach key {cdd capbd cgd} {lappend terms @m.xwhole.$element.m$kind\[$key\]}
    }
    foreach key {cgg csg cbg} {lappend terms @m.xwhole.$mn2.m$mn2_kind\[$key\]}
    foreach key {cgg csg} {lappend terms @m.xwhole.$mp2.m$mp2_kind\[$key\]}
    append text "save all [join $probes] [join $terms]\n"
    set sweeps [list \
        vtc vinv_in [expr {$vin - $vtc_half}] [expr {$vin + $vtc_half}] $vtc_step {v(inv_in) v(inv_out)} \
        go vgo_out [expr {$vout - $go_half}] [expr {$vout + $go_half}] $go_step {v(go_out) i(vgo_out)} \
        buffer vbuffer [expr {$vin + $buffer_low}] [expr {$vin + $buffer_high}] $buffer_step \
            {v(buffer_out) i(vwhole_in) i(vmn2_in) i(vmp2_in) i(vpw_in) coupling outcap} \
        vb vmn3_vb [expr {$vb - $mn3_off}] [expr {$vb + $mn3_window}] $mn3_step {v(mn3_vb) i(vmn3_in)} \
        vin vmn3_in [expr {$vin - $mn3_window}] [expr {$vin + $mn3_window}] $mn3_step {v(mn3_in) i(vmn3_in)}]
    foreach {sweep source start stop step vectors} $sweeps {
        append text "dc $source [format %.7f $start] [format %.7f $stop] $step\n"
        if {$sweep eq "buffer"} {
            # Capacitance from in to out of the p-well junction, MN2 and MP2 at each point
            append text "let coupling = [lindex $probes 0] - [lindex $probes 1] - [lindex $probes 2] - [lindex $probes 3]\n"
            # and from out to the rails, less what couples it to in
            append text "let outcap = [join $terms { + }]\n"
        }
        append text "let points = length(v(vdd))
echo \"${sweep}_points = \$&points\"
"
        set index 0
        foreach vector $vectors {
            append text "let value = ${vector}\necho vector ${sweep}_$index = \$&value\n"
            incr index
        }
        append text "destroy all\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# The columns of one sweep as lists, from the figures SWEEP_COLUMN_K
proc model::columns {figures sweep count} {
    if {![dict exists $figures ${sweep}_points]} {
        error "model: figure ${sweep}_points is missing from the curve run"
    }
    set points [expr {int([dict get $figures ${sweep}_points])}]
    if {$points < 3} {
        error "model: the $sweep sweep has $points points"
    }
    set columns {}
    for {set column 0} {$column < $count} {incr column} {
        set values {}
        for {set k 0} {$k < $points} {incr k} {
            if {![dict exists $figures ${sweep}_${column}_$k]} {
                error "model: figure ${sweep}_${column}_$k is missing from the curve run"
            }
            lappend values [dict get $figures ${sweep}_${column}_$k]
        }
        lappend columns $values
    }
    return $columns
}

# LEAST SQUARES
# Coefficients c of y = sum c_j x^j for j up to order
proc model::polynomial {xs ys order} {
    set size [expr {$order + 1}]
    if {[llength $xs] < $size + 1} {
        error "model: [llength $xs] points are too few for a polynomial of order $order"
    }
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach x $xs y $ys {
        set powers {}
        set power 1.0
        for {set j 0} {$j < $size} {incr j} {
            lappend powers $power
            set power [expr {$power * $x}]
        }
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $powers $i] * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $powers $i] * [lindex $powers $j]}]
            }
        }
    }
    return [solve $matrix $vector]
}

# Gaussian elimination with partial pivoting
proc model::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {set pivot $row}
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "model: the least-squares system is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $result $j]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# An exponential current i exp((x - x0) / s), from the points of xs within window of x0, as {i s}.
# A current below floor is round-off on the junctions beside it. Where fewer than 5 points of the
# window lie above it, as MP2's channel at the cold corners, the nearest 20 points of the sweep above
# it are taken instead, and the exponential is carried back from them to a current that no row can see.
proc model::exponential {xs currents x0 window what floor} {
    set us {}
    set logs {}
    set outside {}
    foreach x $xs current $currents {
        if {!($current > $floor)} continue
        if {abs($x - $x0) > $window} {
            lappend outside [list [expr {abs($x - $x0)}] [expr {$x - $x0}] [expr {log($current)}]]
            continue
        }
        lappend us [expr {$x - $x0}]
        lappend logs [expr {log($current)}]
    }
    if {[llength $us] < 5} {
        set us {}
        set logs {}
        foreach entry [lrange [lsort -real -index 0 $outside] 0 19] {
            lappend us [lindex $entry 1]
            lappend logs [lindex $entry 2]
        }
    }
    if {[llength $us] < 5} {
        error "model: $what has [llength $us] points above [format %.3g $floor] A in its sweep"
    }
    lassign [polynomial $us $logs 1] offset slope
    if {!($slope > 0)} {
        error "model: $what does not rise with its voltage"
    }
    return [list [expr {exp($offset)}] [expr {1.0 / $slope}]]
}

# The least channel current that an exponential is fitted to beside a junction current. A source's
# current carries round-off near 1e-18 A at the cold corners, and the junction is taken off as one
# value, so that 5 % of it may be left.
proc model::floor {junction} {
    return [expr {max(1e-16, 0.05 * abs($junction))}]
}

# The value of a curve at x, interpolated between its two nearest points
proc model::value_at {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $x < [lindex $xs 0]} {
        error "model: [format %.6f $x] V lies outside the sweep"
    }
    for {set k 1} {$k < $count} {incr k} {
        set x1 [lindex $xs $k]
        if {$x1 >= $x} {
            set x0 [lindex $xs [expr {$k - 1}]]
            set y0 [lindex $ys [expr {$k - 1}]]
            return [expr {$y0 + ([lindex $ys $k] - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "model: [format %.6f $x] V lies outside the sweep"
}

# FIT
# The card of one corner from the point and curve runs, with its residuals, as {card residuals}
proc model::fit {point curves supply vb} {
    variable vtc_half
    variable vtc_step
    variable vtc_window
    variable buffer_window
    variable mn3_window
    set vin [dict get $point vin_loop]
    set vout [dict get $point vout_loop]
    set d0 [expr {$vout - $vin}]
    set card [dict create d0 $d0 vb0 $vb vin0 $vin]

    # Inverter curve
    # vout = supply / (1 + exp(p)) with p of fifth order in window tanh((vin - vm) / window), taken
    # where out lies within vtc_window of the point, vm being where the curve crosses half the
    # supply. The swept Vin is taken from its index, because echo prints six digits.
    lassign [columns $curves vtc 2] - ys
    set xs {}
    for {set k 0} {$k < [llength $ys]} {incr k} {
        lappend xs [expr {[format %.7f [expr {$vin - $vtc_half}]] + $k * $vtc_step}]
    }
    set falling [lreverse $ys]
    set vm [value_at $falling [lreverse $xs] [expr {$supply / 2.0}]]
    set chosen {}
    foreach x $xs y $ys {
        if {abs($y - $vout) <= $vtc_window && $y > 0 && $y < $supply} {lappend chosen $x $y}
    }
    if {[llength $chosen] < 20} {
        error "model: the inverter curve holds [expr {[llength $chosen] / 2}] points within [format %.0f [expr {$vtc_window * 1000}]] mV of the point"
    }
    set reach 0.0
    foreach {x y} $chosen {set reach [expr {max($reach, abs($x - $vm))}]}
    set window [expr {2.0 * $reach}]
    set us {}
    set logits {}
    foreach {x y} $chosen {
        lappend us [expr {tanh(($x - $vm) / $window)}]
        lappend logits [expr {log(($supply - $y) / $y)}]
    }
    set coefficients [polynomial $us $logits 5]
    dict set card vm $vm
    dict set card window $window
    for {set k 0} {$k <= 5} {incr k} {
        dict set card a$k [expr {[lindex $coefficients $k] / $window ** $k}]
    }
    set vtc_error 0.0
    foreach {x y} $chosen {
        set vtc_error [expr {max($vtc_error, abs([target $card $x $supply] - $y))}]
    }

    # Output conductance
    lassign [columns $curves go 2] outs currents
    lassign [polynomial [lmap x $outs {expr {$x - $vout}}] [lmap current $currents {expr {-$current}}] 1] - go
    if {!($go > 0)} {
        error "model: the inverter's output conductance is $go S"
    }
    dict set card go $go

    # MN2, MP2 and the p-well junction
    lassign [columns $curves buffer 7] outs whole mn2 mp2 pw coupling outcap
    set ds [lmap x $outs {expr {$x - $vin}}]
    set mn2_junction [lindex $mn2 0]
    set mp2_junction [lindex $mp2 end]
    lassign [exponential $ds [lmap current $mn2 {expr {$current - $mn2_junction}}] $d0 $buffer_window "MN2's channel" \
        [floor $mn2_junction]] i2 s2
    lassign [exponential [lmap d $ds {expr {-$d}}] [lmap current $mp2 {expr {$mp2_junction - $current}}] \
        [expr {-$d0}] $buffer_window "MP2's channel" [floor $mp2_junction]] ip sp
    set ipw [lindex $pw end]
    if {!($ipw > 0)} {
        error "model: the p-well junction carries $ipw A into in when reverse biased"
    }
    if {$ipw < [floor 0]} {
        # Reverse biased the junction carries less than the run resolves, so both figures come
        # from its forward current, ipw exp(-(Vout - Vin) / spw) out of in
        lassign [exponential [lmap d $ds {expr {-$d}}] [lmap current $pw {expr {-$current}}] 0.2 0.1 \
            "the p-well junction's forward current" [floor 0]] forward spw
        set ipw [expr {$forward * exp(-0.2 / $spw)}]
    }
    if {$ipw >= [floor 0]} {
        set sum_xy 0.0
        set sum_xx 0.0
        set count 0
        foreach d $ds current $pw {
            set left [expr {1 - $current / $ipw}]
            if {$d < 0.005 || $d > $d0 + $buffer_window || $left < 0.01} continue
            set sum_xy [expr {$sum_xy + $d * log($left)}]
            set sum_xx [expr {$sum_xx + $d * $d}]
            incr count
        }
        if {$count < 3} {
            error "model: the p-well junction has $count points to fit"
        }
        set spw [expr {-$sum_xx / $sum_xy}]
    }

    # MN3 and the junctions
    lassign [columns $curves vb 2] vbs mn3
    set mn3_junction [lindex $mn3 0]
    lassign [exponential $vbs [lmap current $mn3 {expr {$mn3_junction - $current}}] $vb $mn3_window "MN3's channel" \
        [floor $mn3_junction]] i3 s3
    lassign [columns $curves vin 2] vins mn3_by_vin
    lassign [polynomial [lmap x $vins {expr {$x - $vin}}] [lmap current $mn3_by_vin {expr {$mn3_junction - $current}}] 1] - slope
    set l3 [expr {$slope / $i3}]
    set ij [expr {$mn2_junction + $mp2_junction + $mn3_junction}]

    # Capacitances from in to out and from out to the rails, quadratic in Vout - Vin about the point
    set xs {}
    set cs {}
    foreach d $ds value $coupling {
        if {abs($d - $d0) > $buffer_window} continue
        lappend xs [expr {$d - $d0}]
        lappend cs $value
    }
    lassign [polynomial $xs $cs 2] - cio1 cio2
    set cs {}
    foreach d $ds value $outcap {
        if {abs($d - $d0) > $buffer_window} continue
        lappend cs $value
    }
    lassign [polynomial $xs $cs 2] - cout1 cout2
    foreach key {i2 s2 ip sp ipw spw i3 s3 l3 ij cio1 cio2 cout1 cout2} {
        dict set card $key [set $key]
    }

    # The whole cell against the sum, within the fitted window of Vout - Vin
    set buffer_error 0.0
    foreach d $ds current $whole {
        if {abs($d - $d0) > $buffer_window} continue
        set buffer_error [expr {max($buffer_error, abs([buffer_current $card $d $vin $vb] - $current))}]
    }
    set residuals [dict create vtc_mv [expr {$vtc_error * 1000}] gain [inverter_slope $card $vin $supply] \
        buffer_pct [expr {100 * $buffer_error / $i3}] \
        at_point_fa [expr {1e15 * ([buffer_current $card $d0 $vin $vb] - [value_at $ds $whole $d0])}]]
    return [list $card $residuals]
}

# The model's equations in Tcl, as the Verilog-A writes them
proc model::target {card vin supply} {
    set t [expr {[dict get $card window] * tanh(($vin - [dict get $card vm]) / [dict get $card window])}]
    set p 0.0
    foreach k {5 4 3 2 1 0} {
        set p [expr {$p * $t + [dict get $card a$k]}]
    }
    return [expr {$supply / (1 + exp($p))}]
}

proc model::inverter_slope {card vin supply} {
    return [expr {-([target $card [expr {$vin + 1e-6}] $supply] - [target $card [expr {$vin - 1e-6}] $supply]) / 2e-6}]
}

# Current into in at Vout - Vin = d, Vin = vin and V_B = vb
proc model::buffer_current {card d vin vb} {
    dict with card {
        return [expr {$i2 * exp(($d - $d0) / $s2) - $i3 * exp(($vb - $vb0) / $s3) * (1 + $l3 * ($vin - $vin0)) \
            - $ip * exp(($d0 - $d) / $sp) + $ipw * (1 - exp(-$d / $spw)) + $ij}]
    }
}

# CAPACITANCES
# C_IN and C_F from the MIM devices and the wiring, C_IO from in to out through the devices and the
# p-well junction, C_G from in to the rails and C_OUT from out to the rails, less the testbench's load.
# A charge-matrix entry c_xy is dQx/dVy, negative between two nodes that couple.
proc model::capacitances {text name point devices} {
    set sums [dict create cin 0.0 cf 0.0 cio 0.0 cg 0.0 cout 0.0]
    foreach line [startup::cell_lines $text $name] {
        if {[regexp -nocase {^(x\S*)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s} $line -> element a b]} {
            set key mim_[string tolower $element]
            if {![dict exists $point $key]} {
                error "model: the point run gives no capacitance for $element"
            }
            set value [dict get $point $key]
        } elseif {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> a b value]} {
            # wiring
        } elseif {[regexp -nocase {^c} $line]} {
            error "model: cannot read the capacitor line '$line'"
        } else {
            continue
        }
        set pair [lsort [list [startup::net $a] [startup::net $b]]]
        switch -- $pair {
            {in inp} {dict set sums cin [expr {[dict get $sums cin] + $value}]}
            {in out} {dict set sums cf [expr {[dict get $sums cf] + $value}]}
            default {
                if {"in" in $pair && [lindex $pair 0] ne [lindex $pair 1]} {
                    dict set sums cg [expr {[dict get $sums cg] + $value}]
                } elseif {"out" in $pair && "inp" ni $pair && [lindex $pair 0] ne [lindex $pair 1]} {
                    dict set sums cout [expr {[dict get $sums cout] + $value}]
                }
            }
        }
    }
    foreach key {mn1 mp1 mn2 mn3 mp2} {
        foreach entry {cgg cgs cgd cgb cdd cdg csg css csb cbg cbs cbb capbd capbs} {
            if {![dict exists $point ${key}_$entry]} {
                error "model: the point run gives no $entry for [string toupper $key]"
            }
            set $key.$entry [dict get $point ${key}_$entry]
        }
    }
    set cio 0.0
    set cg 0.0
    set cout 0.0
    foreach key {mn1 mp1} {
        set cio [expr {$cio - [set $key.cgd]}]
        set cg [expr {$cg + [set $key.cgg] + [set $key.cgd]}]
        set cout [expr {$cout + [set $key.cdd] + [set $key.capbd] + [set $key.cgd]}]
    }
    # MN2 and MP2 have their gates on out, MN2 its source and body on in, MP2 its source
    set coupling [expr {-([set mn2.csg] + [set mn2.cbg])}]
    set cio [expr {$cio + $coupling}]
    set cg [expr {$cg + [set mn2.css] + [set mn2.csb] + [set mn2.cbs] + [set mn2.cbb] - $coupling + [set mn2.capbd]}]
    set cout [expr {$cout + [set mn2.cgg] - $coupling}]
    set coupling [expr {-[set mp2.csg]}]
    set cio [expr {$cio + $coupling}]
    set cg [expr {$cg + [set mp2.css] + [set mp2.capbs] - $coupling}]
    set cout [expr {$cout + [set mp2.cgg] - $coupling}]
    set cg [expr {$cg + [set mn3.cdd] + [set mn3.capbd]}]
    if {![dict exists $point pw_cd]} {
        error "model: the point run gives no capacitance for the p-well junction"
    }
    set cio [expr {$cio + [dict get $point pw_cd]}]
    dict set sums cio $cio
    dict set sums cg [expr {[dict get $sums cg] + $cg}]
    dict set sums cout [expr {[dict get $sums cout] + $cout}]
    dict for {key value} $sums {
        if {!($value > 0)} {
            error "model: $key is [format %.4g $value] F at the point"
        }
    }
    return $sums
}

# CORNER RUNS
# The folder of one corner with its header, the exposed cell and its isolated parts, as a dict that
# names them with the cell's text and devices
proc model::prepare_corner {spec corner netlist_path folder} {
    set name [dict get $spec name]
    file mkdir $folder
    set header [file join $folder header.spice]
    write $header [header $corner]
    set cell [startup::prepare $name $folder $netlist_path]
    set exposed [dict get $cell exposed]
    set channel [open $exposed r]
    set text [::read $channel]
    close $channel
    set devices [devices $text $name]
    set cells [file join $folder cells.spice]
    write $cells "$text\n[isolated $text $name ${name}_mn2 mn2 $devices 0][isolated $text $name ${name}_mp2 mp2 $devices 0][isolated $text $name ${name}_mn3 mn3 $devices 0][isolated $text $name ${name}_pw {} $devices 1]"
    set mims {}
    foreach line [startup::cell_lines $text $name] {
        if {[regexp -nocase {^(x\S*)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s} $line -> element]} {
            lappend mims [string tolower $element]
        }
    }
    return [dict create folder $folder header $header exposed $exposed cells $cells text $text devices $devices mims $mims]
}

# The cards and residuals of every corner, as {cards residuals} keyed by corner, from two rounds
# of runs over the pool
proc model::fit_corners {spec sizes corners netlist_path folder} {
    set name [dict get $spec name]
    set vb [dict get $sizes vb]
    set seed [dict get $spec seed]
    set prepared [dict create]
    set jobs {}
    foreach corner $corners {
        set label [dict get $corner name]
        set setup [prepare_corner $spec $corner $netlist_path [file join $folder $label]]
        dict set prepared $label $setup
        lappend jobs [list $label [file join $folder $label point] \
            [point_deck [dict get $setup header] [dict get $setup exposed] $name $vb [dict get $corner vdd] \
                [dict get $setup devices] [dict get $setup mims]] \
            $seed {vin_loop vout_loop pw_cd}]
    }
    set points [pool::run $jobs]
    set jobs {}
    foreach corner $corners {
        set label [dict get $corner name]
        set point [dict get $points $label]
        lappend jobs [list $label [file join $folder $label curves] \
            [curve_deck [dict get $prepared $label header] [dict get $prepared $label cells] $name $vb \
                [dict get $corner vdd] [dict get $point vin_loop] [dict get $point vout_loop] \
                [dict get $prepared $label devices]] \
            $seed {vtc_points go_points buffer_points vb_points vin_points}]
    }
    set curves [pool::run $jobs]
    set cards [dict create]
    set residuals [dict create]
    foreach corner $corners {
        set label [dict get $corner name]
        set point [dict get $points $label]
        if {[catch {fit $point [dict get $curves $label] [dict get $corner vdd] $vb} result]} {
            error "$result at $label"
        }
        lassign $result card residual
        set setup [dict get $prepared $label]
        dict set cards $label [dict merge [capacitances [dict get $setup text] $name $point [dict get $setup devices]] $card]
        dict set residual vin_mv [expr {[dict get $point vin_loop] * 1000}]
        dict set residual vout_mv [expr {[dict get $point vout_loop] * 1000}]
        dict set residuals $label $residual
    }
    return [list $cards $residuals]
}

proc model::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model::figure {value} {
    variable digits
    set text [format %.${digits}g $value]
    if {$text eq "-0"} {set text 0}
    return $text
}

# CARDS
# One .model line a corner, pfga_spike_CORNER, in the order of card_keys
proc model::card_line {name corner card} {
    variable card_keys
    set fields {}
    foreach key $card_keys {
        if {![dict exists $card $key]} {
            error "model: the card of $corner has no $key"
        }
        lappend fields $key=[figure [dict get $card $key]]
    }
    return ".model ${name}_$corner $name ([join $fields { }])"
}

# The card of corner from a file of .model lines, each key present once and a number
proc model::read_card {path name corner} {
    variable card_keys
    if {![file isfile $path] || ![file readable $path]} {
        error "model: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel
    set found ""
    foreach line $lines {
        if {[regexp {^\s*(\*|$)} $line]} continue
        if {![regexp "^\\.model\\s+(${name}_\[a-z0-9_\]+)\\s+$name\\s+\\((\[^()\]*)\\)\\s*\$" $line -> card_name body]} {
            error "model: cannot read the line '[string range $line 0 60]' of $path"
        }
        if {$card_name eq "${name}_$corner"} {
            if {$found ne ""} {
                error "model: $path holds corner $corner twice"
            }
            set found $body
        }
    }
    if {$found eq ""} {
        error "model: $path holds no card for corner $corner"
    }
    set card [dict create]
    foreach field [regexp -all -inline {\S+} $found] {
        if {![regexp {^([a-z0-9_]+)=(\S+)$} $field -> key value]} {
            error "model: the card of $corner in $path holds '$field', not a key and a value"
        }
        if {$key ni $card_keys} {
            error "model: the card of $corner in $path holds the unknown key $key"
        }
        if {[dict exists $card $key]} {
            error "model: the card of $corner in $path holds $key twice"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "model: the card of $corner in $path holds $key=$value, not a number"
        }
        dict set card $key $value
    }
    foreach key $card_keys {
        if {![dict exists $card $key]} {
            error "model: the card of $corner in $path has no $key"
        }
    }
    return $card
}

# VERILOG-A
proc model::verilog {name} {
    return [string map [list @NAME@ $name] {// Large-signal model of @NAME@ after the PFGA paper, Section 6 (Figure 13a), fitted per corner by fesgate model
`include "disciplines.vams"

module @NAME@(inp, out, vb, vdd, vss);
    inout inp, out, vb, vdd, vss;
    electrical inp, out, vb, vdd, vss, in;

    // CAPACITORS
    parameter real cin = 4e-12 from (0:inf);
    parameter real cf = 4e-13 from (0:inf);
    parameter real cio = 0 from [0:inf);       // devices and p-well junction, in to out, at d0
    parameter real cio1 = 0;                   // its slope and curvature in Vout - Vin
    parameter real cio2 = 0;
    parameter real cg = 0 from [0:inf);        // in to the rails
    parameter real cout = 0 from [0:inf);      // out to the rails, less the load, at vin0 + d0
    parameter real cout1 = 0;
    parameter real cout2 = 0;

    // INVERTER
    parameter real vm = 0.55;                  // V, where out crosses half the supply
    parameter real window = 0.01 from (0:inf);
    parameter real a0 = 0;
    parameter real a1 = 1000;
    parameter real a2 = 0;
    parameter real a3 = 0;
    parameter real a4 = 0;
    parameter real a5 = 0;
    parameter real go = 1e-8 from (0:inf);

    // BUFFER
    parameter real d0 = 0.04;                  // V, Vout - Vin at the fitted point
    parameter real vb0 = 0.05;
    parameter real vin0 = 0.55;
    parameter real i2 = 1e-13 from [0:inf);    // MN2's channel, vdd to in
    parameter real s2 = 0.04 from (0:inf);
    parameter real i3 = 1e-13 from [0:inf);    // MN3's channel, in to vss
    parameter real s3 = 0.04 from (0:inf);
    parameter real l3 = 0;
    parameter real ip = 0 from [0:inf);        // MP2's channel, in to vss
    parameter real sp = 0.04 from (0:inf);
    parameter real ipw = 0 from [0:inf);       // p-well junction, out to in
    parameter real spw = 0.03 from (0:inf);
    parameter real ij = 0;                     // drain and source junctions, vdd to in

    real t, p, d, x, y;

    analog begin
        // Inverter curve, saturating at the rails
        t = window * tanh((V(in, vss) - vm) / window);
        p = a0 + t * (a1 + t * (a2 + t * (a3 + t * (a4 + t * a5))));
        I(out, vss) <+ go * (V(out, vss) - V(vdd, vss) / (1 + exp(p)));

        // Buffer currents into in
        d = V(out, in);
        I(vdd, in) <+ i2 * limexp((d - d0) / s2) + ij;
        I(in, vss) <+ i3 * limexp((V(vb, vss) - vb0) / s3) * (1 + l3 * (V(in, vss) - vin0));
        I(in, vss) <+ ip * limexp((d0 - d) / sp);
        I(out, in) <+ ipw * (1 - limexp(-d / spw));

        // Capacitors, those of the junctions and devices against their voltage
        I(inp, in) <+ cin * ddt(V(inp, in));
        I(in, out) <+ cf * ddt(V(in, out));
        x = d - d0;
        I(out, in) <+ ddt(x * (cio + x * (cio1 / 2 + x * cio2 / 3)));
        I(in, vss) <+ cg * ddt(V(in, vss));
        y = V(out, vss) - vin0 - d0;
        I(out, vss) <+ ddt(y * (cout + y * (cout1 / 2 + y * cout2 / 3)));
    end
endmodule
}]
}

# REPORT
proc model::report {name corners cards residuals} {
    set text "# $name model fit\n\nWritten by `fesgate model`. The model is the large-signal model of the PFGA paper, Section 6\
(Figure 13a), in $name.va, with one card a corner in ${name}_model.inc. Each card is fitted from two DC runs of the\
extracted top cell, with the pieces of node in joined and MN2's p-well junction from the layout's include at the corner's\
pw2dn_leak. The first run finds the closed-loop point as the op testbench does and reads the capacitances there from the\
MIM devices, the charge matrices of the devices and the junction. The second sweeps the inverter with in forced, its output\
with out forced, and the current into a forced in against Vout - Vin for the whole cell and for MN2, MP2 and the p-well\
junction alone, and for MN3 alone against V_B and Vin.\n\n"
    append text "| parameter | unit | meaning |\n|---|---|---|\n"
    foreach {key unit meaning} {
        cin F "MIM and wiring, inp to in"
        cf F "MIM and wiring, in to out"
        cio,cio1,cio2 "F, F/V, F/V^2" "devices and p-well junction, in to out, cio + cio1 x + cio2 x^2 with x = Vout - Vin - d0"
        cg F "in to the rails"
        cout,cout1,cout2 "F, F/V, F/V^2" "out to the rails, less the load, cout + cout1 y + cout2 y^2 with y = Vout - vin0 - d0"
        vm V "inverter input where out crosses half the supply"
        window V "span of the inverter's polynomial"
        a0,...,a5 "1, 1/V^k" "logit of the inverter curve, ln((VDD - Vout) / Vout), of fifth order in window tanh((Vin - vm) / window)"
        go S "inverter output conductance"
        d0 V "Vout - Vin at the closed-loop point"
        vb0,vin0 V "V_B and Vin at the point"
        i2,s2 "A, V" "MN2's channel, i2 exp((Vout - Vin - d0) / s2) into in"
        i3,s3,l3 "A, V, 1/V" "MN3's channel, i3 exp((V_B - vb0) / s3) (1 + l3 (Vin - vin0)) out of in"
        ip,sp "A, V" "MP2's channel, ip exp((d0 - Vout + Vin) / sp) out of in"
        ipw,spw "A, V" "p-well junction, ipw (1 - exp(-(Vout - Vin) / spw)) into in"
        ij A "drain and source junctions of MN2, MN3 and MP2, into in"
    } {
        append text "| $key | $unit | $meaning |\n"
    }
    append text "\nThe residuals are the largest error of the inverter curve within [format %.0f [expr {$::model::vtc_window * 1000}]]\
mV of the closed-loop Vout, the largest error of the summed buffer currents against the whole cell within\
[format %.0f [expr {$::model::buffer_window * 1000}]] mV of the point's Vout - Vin, as a share of MN3's current, and the\
summed currents less the whole cell's at the point.\n\n"
    append text "| corner | Vin (mV) | Vout (mV) | inverter gain | i3 (A) | s2 (mV) | C_G (fF) | C_IO (fF) | inverter error (mV) | buffer error (%) | at the point (fA) |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set label [dict get $corner name]
        set card [dict get $cards $label]
        set residual [dict get $residuals $label]
        append text "| $label | [format %.2f [dict get $residual vin_mv]] | [format %.2f [dict get $residual vout_mv]]\
| [format %.1f [dict get $residual gain]] | [format %.3e [dict get $card i3]] | [format %.2f [expr {[dict get $card s2] * 1000}]]\
| [format %.1f [expr {[dict get $card cg] * 1e15}]] | [format %.1f [expr {[dict get $card cio] * 1e15}]]\
| [format %.3f [dict get $residual vtc_mv]] | [format %.3f [dict get $residual buffer_pct]] | [format %.3f [dict get $residual at_point_fa]] |\n"
    }
    return $text
}

# BUILD
# The Verilog-A, the cards and fit.md under build/NAME/model, from the extraction of the committed
# layout. The corners run as many at once as the pool has workers.
proc model::build {spec root} {
    set name [dict get $spec name]
    set out [file join $root build $name model]
    set toml [file join $root signoff $name.toml]
    set corners [corners $spec $toml]
    set sizes [sizing::read [file join $root designs $name sizing.tcl]]
    set gds [file join $root build $name $name.gds]
    if {![file isfile $gds]} {
        error "model: $gds is missing, so run `fesgate layout` first"
    }

    # A crossing's leakage reaches the junction only through the include's parameter
    set include [junction::read [junction::include_path $name]]
    if {[dict get $include leak] ne $::junction::corner_leak} {
        error "model: the layout's include gives the p-well junction the leakage [dict get $include leak],\
            not $::junction::corner_leak, so the crossings of pw2dn_leak would not reach it"
    }
    if {$sim::store eq ""} {
        set sim::store [file join $root build runs]
    }
    file delete -force $out
    file mkdir $out
    set extracted [file join $out extract]
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract [file join signoff $name.toml] $name --out [file join $extracted log] \
        --to $extracted 2>@1} message]
    cd $here
    if {$failed} {
        error "model: signoff extract failed: $message"
    }
    set netlist [file join $extracted $name.spice]
    if {![file isfile $netlist]} {
        error "model: signoff extract wrote no $netlist"
    }

    lassign [fit_corners $spec $sizes $corners $netlist [file join $out fit]] cards residuals

    write [file join $out $name.va] [verilog $name]
    set lines "* $name model cards, one a corner, written by fesgate model from the extracted layout\n"
    foreach corner $corners {
        append lines [card_line $name [dict get $corner name] [dict get $cards [dict get $corner name]]]\n
    }
    write [file join $out ${name}_model.inc] $lines
    write [file join $out fit.md] [report $name $corners $cards $residuals]
    compile [file join $out $name.va] [file join $out $name.osdi]
    return $out
}

# OSDI
proc model::compile {source target} {
    if {[auto_execok openvaf] eq ""} {
        error "model: openvaf is not on PATH"
    }
    if {[catch {exec openvaf $source -o $target 2>@1} message]} {
        error "model: openvaf failed on $source: $message"
    }
    if {![file isfile $target]} {
        error "model: openvaf wrote no $target"
    }
    return $target
}

# BENCH
# One deck runs the closed-loop point as the op testbench does, .ac of the top cell and the thd
# testbench's levelled transients. dut is the instance line and node the name of node in.
proc model::bench_deck {title includes dut node supply vb load osdi} {
    lassign [benches::window 1000] step stop start
    set passes {}
    for {set pass 0} {$pass < $benches::passes} {incr pass} {lappend passes $pass}
    set text "* $title\n"
    foreach path $includes {
        append text ".include \"$path\"\n"
    }
    append text "vss vss 0 0
vdd vdd vss $supply
vb vb vss $vb
vinp inp vss dc 0 ac 1 sin(0 $benches::probe_amplitude 1000)
$dut
cload out vss $load

.control
"
    if {$osdi ne ""} {
        append text "pre_osdi $osdi\n"
    }
    append text "[benches::harmonic_function]op
let shift = -v($node)
alter vss dc = shift
op
let vout_mv = (v(out) - v(vss)) * 1000
print vout_mv
ac dec $ac::per_decade [format %.6g [expr {$ac::start / 10}]] $ac::stop
[ac::curve_lines]set amplitude = $benches::probe_amplitude
foreach pass $passes
  alter @vinp\[sin\] = \[ 0 \$amplitude 1000 \]
  tran $step $stop $start $step
  linearize v(out) v(inp) v(vss)
  let wave = v(out) - v(vss)
  let level = 2000 * harmonic(wave, time, 1000)
  let within = level >= 100 & level <= 105
  if \$pass > 0 & within
    break
  end
  let scaled = \$amplitude * $benches::target_mvpp / level
  set amplitude = \"\$&scaled\"
end
let v1 = harmonic(wave, time, 1000)
let vout_pp_mv = 2000 * v1
let thd_pct = 100 * sqrt(harmonic(wave, time, 2000) ^ 2 + harmonic(wave, time, 3000) ^ 2) / v1
print vout_pp_mv
print thd_pct
rusage trantime
.endc
.end
"
    return $text
}

# The figures of one bench run: Vout, the band and THD, and the CPU time of its transients, which
# ngspice prints as a sentence
proc model::bench_figures {folder figures} {
    set channel [open [file join $folder ngspice.out] r]
    set text [::read $channel]
    close $channel
    set times [regexp -all -inline -line {^Transient analysis time = ([0-9.eE+-]+)\s*$} $text]
    if {[llength $times] == 0} {
        error "model: the run in $folder prints no transient time"
    }
    set seconds [lindex $times end]
    if {![string is double -strict $seconds] || !($seconds > 0)} {
        error "model: the run in $folder gives the transient time '$seconds'"
    }
    set level [dict get $figures vout_pp_mv]
    if {$level < 100 || $level > 105} {
        error "model: the run in $folder levels the output at [format %.2f $level] mVpp, outside 100 to 105"
    }
    set band [ac::band [ac::curve $figures]]
    return [dict create vout_mv [dict get $figures vout_mv] gain_db [dict get $band gain_db] \
        fl_hz [dict get $band fl_hz] fh_hz [dict get $band fh_hz] thd_pct [dict get $figures thd_pct] \
        tran_s $seconds]
}

# The rows' figures from the model's figures and the netlist's, every one a positive magnitude
proc model::differences {model netlist} {
    foreach key {vout_mv gain_db fl_hz fh_hz thd_pct tran_s} {
        foreach side {model netlist} {
            if {![dict exists [set $side] $key]} {
                error "model: the $side run gives no $key"
            }
            set value [dict get [set $side] $key]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "model: the $side run gives $key = $value, not a number"
            }
            if {$key ni {vout_mv gain_db} && !($value > 0)} {
                error "model: the $side run gives $key = $value, which is not positive"
            }
        }
    }
    set figures [dict create]
    dict set figures vout_diff_mv [expr {abs([dict get $model vout_mv] - [dict get $netlist vout_mv])}]
    dict set figures gain_diff_db [expr {abs([dict get $model gain_db] - [dict get $netlist gain_db])}]
    dict set figures fl_diff_pct [expr {100 * abs([dict get $model fl_hz] / [dict get $netlist fl_hz] - 1)}]
    dict set figures fh_diff_pct [expr {100 * abs([dict get $model fh_hz] / [dict get $netlist fh_hz] - 1)}]
    set ratio [expr {[dict get $model thd_pct] / [dict get $netlist thd_pct]}]
    dict set figures thd_ratio [expr {max($ratio, 1 / $ratio)}]
    dict set figures time_ratio [expr {[dict get $model tran_s] / [dict get $netlist tran_s]}]
    return $figures
}

# The names of the rows that figures misses, against limits
proc model::misses {figures} {
    variable limits
    set missed {}
    dict for {key limit} $limits {
        if {![dict exists $figures $key] || !([dict get $figures $key] <= $limit)} {
            lappend missed $key
        }
    }
    return $missed
}

# The corner of the card, which must have been fitted where signoff runs the bench
proc model::fitted_corner {spec toml corner supply leak} {
    set fitted ""
    foreach candidate [corners $spec $toml] {
        if {[dict get $candidate name] eq $corner} {set fitted $candidate}
    }
    if {$fitted eq ""} {
        error "model: corner $corner is neither the spec's nor a crossing of $toml"
    }
    if {abs([dict get $fitted leak] - $leak) > 1e-9 || abs([dict get $fitted vdd] - $supply) > 1e-9} {
        error "model: the card of $corner is fitted at pw2dn_leak = [dict get $fitted leak] and VDD = [dict get $fitted vdd] V,\
            but the bench runs at $leak and $supply V"
    }
    return $fitted
}

# The model bench at one corner: both runs, then the differences, with the model's and the netlist's
# own figures beside them
proc model::bench {spec sizes root folder header netlist_path seed corner supply leak} {
    set name [dict get $spec name]
    set card [read_card [file join $root designs $name ${name}_model.inc] $name $corner]
    fitted_corner $spec [file join $root signoff $name.toml] $corner $supply $leak
    set osdi [compile [file join $root designs $name $name.va] [file join $folder $name.osdi]]
    set vb [dict get $sizes vb]
    set load [dict get $spec load]

    set channel [open $netlist_path r]
    set text [startup::with_junction [startup::merge [::read $channel] $name in] $name]
    close $channel
    set merged [file join $folder merged.spice]
    write $merged $text
    set cards [file join $folder card.spice]
    write $cards "[card_line $name $corner $card]\n"

    set expected {vout_mv points vout_pp_mv thd_pct}
    set jobs [list \
        [list netlist [file join $folder netlist] \
            [bench_deck "$name extracted at $corner" [list $header $merged] "xdut inp out vb vdd vss $name" \
                xdut.in $supply $vb $load ""] $seed $expected] \
        [list model [file join $folder model] \
            [bench_deck "$name model at $corner" [list $cards] "ndut inp out vb vdd vss ${name}_$corner" \
                ndut#in $supply $vb $load $osdi] $seed $expected]]
    set runs [pool::run $jobs]
    set results [dict create]
    foreach side {netlist model} {
        dict set results $side [bench_figures [file join $folder $side] [dict get $runs $side]]
    }
    set figures [differences [dict get $results model] [dict get $results netlist]]
    foreach side {model netlist} {
        dict for {key value} [dict get $results $side] {
            dict set figures ${side}_$key $value
        }
    }
    return $figures
}
