package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec sizing schematic benches datasheet} {
    source [file join $root lib $package.tcl]
}
set cases [file join $root tests cases datasheet]
set folder [file join $root build test datasheet]
file delete -force $folder
file mkdir $folder

# Both cells of the case drawn from the spike amplifier's sizes
set schematics [file join $folder schematics]
schematic::write [sizing::read [file join $root designs pfga_spike sizing.tcl]] $schematics demo "fesgate views specs/demo.tcl"


set spec [dict create name demo kit sky130A supply 1.2 band {300 7000} gain {16 20.5} ratio 10 tone 1000 \
    load 1p corners {tt_27 ss_m20 ff_85} seed 1 layout 1]

proc contents {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc replace_line {path old new} {
    set text [contents $path]
    if {[string first $old $text] < 0} {
        error "$path does not hold '$old'"
    }
    write_file $path [string map [list $old $new] $text]
}

# A fresh copy of the case's signoff run under build/test. The op logs are kept as run_log.txt,
# because the project's .gitignore leaves out every *.log.
proc fresh {name} {
    global cases folder
    set copy [file join $folder $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $cases run] [file join $copy run]
    foreach log [glob [file join $copy run op * run_log.txt]] {
        file rename $log [file join [file dirname $log] run.log]
    }
    return $copy
}

proc paths {copy} {
    global cases
    return [dict create run [file join $copy run] sizing [file join $cases sizing.md] \
        symbol [file join $cases demo.sym] schematics $::schematics out [file join $copy out]]
}

proc write_case {copy} {
    global spec cases
    return [datasheet::write $spec $cases [paths $copy]]
}

proc one_line {message} {
    return [expr {[string first \n $message] < 0}]
}

# FIGURES
test datasheet-1.1 {figures keep four significant digits, with an exponent outside 0.001 to 9999} -body {
    lmap value {18.804616994 0.05 0.0928 126851.6 1.1362e-09 -58054.2 0.000499 5000.4 0 -1e-12} {
        datasheet::figure $value
    }
} -result {18.80 0.05000 0.09280 1.269e+05 1.136e-09 -5.805e+04 4.990e-04 5000 0 -1.000e-12}

# LEAST, GREATEST AND MARGIN
test datasheet-2.1 {least and greatest are picked the same whichever order the values come in} -body {
    set points {{tt_27 1.682} {ss_m20 0.031} {ff_85 45.6}}
    set forward [datasheet::summary $points {max 250}]
    set backward [datasheet::summary [lreverse $points] {max 250}]
    foreach summary [list $forward $backward] {
        lappend picked [dict get $summary least] [dict get $summary least_at] \
            [dict get $summary greatest] [dict get $summary greatest_at] [dict get $summary typical]
    }
    set picked
} -result {0.031 ss_m20 45.6 ff_85 1.682 0.031 ss_m20 45.6 ff_85 1.682}

test datasheet-2.2 {the margin of an upper limit is taken at the greatest value, in both orders} -body {
    set points {{a 120.0} {b 140.0} {c 90.0}}
    lmap order [list $points [lreverse $points]] {
        set summary [datasheet::summary $order {max 150}]
        list [datasheet::figure [dict get $summary margin]] [dict get $summary worst_at]
    }
} -result {{10.00 b} {10.00 b}}

test datasheet-2.3 {the margin of a lower limit is taken at the least value, in both orders} -body {
    set points {{a 126851.6} {b 342726.4} {c 508745.0}}
    lmap order [list $points [lreverse $points]] {
        set summary [datasheet::summary $order {min 7000}]
        list [datasheet::figure [dict get $summary margin]] [dict get $summary worst_at]
    }
} -result {{1.199e+05 a} {1.199e+05 a}}

test datasheet-2.4 {a two-sided limit takes the nearer side, whichever value comes first} -body {
    set points {{ss_m20 16.4} {ff_85 20.3}}
    lmap order [list $points [lreverse $points]] {
        set summary [datasheet::summary $order {min 16 max 20.5}]
        list [datasheet::figure [dict get $summary margin]] [dict get $summary worst_at]
    }
} -result {{0.2000 ff_85} {0.2000 ff_85}}

test datasheet-2.5 {a value just past its limit gives a negative margin on either kind of limit} -body {
    list [datasheet::figure [dict get [datasheet::summary {{a 249.0} {b 250.01}} {max 250}] margin]] \
        [datasheet::figure [dict get [datasheet::summary {{a 6999.5} {b 7100}} {min 7000}] margin]] \
        [datasheet::figure [dict get [datasheet::summary {{a 15.99} {b 18.0}} {min 16 max 20.5}] margin]]
} -result {-0.01000 -0.5000 -0.01000}

test datasheet-2.8 {of two margins within a thousandth of the row's scale, the first in the file names the worst place} -body {
    # upper limit 150: the tie is 0.15 mV; 120.00 against 120.14 is a tie, 120.00 against 120.16 not
    set result {}
    foreach points {{{a 120.00} {b 120.14}} {{a 120.00} {b 120.16}}} {
        foreach order [list $points [lreverse $points]] {
            set summary [datasheet::summary $order {max 150}]
            lappend result [dict get $summary worst_at] [datasheet::figure [dict get $summary margin]]
        }
    }
    set result
} -result {a 29.86 b 29.86 b 29.84 b 29.84}

test datasheet-2.9 {a near tie on a lower limit, and points far inside an upper limit, name the first in the file} -body {
    # lower limit 7000 with values near 126900: the tie is 126.9; 126800 is a tie, 126700 not.
    # Values near 1e-9 under a limit of 0.05 all tie, as the rows of a numerical difference do.
    set result {}
    foreach points {{{a 126900.0} {b 126800.0}} {{a 126900.0} {b 126700.0}}} {
        foreach order [list $points [lreverse $points]] {
            lappend result [dict get [datasheet::summary $order {min 7000}] worst_at]
        }
    }
    set points {{fs_85_cap_low 1.136e-09} {fs_85 1.212e-09}}
    foreach order [list $points [lreverse $points]] {
        lappend result [dict get [datasheet::summary $order {max 0.05}] worst_at]
    }
    set result
} -result {a b b b fs_85_cap_low fs_85}

test datasheet-2.6 {a row without a limit has no margin and no worst place} -body {
    set summary [datasheet::summary {{tt_27 2.15} {ss_m20 1.9}} {}]
    list [dict get $summary margin] [dict get $summary worst_at] [dict get $summary least]
} -result {{} {} 1.9}

test datasheet-2.7 {limits are read in the words of table.md, and others are refused} -body {
    list [datasheet::limit "at least 16, at most 20.5"] [datasheet::limit "at most 250"] \
        [datasheet::limit "no limit"] [catch {datasheet::limit "below 250"}] \
        [catch {datasheet::limit "at most 250, at most 300"}]
} -result {{min 16 max 20.5} {max 250} {} 1 1}

# FILES THAT CANNOT BE READ
test datasheet-3.1 {a garbled values.csv fails with one line that names the file and the line} -body {
    set copy [fresh garbled]
    replace_line [file join $copy run values.csv] "f_low,ss_m20,0.031,Hz" "f_low,ss_m20,0.03l,Hz"
    list [catch {write_case $copy} message] [one_line $message] \
        [string match "datasheet: *values.csv line 6 holds '0.03l', which is not a number" $message] \
        [file exists [file join $copy out datasheet.md]]
} -result {1 1 1 0}

test datasheet-3.2 {an unclosed quote or a short line in values.csv fails and names the file} -body {
    set results {}
    foreach {old new} {"bias,tt_27,2.607" "bias,\"tt_27,2.607" "nef,ff_85,3.1,x,layout" "nef,ff_85,3.1"} {
        set copy [fresh short]
        replace_line [file join $copy run values.csv] $old $new
        catch {write_case $copy} message
        lappend results [one_line $message] [string match "datasheet: *values.csv line *" $message]
    }
    set results
} -result {1 1 1 1}

test datasheet-3.12 {a doubled quote inside a quoted field is one quote, and the field goes on after it} -body {
    lmap line {{bias,"tt_27 ""a"", b",2.607} {"""",x} {"a""b""c",d}} {
        join [datasheet::csv_fields $line] |
    }
} -result [list {bias|tt_27 "a", b|2.607} {"|x} {a"b"c|d}]

test datasheet-3.13 {a quote left open is an error, also after a doubled one} -body {
    list [catch {datasheet::csv_fields {bias,"tt_27,2.607}} message] $message \
        [catch {datasheet::csv_fields {bias,"tt_27 ""a,2.607}} message] $message
} -result {1 {a quote is not closed} 1 {a quote is not closed}}

test datasheet-3.3 {a missing table.md fails with one line that names it} -body {
    set copy [fresh no_table]
    file delete [file join $copy run table.md]
    list [catch {write_case $copy} message] [one_line $message] \
        [string match "datasheet: cannot read */no_table/run/table.md" $message]
} -result {1 1 1}

test datasheet-3.4 {a missing bench output fails, names the file, and leaves no datasheet} -body {
    set results {}
    foreach missing {{op ss_m20 run.log} {ac ff_85 ac ngspice.out} {noise tt_27 noise_density.txt}} {
        set copy [fresh missing]
        file delete [file join $copy run {*}$missing]
        lappend results [catch {write_case $copy} message] [one_line $message] \
            [string match "datasheet: cannot read */[join $missing /]" $message] \
            [file exists [file join $copy out datasheet.md]]
    }
    set results
} -result {1 1 1 0 1 1 1 0 1 1 1 0}

test datasheet-3.5 {an echoed gain that is not a number, a point left out, a vector twice or none fails and names the file} -body {
    set results {}
    set ones {}
    foreach {case old new} {
        ac_garbled "18.7983 18.7999" "nan 18.7999"
        ac_short "18.7983 18.7999" "18.7999"
        ac_twice "vector gain = " "vector gain = 1 2 3 4 5 6 7 8 9 10\nvector gain = "
        ac_none "vector gain = " "vector gains = "
        ac_empty "vector gain = -27.2207 -7.23144 11.8103 18.6297 18.7983 18.7999 18.7952 18.3424 7.96816 -11.6615" "vector gain = "
    } {
        set copy [fresh $case]
        set out [file join $copy run ac tt_27 ac ngspice.out]
        replace_line $out $old $new
        catch {write_case $copy} message
        lappend ones [one_line $message]
        lappend results $message
    }
    list $ones [string match "datasheet: *tt_27/ac/ngspice.out line 7 holds 'nan' in the vector gain, which is not a number" [lindex $results 0]] \
        [string match "datasheet: *tt_27/ac/ngspice.out holds 9 values of gain against its count of 10 points" [lindex $results 1]] \
        [string match "datasheet: *tt_27/ac/ngspice.out line 8 gives the vector gain a second time" [lindex $results 2]] \
        [string match "datasheet: *tt_27/ac/ngspice.out has no vector gain" [lindex $results 3]] \
        [string match "datasheet: *tt_27/ac/ngspice.out line 7 gives the vector gain no values" [lindex $results 4]]
} -result {{1 1 1 1 1} 1 1 1 1 1}

test datasheet-3.6 {a density with no points, or with a falling frequency, fails and names the file} -body {
    set copy [fresh density]
    set path [file join $copy run noise tt_27 noise_density.txt]
    write_file $path " frequency         inoise_spectrum  \n"
    catch {write_case $copy} empty
    set copy [fresh density]
    set path [file join $copy run noise tt_27 noise_density.txt]
    replace_line $path " 1.0000000000e+03" " 2.0000000000e+02"
    catch {write_case $copy} falling
    list [string match "datasheet: *noise_density.txt holds 0 points" $empty] \
        [string match "datasheet: *noise_density.txt line 3 holds *not a rising frequency*" $falling]
} -result {1 1}

test datasheet-3.7 {an op log whose offset is not the one of values.csv fails} -body {
    set copy [fresh op_other]
    replace_line [file join $copy run op ff_85 run.log] "vout_offset_mv = 3.62" "vout_offset_mv = 3.92"
    catch {write_case $copy} message
    string match "datasheet: *ff_85/run.log gives vout_offset_mv = 3.92*, and *values.csv 36.2 at ff_85" $message
} -result 1

test datasheet-3.8 {a table.md whose row strays from values.csv, or holds another count of rows, fails} -body {
    set copy [fresh strayed]
    replace_line [file join $copy run table.md] "| Hz | ff_85 | 0.031 | 45.6 |" "| Hz | ff_85 | 0.031 | 46.6 |"
    catch {write_case $copy} strayed
    set copy [fresh fewer]
    replace_line [file join $copy run table.md] "| noise efficiency factor | no limit | 2.1537 | x | tt_27 | 1.9 | 3.1 | measured (stretch) |\n" ""
    catch {write_case $copy} fewer
    list [string match "datasheet: *table.md line 4 gives 46.6 as Greatest, and row f_low of *values.csv 45.60" $strayed] \
        [string match "datasheet: *table.md holds 5 rows and *values.csv 6" $fewer]
} -result {1 1}

test datasheet-3.9 {a mismatch sample whose place is not CORNER sample N fails} -body {
    set copy [fresh samples]
    replace_line [file join $copy run values.csv] "ff_85 sample 2" "ff_85 run 2"
    catch {write_case $copy} message
    string match "datasheet: *values.csv gives row bias_mismatch the place 'ff_85 run 2', not CORNER sample N" $message
} -result 1

test datasheet-3.10 {a sizing.md without the tone sweep fails and names it} -body {
    set copy [fresh no_tone]
    set sizing [file join $copy sizing.md]
    file copy [file join $cases sizing.md] $sizing
    replace_line $sizing "| tone (Hz) |" "| pitch (Hz) |"
    catch {datasheet::write $spec $cases [dict replace [paths $copy] sizing $sizing]} message
    string match "datasheet: *no_tone/sizing.md has no table that begins with 'tone (Hz)'" $message
} -result 1

test datasheet-3.11 {a table.md row with a limit it cannot read, or a Worst that is not a number, fails} -body {
    set copy [fresh table_limit]
    replace_line [file join $copy run table.md] "| at most 250 | 45.6 |" "| below 250 | 45.6 |"
    catch {write_case $copy} limit
    set copy [fresh table_worst]
    replace_line [file join $copy run table.md] "| at most 250 | 45.6 |" "| at most 250 | n/a |"
    catch {write_case $copy} worst
    list [string match "datasheet: *table.md line 4: the limit 'below 250' is not read" $limit] \
        [string match "datasheet: *table.md line 4 holds 'n/a', which is not a number" $worst]
} -result {1 1}

# GNUPLOT
test datasheet-4.1 {without gnuplot the datasheet fails and names the tool} -body {
    set copy [fresh no_gnuplot]
    set datasheet::gnuplot nokit_gnuplot
    list [catch {write_case $copy} message] \
        [string match "datasheet: nokit_gnuplot is not installed, so gain.svg cannot be drawn" $message]
} -cleanup {
    set datasheet::gnuplot gnuplot
} -result {1 1}

test datasheet-4.4 {without xschem the datasheet fails, names the tool and leaves none} -body {
    set copy [fresh no_xschem]
    write_case $copy
    set schematic::program nokit_xschem
    list [catch {write_case $copy} message] [string match "schematic: nokit_xschem is not installed" $message] \
        [file exists [file join $copy out datasheet.md]]
} -cleanup {
    set schematic::program xschem
} -result {1 1 0}

# A missing schematic is found while the inputs are read, so the last datasheet stays as it was
test datasheet-4.5 {without a cell's schematic the datasheet fails, names the file and leaves the last one} -body {
    set copy [fresh no_schematic]
    write_case $copy
    set before [contents [file join $copy out datasheet.md]]
    set lacking [file join $copy lacking]
    file mkdir $lacking
    file copy [file join $::schematics pfga_core.sch] [file join $::schematics pfga_core.sym] $lacking
    list [catch {datasheet::write $::spec $::cases [dict replace [paths $copy] schematics $lacking]} message] \
        [string match "datasheet: cannot read *lacking/demo.sch" $message] \
        [string equal $before [contents [file join $copy out datasheet.md]]]
} -result {1 1 1}

test datasheet-4.2 {a plot whose data gnuplot cannot draw fails rather than leave an empty plot} -body {
    set copy [fresh empty_plot]
    set script "[datasheet::datablock empty {}]plot \$empty using 1:2 with lines\n"
    list [catch {datasheet::plot $copy empty $script} message] [string match "datasheet: gnuplot on *empty.gp: *" $message] \
        [file exists [file join $copy plots empty.svg]]
} -result {1 1 0}

# BARS OF THE MONTE CARLO PLOT
# By hand, two corners in bins 10 mV wide: each bar is 5 mV wide, and in bin 3 (30 to 40 mV) the first
# stands at 30 + 2.5 = 32.5 mV and the second at 37.5 mV, so the two fill the bin side by side. Three
# corners in bin 0 stand at 10/6, 5 and 50/6 mV.
test datasheet-4.3 {the bars of two or three corners fill their bin side by side} -body {
    list [datasheet::bar_centre 3 0 2 10.0] [datasheet::bar_centre 3 1 2 10.0] \
        [lmap column {0 1 2} {format %.4f [datasheet::bar_centre 0 $column 3 10.0]}]
} -result {32.5 37.5 {1.6667 5.0000 8.3333}}

# THE WHOLE DATASHEET
# By hand, row f_low of the case: 1.682 Hz at tt_27, 0.031 at ss_m20 and 45.6 at ff_85 against at
# most 250 Hz, so least 0.03100, typical 1.682, greatest 45.60 and a margin of 250 - 45.6 = 204.4
# at ff_85.
test datasheet-5.1 {the table's row against a hand calculation} -body {
    set copy [fresh whole]
    write_case $copy
    set text [contents [file join $copy out datasheet.md]]
    regexp -line -inline {^\| f_low \|.*$} $text
} -result {{| f_low | lower -3 dB frequency from .ac | at most 250 | 0.03100 | 1.682 | 45.60 | Hz | ff_85 | 204.4 | met |}}

test datasheet-5.2 {rows without tt_27 or without a limit leave those cells empty, and bars stay escaped} -body {
    set copy [fresh whole]
    write_case $copy
    set text [contents [file join $copy out datasheet.md]]
    list {*}[regexp -line -inline {^\| bias_mismatch \|.*$} $text] {*}[regexp -line -inline {^\| nef \|.*$} $text] \
        {*}[regexp -line -inline {^\| bias \|.*$} $text]
} -result {{| bias_mismatch | the bias row over 4 mismatch samples at each of two corners | at most 150 | 35.30 |  | 44.00 | mV | ss_m20 sample 3 | 106.0 | met |} {| nef | noise efficiency factor | none | 1.900 | 2.154 | 3.100 | x |  |  | measured (stretch) |} {| bias | \|Vout - VDD/2\| at the settled bias point | at most 150 | 2.607 | 2.607 | 41.50 | mV | ss_m20 | 108.5 | met |}}

test datasheet-5.3 {the block, its pins, both drawings, six plots, and the run that made each} -body {
    set copy [fresh whole]
    write_case $copy
    set text [contents [file join $copy out datasheet.md]]
    list [regexp {It passes the band from 300 Hz to 7000 Hz with a midband gain of 16 to 20.5 dB} $text] \
        [regexp -line {^\| vb \| in \| .*V_B = 0.050 V} $text] [regexp -line {^\| vdd \| inout \| supply, 1.2 V \|$} $text] \
        [lsort [glob -tails -directory [file join $copy out plots] *.svg]] \
        [regexp -all {Source: signoff run of signoff/demo.toml, spec check, bench} $text] \
        [regexp -all {Source: sizing step 4 of fesgate size specs/demo.tcl, at sf_85 \(sizing.md\)} $text] \
        [regexp {bench ac at ss_m20, tt_27, ff_85} [contents [file join $copy out plots gain.svg]]]
} -result {1 1 1 {bias_mc.svg demo.svg gain.svg noise.svg pfga_core.svg thd_cin.svg thd_tone.svg vout.svg} 4 2 1}

# Each drawing is the one xschem exports from the schematic that its paragraph names, and the
# drawings stand between the specification and the plots
test datasheet-5.5 {both schematics stand under their own headings before the plots, each naming its file} -body {
    set copy [fresh drawings]
    write_case $copy
    set text [contents [file join $copy out datasheet.md]]
    set first [string first "\n## Schematics\n" $text]
    set results [list [expr {$first > [string first "\n## Specification\n" $text] && $first < [string first "\n## Plots\n" $text]}]]
    foreach cell {pfga_core demo} {
        lappend results [regexp "\n### $cell\n\n!\\\[$cell\\\]\\(plots/$cell.svg\\)\n\nThe schematic $cell.sch, exported by xschem with --svg.\n" $text]
        set direct [schematic::svg $::schematics $cell [file join $copy direct_$cell.svg]]
        lappend results [string equal [contents $direct] [contents [file join $copy out plots $cell.svg]]] \
            [regexp {Written by fesgate views specs/demo.tcl} [contents $direct]]
    }
    set results
} -result {1 1 1 1 1 1 1}

test datasheet-5.4 {two writes from the same run are byte-equal, and hold no date or path of the machine} -body {
    set copy [fresh whole]
    set first [file join $copy first]
    set second [file join $copy second]
    datasheet::write $spec $cases [dict replace [paths $copy] out $first]
    after 1100
    datasheet::write $spec $cases [dict replace [paths $copy] out $second]
    set files [lsort [glob -tails -directory $first datasheet.md plots/*.svg]]
    set differ {}
    set stamped {}
    foreach file $files {
        set text [contents [file join $first $file]]
        if {$text ne [contents [file join $second $file]]} {
            lappend differ $file
        }
        if {[regexp {20[0-9][0-9]-[0-9][0-9]-[0-9][0-9]|[0-9][0-9]:[0-9][0-9]:[0-9][0-9]} $text]
                || [string first $copy $text] >= 0 || [string first $::root $text] >= 0} {
            lappend stamped $file
        }
    }
    list [llength $files] $differ $stamped
} -result {9 {} {}}

# THE NOISE TESTBENCH'S DENSITY
# The testbench's own lines after .noise, run on an RC low-pass whose input-referred density is
# that of the resistor, sqrt(4kT R) = 4.07 nV/sqrt(Hz) for 1 kohm at 27 C, at every frequency
test datasheet-6.1 {the density that the noise testbench writes is the one the datasheet reads} -body {
    set bench [benches::noise $spec [dict create vb 0.050]]
    if {![regexp {(?n)^setplot previous\n(?:.*\n)*?wrdata noise_density.txt inoise_spectrum\n} $bench lines]} {
        error "the noise testbench writes no density"
    }
    set run [file join $folder density]
    file mkdir $run
    write_file [file join $run run.sp] "* density lines of the noise testbench\nvinp a 0 dc 0 ac 1\nr1 a b 1k\nc1 b 0 1n\n.control\nop\nop\nnoise v(b) vinp dec 20 300 7000\n$lines.endc\n.end\n"
    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b run.sp 2>@1} said]
    cd $here
    set curve [datasheet::density [file join $run noise_density.txt]]
    set flat 1
    foreach point $curve {
        if {abs([lindex $point 1] / 4.0704e-9 - 1) > 0.002} {set flat 0}
    }
    list $failed [regexp -nocase {error} $said] [llength $curve] [expr {[lindex $curve 0 0] == 300}] $flat
} -result {0 0 28 1 1}

file delete -force $folder
# CHECK AGAINST THE COMMITTED COPY
proc sheet {name lines {plots {gain}}} {
    global folder
    set path [file join $folder compare $name]
    file delete -force $path
    file mkdir [file join $path plots]
    write_file [file join $path datasheet.md] [join $lines \n]\n
    foreach plot $plots {
        write_file [file join $path plots $plot.svg] "<svg>\n<path d='M100.00,200.00 L300.00,400.00'/>\n</svg>\n"
    }
    return $path
}
set committed_lines {{# demo} {| bias | at most 150 | 0.04838 | 2.607 | 96.61 | mV | fs_85 | 53.39 | met |}}

test datasheet-7.1 {a fresh copy equal to the committed one has no problem} -body {
    datasheet::compare [sheet old $committed_lines] [sheet new $committed_lines]
} -result {}

# A thousandth of 150, the largest number on the line, is 0.15 mV
test datasheet-7.2 {a figure within a thousandth of its line's largest number agrees, and one just past does not, either way} -body {
    set old [sheet old $committed_lines]
    lmap least {0.19 0.20 -0.10 -0.11} {
        llength [datasheet::compare $old [sheet new [list {# demo} "| bias | at most 150 | $least | 2.607 | 96.61 | mV | fs_85 | 53.39 | met |"]]]
    }
} -result {0 1 0 1}

test datasheet-7.3 {another corner in a word is a problem, whatever the figures} -body {
    datasheet::compare [sheet old $committed_lines] \
        [sheet new {{# demo} {| bias | at most 150 | 0.04838 | 2.607 | 96.61 | mV | fs_85_cap_low | 53.39 | met |}}]
} -result {{datasheet.md line 2 differs in its words}}

test datasheet-7.4 {a plot built but not committed, and one committed but not built, are problems} -body {
    list [datasheet::compare [sheet old $committed_lines {gain}] [sheet new $committed_lines {gain noise}]] \
        [datasheet::compare [sheet old $committed_lines {gain noise}] [sheet new $committed_lines {gain}]]
} -result {{{plots/noise.svg was built but is not committed}} {{plots/noise.svg is committed but was not built}}}

test datasheet-7.5 {a line more, and a plot's point moved past a thousandth of its line, are problems} -body {
    set old [sheet old $committed_lines]
    set longer [sheet longer [concat $committed_lines {{one more line}}]]
    set moved [sheet moved $committed_lines]
    write_file [file join $moved plots gain.svg] "<svg>\n<path d='M100.00,200.00 L300.50,400.00'/>\n</svg>\n"
    list [datasheet::compare $old $longer] [datasheet::compare $old $moved]
} -result {{{datasheet.md has 4 lines where the committed copy has 3}} {{plots/gain.svg line 2 gives 300.50 where the committed copy gives 300.00}}}

test datasheet-7.6 {a folder without datasheet.md fails} -body {
    set empty [file join $folder compare empty]
    file mkdir $empty
    datasheet::compare [sheet old $committed_lines] $empty
} -returnCodes error -result "datasheet: [file join $folder compare empty datasheet.md] is missing"

cleanupTests
