package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {sim mismatch} {
    source [file join $root lib $package.tcl]
}
set build [file join $root build test mismatch]
set kit_root $env(PDK_ROOT)

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# FAKE KITS
# Three files that hold only the lines the reader needs. The base kit gives 0.010 V um times a
# mismatch factor of 2 times AGAUSS(0,1.5,3), so 0.010 V for a device of 1 um^2. The commented
# delvto line must be skipped.
set fake_library ".lib tt\n.param mismatch_factor=7\n.endl tt\n\n.lib tt_mm\n.param MC_MM_SWITCH=1\n.param mismatch_factor=2\n.endl tt_mm\n"
set fake_global ".option scale=1.0u\n.param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 9.000e-03\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 1.000e-02 ;  Nmos LowVt VT\n"
set fake_fet [join {
    {.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1}
    {.param  l = 1 w = 1 nf = 1}
    {+ swx_vth = 0}
    {Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w} nf = {nf}}
    {* + delvto = {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,9.0,1)/sqrt(l*w*mult)}}
    {+ delvto = {swx_vth*(0.020*8/l+0.980)+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.5,3)/sqrt(l*w*mult)}}
    {.ends sky130_fd_pr__nfet_01v8_lvt}
} \n]\n

# Writes the fake kit with each {file old new} change and runs script with PDK_ROOT pointing to
# it. A file whose text becomes - is left out.
proc with_kit {name changes script} {
    global env build kit_root fake_library fake_global fake_fet
    set folder [file join $build kits $name]
    set combined [file join $folder sky130A libs.tech combined]
    file delete -force $folder
    set texts [dict create sky130.lib.spice $fake_library continuous/models_global.spice \
        $fake_global continuous/models_fet.spice $fake_fet]
    foreach {file old new} $changes {
        set text [dict get $texts $file]
        if {[string first $old $text] < 0} {
            error "with_kit: '$old' is not in the fake $file"
        }
        dict set texts $file [string map [list $old $new] $text]
    }
    dict for {file text} $texts {
        if {$text ne "-"} {
            write_file [file join $combined $file] $text
        }
    }
    set env(PDK_ROOT) $folder
    catch {uplevel 1 $script} result options
    set env(PDK_ROOT) $kit_root
    return -options $options $result
}

# READING THE KIT
test mismatch-1.1 {the fake kit gives its 0.010 V um over the root of W L} -body {
    with_kit base {} {format %.6f [mismatch::sigma_vth nfet 1.0 4.0]}
} -result 0.005000

test mismatch-1.2 {a matching constant that is missing is an error naming models_global.spice} -body {
    with_kit no_constant {continuous/models_global.spice
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 1.000e-02 ;  Nmos LowVt VT\n" ""} {
        mismatch::sigma_vth nfet 1.0 1.0
    }
} -returnCodes error -match glob \
    -result "mismatch: sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt is not found in */no_constant/*/continuous/models_global.spice"

test mismatch-1.3 {a garbled matching constant is an error naming its file} -body {
    with_kit garbled_constant {continuous/models_global.spice 1.000e-02 1.0e-0x2} {
        mismatch::sigma_vth nfet 1.0 1.0
    }
} -returnCodes error -match glob -result "mismatch: * is '1.0e-0x2' in */models_global.spice, not a plain number"

test mismatch-1.4 {a mismatch term scaled inside delvto is an error naming models_fet.spice} -body {
    with_kit scaled_term {continuous/models_fet.spice
        "+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*" "+2*sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*"} {
        mismatch::sigma_vth nfet 1.0 1.0
    }
} -returnCodes error -match glob -result "mismatch: the delvto of * in */scaled_term/*/models_fet.spice has no term*"

test mismatch-1.5 {a section without mismatch_factor is an error naming sky130.lib.spice} -body {
    with_kit no_factor {sky130.lib.spice ".param mismatch_factor=2\n" ""} {
        mismatch::sigma_vth nfet 1.0 1.0
    }
} -returnCodes error -match glob -result "mismatch: mismatch_factor is not found in */sky130.lib.spice (section tt_mm)"

test mismatch-1.6 {a kit without models_fet.spice is an error naming it} -body {
    with_kit no_fet [list continuous/models_fet.spice $fake_fet -] {
        mismatch::sigma_vth nfet 1.0 1.0
    }
} -returnCodes error -match glob -result "mismatch: cannot read */no_fet/*/models_fet.spice"

test mismatch-1.7 {a pfet missing from the kit's models is an error} -body {
    with_kit base {} {mismatch::sigma_vth pfet 1.0 1.0}
} -returnCodes error -match glob -result "mismatch: .subckt sky130_fd_pr__pfet_01v8_lvt is not found in */models_fet.spice"

test mismatch-1.8 {a missing PDK_ROOT is an error} -body {
    unset env(PDK_ROOT)
    catch {mismatch::sigma_vth nfet 1.0 1.0} result
    set env(PDK_ROOT) $kit_root
    set result
} -result "sim: PDK_ROOT is not set"

