package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib spec.tcl]
set cases [file join $root tests cases]

# THE PROJECT'S SPECS
test spec-1.1 {the spike spec is read with its values} -body {
    set spec [spec::read [file join $root specs spike.tcl]]
    lmap key {name kit supply band gain ratio tone load seed layout} {dict get $spec $key}
} -result {pfga_spike sky130A 1.2 {300 7000} {16 20.5} 10 1000 1p 1 1}

test spec-1.2 {the spike spec holds all eleven corners} -body {
    set spec [spec::read [file join $root specs spike.tcl]]
    lsort [dict get $spec corners]
} -result {ff_85 ff_m20 fs_85 fs_m20 sf_85 sf_m20 ss_85 ss_m20 tt_27 tt_85 tt_m20}

test spec-1.3 {the LFP spec is read with its values} -body {
    set spec [spec::read [file join $root specs lfp.tcl]]
    lmap key {name band tone} {dict get $spec $key}
} -result {pfga_lfp {20 300} 100}

test spec-1.4 {the LFP spec differs from the spike spec only in name, band, tone and layout} -body {
    set spike [spec::read [file join $root specs spike.tcl]]
    set lfp [spec::read [file join $root specs lfp.tcl]]
    list [expr {[dict remove $spike name band tone layout] eq [dict remove $lfp name band tone layout]}] \
        [dict get $spike layout] [dict get $lfp layout]
} -result {1 1 0}

# REFUSED SPEC FILES
foreach {index case key} {
    1 spec_missing_key.tcl tone
    2 spec_unknown_key.tcl temperature
    3 spec_key_twice.tcl supply
    4 spec_supply_word.tcl supply
    5 spec_supply_unit.tcl supply
    6 spec_band_reversed.tcl band
    7 spec_gain_reversed.tcl gain
    8 spec_ratio_zero.tcl ratio
    9 spec_ratio_negative.tcl ratio
    10 spec_load_no_unit.tcl load
    11 spec_corner_form.tcl corners
    12 spec_corner_process.tcl corners
    13 spec_corners_empty.tcl corners
    14 spec_kit_nokit.tcl kit
    15 spec_seed_fraction.tcl seed
    16 spec_name_illegal.tcl name
    17 spec_band_unbalanced.tcl band
    25 spec_kit_path.tcl kit
    26 spec_corner_twice.tcl corners
    27 spec_seed_octal.tcl seed
    28 spec_ratio_overflow.tcl ratio
    29 spec_corner_commented.tcl corners
} {
    test spec-2.$index "$case is refused naming '$key' and the file" -body {
        spec::read [file join $cases $case]
    } -returnCodes error -match glob -result "spec: *'$key'* *$case*"
}

test spec-2.18 {a file that is not a list of pairs is refused} -body {
    spec::read [file join $cases spec_odd_length.tcl]
} -returnCodes error -match glob -result "spec: *spec_odd_length.tcl is not a list of key and value pairs"

test spec-2.19 {an empty file is refused} -body {
    spec::read [file join $cases spec_empty.tcl]
} -returnCodes error -match glob -result "spec: *spec_empty.tcl is empty"

test spec-2.20 {a missing file is refused} -body {
    spec::read [file join $cases no_such_spec.tcl]
} -returnCodes error -match glob -result "spec: cannot read *no_such_spec.tcl"

test spec-2.24 {a folder in place of the file is refused} -body {
    spec::read $cases
} -returnCodes error -match glob -result "spec: cannot read *cases"

test spec-2.21 {a value written over two lines is refused on one line} -body {
    catch {spec::read [file join $cases spec_band_two_lines.tcl]} message
    list [llength [split $message \n]] [string match "spec: *'band'*spec_band_two_lines.tcl*" $message]
} -result {1 1}

test spec-2.30 {a line that starts with # inside a braced value stays in the value} -body {
    catch {spec::read [file join $cases spec_corner_commented.tcl]} message
    set message
} -match glob -result "spec: key 'corners' in *spec_corner_commented.tcl holds '#', not of the form <process>_<temperature>"

test spec-2.31 {comments between pairs are passed over around a value on several lines} -body {
    set spec [spec::read [file join $cases spec_corners_lines.tcl]]
    list [llength [dict get $spec corners]] [dict get $spec seed] [dict get $spec name]
} -result {11 1 pfga_lines}

test spec-2.22 {NaN, Inf and hexadecimal are not plain numbers} -body {
    lmap {key value} {supply NaN supply 0x1 ratio Inf tone Inf band {300 Inf} gain {-Inf 20}} {
        expr {[spec::check $key $value] ne ""}
    }
} -result {1 1 1 1 1 1}

test spec-2.23 {a value that is no list is refused} -body {
    lmap {key value} [list gain "16 \{20.5" corners "tt_27 \{ff_85"] {
        string match "is '*', not *" [spec::check $key $value]
    }
} -result {1 1}

# LIMITS
foreach {index case key} {
    1 spec_supply_over.tcl supply
    2 spec_supply_zero.tcl supply
    3 spec_load_over.tcl load
    4 spec_load_zero.tcl load
    5 spec_seed_negative.tcl seed
    6 spec_band_zero.tcl band
    7 spec_tone_zero.tcl tone
    8 spec_layout_two.tcl layout
} {
    test spec-3.$index "$case, just past a limit, is refused naming '$key' and the file" -body {
        spec::read [file join $cases $case]
    } -returnCodes error -match glob -result "spec: *'$key'* *$case*"
}

# Zero itself is refused for supply, load, band, tone and ratio, so there the value taken stands
# just above it.
foreach {index key value} {
    1 supply 1.8
    2 supply 0.001
    3 load 1n
    4 load 1000p
    5 load 0.001f
    6 seed 0
    7 band {0.001 7000}
    8 tone 0.001
    9 ratio 0.001
    10 layout 0
    11 layout 1
} {
    test spec-4.$index "$key [list $value] at the limit is taken" -body {
        spec::check $key $value
    } -result ""
}

# FESGATE ON A REFUSED SPEC
proc design_folders {} {
    global root
    return [lsort [glob -nocomplain -tails -type d -directory [file join $root designs] *]]
}

set index 0
foreach case {spec_supply_unit.tcl spec_kit_nokit.tcl spec_corner_process.tcl} key {supply kit corners} {
    foreach command {size views} {
        test spec-5.[incr index] "fesgate $command refuses $case with one line and writes nothing" -body {
            set before [design_folders]
            set code [catch {exec tclsh [file join $root bin fesgate] $command [file join $cases $case]} output options]
            list $code [lindex [dict get $options -errorcode] end] [llength [split $output \n]] \
                [string match "fesgate: spec: *'$key'* *$case*" $output] \
                [expr {[design_folders] eq $before}] [file exists [file join $root build refused_case]]
        } -result {1 1 1 1 1 0}
    }
}

# FESGATE'S COMMANDS
test spec-6.1 {a command that fesgate does not have is refused in one line, and usage names only the six it has} -body {
    set code [catch {exec tclsh [file join $root bin fesgate] crosscheck [file join $root specs spike.tcl]} output]
    set usage [catch {exec tclsh [file join $root bin fesgate]} message]
    list $code $output $usage $message
} -result {1 {fesgate: unknown command 'crosscheck'} 1 {fesgate: usage: fesgate size|views|layout|junction|model|datasheet SPEC}}

cleanupTests
