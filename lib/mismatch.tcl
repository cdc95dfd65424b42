package provide fesgate::mismatch 1.0

namespace eval mismatch {
    variable devices {nfet sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8_lvt}
    variable min_width 0.42     ;# um
    variable min_length 0.35    ;# um
    variable section tt_mm
    variable terms [dict create]
}

proc mismatch::device {kind} {
    variable devices
    if {![dict exists $devices $kind]} {
        error "mismatch: unknown kind '$kind', expected one of [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $kind]
}

proc mismatch::number {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "mismatch: $name '$value' is not a number"
    }
    return $value
}

proc mismatch::slurp {path} {
    if {![file readable $path]} {
        error "mismatch: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# KIT FILES
# The value of a .param given as a plain number, on its own line or a continuation line
proc mismatch::param {path text name} {
    set pattern "(?in)^\[ \t\]*(?:\\.param\[ \t\]+|\\+\[ \t\]*)$name\[ \t\]*=\[ \t\]*(\[^ \t;\n\]+)"
    set values [regexp -all -inline -- $pattern $text]
    if {[llength $values] == 0} {
        error "mismatch: $name is not found in $path"
    }
    if {[llength $values] > 2} {
        error "mismatch: $name is defined more than once in $path"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "mismatch: $name is '$value' in $path, not a plain number"
    }
    return $value
}

# The lines of one .lib section, or of one .subckt, with comment lines dropped and continuation
# lines joined
proc mismatch::block {path text open close name} {
    set start [regexp -inline -indices -nocase -lineanchor -- \
        "^\\s*[string map {. \.} $open]\\s+$name\\s" $text]
    if {$start eq ""} {
        error "mismatch: $open $name is not found in $path"
    }
    set from [lindex $start 0 1]
    set end [regexp -inline -indices -nocase -lineanchor -start $from -- \
        "^\\s*[string map {. \.} $close]\\y" $text]
    if {$end eq ""} {
        error "mismatch: $open $name has no $close in $path"
    }
    set body [regsub -all -line {^[ \t]*\*.*\n} [string range $text $from [lindex $end 0 0]] ""]
    return [regsub -all {\n[ \t]*\+} $body " "]
}

# The mismatch term of the device's delvto, sw_mm_vth0_<device>*mismatch_factor*MC_MM_SWITCH*
# AGAUSS(0,avar,sigma)/sqrt(l*w*mult). It must stand alone in the sum, so that its spread is
# that of delvto and so of V_th. Returns the matching constant and the spread of the AGAUSS.
proc mismatch::term {path text device} {
    set body [block $path $text .subckt .ends $device]
    if {![regexp -nocase -- {\ydelvto\s*=\s*(\{[^\}]*\}|'[^']*')} $body -> expression]} {
        error "mismatch: $device has no delvto in $path"
    }
    set expression [string range [string map {" " "" "\t" ""} $expression] 1 end-1]
    set pattern "(?i)(?:^|\\+)(sw_mm_vth0_$device)\\*mismatch_factor\\*mc_mm_switch\\*"
    append pattern {agauss\(([^,()]+),([^,()]+),([^,()]+)\)/sqrt\(l\*w\*mult\)(?:\+|$)}
    if {![regexp -- $pattern $expression -> constant nominal spread sigmas]} {
        error "mismatch: the delvto of $device in $path has no term\
            sw_mm_vth0_$device*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,a,n)/sqrt(l*w*mult)"
    }
    foreach {name value} [list nominal $nominal spread $spread sigmas $sigmas] {
        if {![string is double -strict $value]} {
            error "mismatch: AGAUSS $name '$value' of $device in $path is not a number"
        }
    }
    if {$nominal != 0 || $spread <= 0 || $sigmas <= 0} {
        error "mismatch: AGAUSS($nominal,$spread,$sigmas) of $device in $path is not a\
            zero-mean spread"
    }
    return [list $constant [expr {double($spread) / $sigmas}]]
}

# Spread of V_th in V for a device of 1 um^2, from the kit under PDK_ROOT. Read once a kit.
proc mismatch::unit_sigma {kind} {
    variable section
    variable terms
    set device [device $kind]
    set library [sim::kit_lib]
    if {[dict exists $terms $library $kind]} {
        return [dict get $terms $library $kind]
    }

    set folder [file join [file dirname $library] continuous]
    set global [file join $folder models_global.spice]
    set fet [file join $folder models_fet.spice]

    # mismatch factor of the section
    set text [block $library [slurp $library] .lib .endl $section]
    set factor [param "$library (section $section)" $text mismatch_factor]

    # matching constant, which assumes W and L in um
    set text [slurp $global]
    if {![regexp -nocase -lineanchor {^\s*\.options?\s+scale\s*=\s*1(\.0*)?u\s*$} $text]} {
        error "mismatch: $global does not set scale=1.0u, so the unit of W and L is unknown"
    }
    lassign [term $fet [slurp $fet] $device] constant spread
    set value [param $global $text $constant]

    set unit [expr {$value * $factor * $spread}]
    dict set terms $library $kind $unit
    return $unit
}

# SPREAD OF ONE DEVICE
# Sigma of V_th in V for one device of width w and length l in um
proc mismatch::sigma_vth {kind w l} {
    variable min_width
    variable min_length
    device $kind
    number width $w
    number length $l
    if {$w < $min_width} {
        error "mismatch: width $w um is below $min_width um"
    }
    if {$l < $min_length} {
        error "mismatch: length $l um is below $min_length um"
    }
    return [expr {[unit_sigma $kind] / sqrt($w * $l)}]
}

# Ratio of a weak-inversion drain current shifted by sigmas times sigma_v of V_th to its
# nominal value, exp(sigmas sigma_v / (n U_T))
proc mismatch::current_factor {sigma_v n temperature_c {sigmas 3}} {
    foreach {name value} [list sigma $sigma_v "slope factor" $n temperature $temperature_c \
            "count of sigmas" $sigmas] {
        number $name $value
    }
    if {$sigma_v < 0} {
        error "mismatch: sigma $sigma_v V is negative"
    }
    if {$n < 1} {
        error "mismatch: slope factor $n is below 1"
    }
    if {$temperature_c <= -273.15} {
        error "mismatch: temperature $temperature_c C is not above absolute zero"
    }
    if {$sigmas < 0} {
        error "mismatch: count of sigmas $sigmas is negative"
    }
    set thermal [expr {1.380649e-23 * ($temperature_c + 273.15) / 1.602176634e-19}]
    return [expr {exp($sigmas * $sigma_v / ($n * $thermal))}]
}