# ARGUMENTS
test mismatch-2.1 {the smallest width and length are accepted} -body {
    format %.2f [expr {1e3 * [mismatch::sigma_vth nfet 0.42 0.35]}]
} -match regexp -result {^[0-9]+\.[0-9]{2}$}

test mismatch-2.2 {a width just below 0.42 um is an error} -body {
    mismatch::sigma_vth nfet 0.419 1.0
} -returnCodes error -result "mismatch: width 0.419 um is below 0.42 um"

test mismatch-2.3 {a length just below 0.35 um is an error} -body {
    mismatch::sigma_vth nfet 0.42 0.349
} -returnCodes error -result "mismatch: length 0.349 um is below 0.35 um"

test mismatch-2.4 {an unknown kind is an error} -body {
    mismatch::sigma_vth nfet_hvt 1.0 1.0
} -returnCodes error -result "mismatch: unknown kind 'nfet_hvt', expected one of nfet, pfet"

test mismatch-2.5 {a garbled width is an error} -body {
    mismatch::sigma_vth nfet 0.4x2 1.0
} -returnCodes error -result "mismatch: width '0.4x2' is not a number"

test mismatch-2.6 {a length of NaN is an error} -body {
    mismatch::sigma_vth nfet 1.0 NaN
} -returnCodes error -result "mismatch: length 'NaN' is not a number"

test mismatch-2.7 {sigma falls as the root of the area} -body {
    format %.6f [expr {[mismatch::sigma_vth nfet 0.42 0.5] / [mismatch::sigma_vth nfet 0.42 8.0]}]
} -result 4.000000

# CURRENT FACTOR
# n U_T at 27 C is 25.8648 mV for n = 1, so 3 sigma = n U_T ln 2 doubles the current
test mismatch-3.1 {three sigma of n U_T ln 2 / 3 doubles the current} -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    format %.6f [mismatch::current_factor [expr {1.3 * $thermal * log(2) / 3}] 1.3 27]
} -result 2.000000

test mismatch-3.2 {the count of sigmas is the fourth argument} -body {
    format %.4f [mismatch::current_factor 0.01 1.0 27 1]
} -result [format %.4f [expr {exp(0.01 / (1.380649e-23 * 300.15 / 1.602176634e-19))}]]

test mismatch-3.3 {a slope factor of 1 is accepted} -body {
    expr {[mismatch::current_factor 0.0 1.0 27] == 1.0}
} -result 1

test mismatch-3.4 {a slope factor just below 1 is an error} -body {
    mismatch::current_factor 0.003 0.999 27
} -returnCodes error -result "mismatch: slope factor 0.999 is below 1"

test mismatch-3.5 {a temperature at absolute zero is an error} -body {
    mismatch::current_factor 0.003 1.3 -273.15
} -returnCodes error -result "mismatch: temperature -273.15 C is not above absolute zero"

test mismatch-3.6 {a negative sigma is an error} -body {
    mismatch::current_factor -0.001 1.3 27
} -returnCodes error -result "mismatch: sigma -0.001 V is negative"

test mismatch-3.7 {a garbled slope factor is an error} -body {
    mismatch::current_factor 0.003 1,3 27
} -returnCodes error -result "mismatch: slope factor '1,3' is not a number"

# MONTE CARLO DECK
# Each slot holds two devices of one kind and length, one diode-connected on 1 nA and one with
# |V_GS| = 0.2 V and |V_DS| = 0.6 V, both in weak inversion. Every instance draws its own AGAUSS,
# and every reset draws them all again.
set supply 1.8

proc label {kind length} {
    return ${kind}_l[string map {. p} [format %.2f $length]]
}

proc device_vector {role kind label slot quantity} {
    return "@m.x${role}_${label}_$slot.msky130_fd_pr__${kind}_01v8_lvt\[$quantity\]"
}

# devices is a list of {kind length}
proc monte_carlo_deck {width devices slots reloads seed} {
    global supply
    set text "* V_th mismatch Monte Carlo at tt_27\n[sim::model_lines tt_mm].temp 27\n"
    append text "vdd vdd 0 $supply\nvndrain ndrain 0 0.6\nvngate ngate 0 0.2\n"
    append text "vpdrain pdrain 0 [expr {$supply - 0.6}]\nvpgate pgate 0 [expr {$supply - 0.2}]\n"
    set saves {}
    set body ""
    foreach device $devices {
        lassign $device kind length
        set label [label $kind $length]
        set model "sky130_fd_pr__${kind}_01v8_lvt w=$width l=$length"
        for {set slot 1} {$slot <= $slots} {incr slot} {
            set node d_${label}_$slot
            set instance ${label}_$slot
            if {$kind eq "nfet"} {
                append text "i_$instance 0 $node 1n\nxd_$instance $node $node 0 0 $model\n"
                append text "xg_$instance ndrain ngate 0 0 $model\n"
                set vgs v($node)
            } else {
                append text "i_$instance $node 0 1n\nxd_$instance $node $node vdd vdd $model\n"
                append text "xg_$instance pdrain pgate vdd vdd $model\n"
                set vgs "$supply - v($node)"
            }
            lappend saves v($node)
            set names {}
            foreach {quantity vector} [list vgs $vgs \
                    vth "abs([device_vector d $kind $label $slot vth])" \
                    id "abs([device_vector g $kind $label $slot id])" \
                    gm [device_vector g $kind $label $slot gm]] {
                lappend names ${label}_${quantity}_${slot}_{\$sample}
                append body "  let [lindex $names end] = $vector\n"
            }
            foreach quantity {vth id gm} {
                lappend saves [device_vector [expr {$quantity eq "vth" ? "d" : "g"}] $kind \
                    $label $slot $quantity]
            }
            append body "  print [join $names]\n"
        }
    }
    # The first draw, made while the deck is read, does not follow rndseed, so every sample is
    # taken after setseed and a reset. Figures go through print, because echo gives 6 digits only.
    append text "\n.control\nsave [join $saves]\nsetseed $seed\nlet run = 0\n"
    append text "while run < $reloads\n  reset\n  op\n  set sample = \"\$&run\"\n$body"
    append text "  let run = run + 1\nend\n.endc\n.end\n"
    return $text
}

proc figure_names {devices slots reloads} {
    set names {}
    foreach device $devices {
        foreach quantity {vgs vth id gm} {
            for {set slot 1} {$slot <= $slots} {incr slot} {
                for {set run 0} {$run < $reloads} {incr run} {
                    lappend names [label {*}$device]_${quantity}_${slot}_$run
                }
            }
        }
    }
    return $names
}

proc samples {figures label quantity} {
    set values {}
    dict for {name value} $figures {
        if {[string match "${label}_${quantity}_*" $name]} {
            lappend values $value
        }
    }
    return $values
}

proc mean {values} {
    if {[llength $values] < 2} {
        error "mean: [llength $values] samples"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc deviation {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# MONTE CARLO AGAINST THE KIT'S CONSTANT
# 200 samples a device give sigma within about 5 %, so 15 % holds the seed's draw and still
# catches a factor of 2 or of root 2.
set width 0.42
set devices {{nfet 8.0} {nfet 0.5} {pfet 1.0}}
set slots 25
set reloads 8
set seed 1
set started [clock milliseconds]
set figures [sim::run [file join $build monte_carlo] \
    [monte_carlo_deck $width $devices $slots $reloads $seed] $seed \
    [figure_names $devices $slots $reloads]]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

foreach device $devices {
    lassign $device kind length
    set label [label $kind $length]
    set computed [mismatch::sigma_vth $kind $width $length]
    set vth [samples $figures $label vth]
    set vgs [samples $figures $label vgs]
    set ratios {}
    set logs {}
    foreach id [samples $figures $label id] gm [samples $figures $label gm] {
        lappend ratios [expr {$gm / $id}]
        lappend logs [expr {log($id)}]
    }
    set slope [expr {1.0 / ($thermal * [mean $ratios])}]
    puts [format "%s: computed %.3f mV, Monte Carlo V_th %.3f mV, V_GS at 1 nA %.3f mV,\
        n %.3f, %d samples, run %.1f s" $label [expr {1e3 * $computed}] \
        [expr {1e3 * [deviation $vth]}] [expr {1e3 * [deviation $vgs]}] $slope [llength $vth] \
        $seconds]

    test mismatch-4.1-$label "sigma of V_th in 200 samples of $kind W 0.42 L $length is within 15 %" -body {
        list [llength $vth] [expr {abs([deviation $vth] / $computed - 1.0) < 0.15}]
    } -result {200 1}

    # The pfet's |V_GS| at 1 nA moved about 9 % less than its V_th in a run of 500 samples, so its
    # margin here is the smallest
    test mismatch-4.2-$label "sigma of |V_GS| at 1 nA of $kind L $length, below V_th, is within 15 %" -body {
        list [expr {[mean $vgs] < [mean $vth] - 0.05}] \
            [expr {abs([deviation $vgs] / $computed - 1.0) < 0.15}]
    } -result {1 1}

    test mismatch-4.3-$label "the 3-sigma current factor of $kind L $length holds the spread of ln I_D within 15 %" -body {
        set exponent [expr {log([mismatch::current_factor $computed $slope 27])}]
        list [expr {$slope > 1.0 && $slope < 2.0}] \
            [expr {abs(3.0 * [deviation $logs] / $exponent - 1.0) < 0.15}]
    } -result {1 1}

    test mismatch-4.4-$label "every sample of $kind L $length is its own draw" -body {
        llength [lsort -unique -real $vth]
    } -result 200
}

test mismatch-4.5 {the same seed gives the same samples} -body {
    set names [figure_names {{nfet 8.0}} 1 2]
    set deck [monte_carlo_deck 0.42 {{nfet 8.0}} 1 2 5]
    set first [sim::run [file join $build seed_first] $deck 5 $names]
    set second [sim::run [file join $build seed_second] $deck 5 $names]
    list [expr {$first eq $second}] \
        [expr {[dict get $first nfet_l8p00_vth_1_0] != [dict get $first nfet_l8p00_vth_1_1]}]
} -result {1 1}

cleanupTests
