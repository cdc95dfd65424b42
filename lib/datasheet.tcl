package provide fesgate::datasheet 1.0

namespace eval datasheet {
    variable gnuplot gnuplot
    variable digits 4                       ;# significant digits of every figure written
    variable agreement 1e-3                 ;# two runs agree within this share of a line's scale
    variable typical tt_27
    variable gain_corners {ss_m20 tt_27 ff_85}
    variable bias_row bias
    variable mismatch_row bias_mismatch
    variable thd_row thd
    variable table_columns {Row Limit Worst Unit Where Least Greatest Status}
    variable values_columns {row where value unit netlist}
    variable density_columns {frequency inoise_spectrum}
    variable terminal {set terminal svg size 800,480 font "sans,11" noenhanced}
    variable pins {
        inp {signal input, coupled to the inverter's gate through C_IN}
        out {amplifier output, biased near VDD/2}
        vb {gate bias of MN3, which sets the feedback conductance and f_L}
        vdd {supply}
        vss {ground}
    }
}

# NUMBERS
proc datasheet::number {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

# A fixed count of significant digits, in plain notation from 0.001 up to the last whole digit
proc datasheet::figure {value} {
    variable digits
    if {$value eq ""} {
        return ""
    }
    if {$value == 0} {
        return 0
    }
    set rounded [format %.[expr {$digits - 1}]e $value]
    set magnitude [scan [lindex [split $rounded e] 1] %d]
    if {$magnitude >= -3 && $magnitude < $digits} {
        set text [format %.[expr {max(0, $digits - 1 - $magnitude)}]f $value]
    } else {
        set text $rounded
    }
    if {[regexp {^-0(\.0*)?$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# Figures of table.md carry five significant digits
proc datasheet::agrees {printed value} {
    return [expr {abs($printed - $value) <= 1e-4 * max(abs($printed), abs($value))}]
}

# FILES
proc datasheet::contents {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "datasheet: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# One line of values.csv as its fields, with quoted fields and doubled quotes in them
proc datasheet::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$index + 1}]] eq "\""} {
                append field \"
                incr index
            } else {
                set quoted 0
            }
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "a quote is not closed"
    }
    lappend fields $field
    return $fields
}

# VALUES
# values.csv as a dict of rows in file order, each a dict of unit, netlist and points {where value}
proc datasheet::read_values {path} {
    variable values_columns
    set lines [split [string trimright [contents $path] \n] \n]
    if {[string trimright [lindex $lines 0] \r] ne [join $values_columns ,]} {
        error "datasheet: $path does not begin with the line [join $values_columns ,]"
    }
    set rows [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[catch {csv_fields $line} fields]} {
            error "datasheet: $path line $number: $fields"
        }
        if {[llength $fields] != [llength $values_columns]} {
            error "datasheet: $path line $number holds [llength $fields] fields, not [llength $values_columns]"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $row] || $where eq ""} {
            error "datasheet: $path line $number has no row name and place"
        }
        if {![number $value]} {
            error "datasheet: $path line $number holds '$value', which is not a number"
        }
        if {[dict exists $rows $row]} {
            if {[dict get $rows $row unit] ne $unit} {
                error "datasheet: $path line $number gives row $row the unit '$unit', not '[dict get $rows $row unit]'"
            }
            foreach point [dict get $rows $row points] {
                if {[lindex $point 0] eq $where} {
                    error "datasheet: $path line $number gives row $row a second value at $where"
                }
            }
        } else {
            dict set rows $row [dict create unit $unit netlist {} points {}]
        }
        dict set rows $row points [linsert [dict get $rows $row points] end [list $where $value]]
        set known [dict get $rows $row netlist]
        if {$netlist ni $known} {
            dict set rows $row netlist [linsert $known end $netlist]
        }
    }
    if {[dict size $rows] == 0} {
        error "datasheet: $path holds no values"
    }
    return $rows
}

# TABLE
# The cells of a line of a Markdown table, with \| kept as a bar inside its cell
proc datasheet::cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|" || [string length $line] < 2} {
        return -code error "not a table line"
    }
    set inner [string map [list \\| \x01] [string range $line 1 end-1]]
    return [lmap cell [split $inner |] {string map [list \x01 |] [string trim $cell]}]
}

# A limit in the words of table.md, as a dict with min and max where they are set
proc datasheet::limit {text} {
    if {$text eq "no limit"} {
        return {}
    }
    set limit [dict create]
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> value] && [number $value] && ![dict exists $limit min]} {
            dict set limit min $value
        } elseif {[regexp {^at most (\S+)$} $part -> value] && [number $value] && ![dict exists $limit max]} {
            dict set limit max $value
        } else {
            return -code error "the limit '$text' is not read"
        }
    }
    return $limit
}

# table.md as a list of rows, each a dict of about, limit (dict), worst, unit, where, least,
# greatest, status and line
proc datasheet::read_table {path} {
    variable table_columns
    set lines [split [string trim [contents $path]] \n]
    if {[catch {cells [lindex $lines 0]} header] || $header ne $table_columns} {
        error "datasheet: $path does not begin with the header | [join $table_columns { | }] |"
    }
    if {![regexp {^\|(\s*-+\s*\|)+$} [string trim [lindex $lines 1]]]} {
        error "datasheet: $path line 2 is not the header's rule"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[catch {cells $line} cells] || [llength $cells] != [llength $table_columns]} {
            error "datasheet: $path line $number is not a row of [llength $table_columns] cells"
        }
        lassign $cells about limit_text worst unit where least greatest status
        if {[catch {limit $limit_text} limit]} {
            error "datasheet: $path line $number: $limit"
        }
        foreach value [list $worst $least $greatest] {
            if {![number $value]} {
                error "datasheet: $path line $number holds '$value', which is not a number"
            }
        }
        lappend rows [dict create about $about limit $limit worst $worst unit $unit where $where \
            least $least greatest $greatest status $status line $number]
    }
    if {[llength $rows] == 0} {
        error "datasheet: $path holds no rows"
    }
    return $rows
}

# ROWS
# Least, typical and greatest of a row's points, the place of its worst point and its margin to
# the limit, the nearer side of a two-sided one. Of equal values the first in the file is taken.
# The worst place is the first point in the file whose margin lies within the datasheet's agreement
# (a thousandth of the row's largest limit or value) of the worst margin: two runs of one design
# differ by that much (datasheet::compare), so a nearer tie would name a place that moves from run
# to run. The margin and the worst value stay those of the worst point itself.
proc datasheet::summary {points limit} {
    variable typical
    variable agreement
    set summary [dict create typical "" worst_at "" margin ""]
    set margins {}
    set first 1
    foreach point $points {
        lassign $point where value
        if {$first || $value < [dict get $summary least]} {
            dict set summary least $value
            dict set summary least_at $where
        }
        if {$first || $value > [dict get $summary greatest]} {
            dict set summary greatest $value
            dict set summary greatest_at $where
        }
        if {$where eq $typical} {
            dict set summary typical $value
        }
        if {[dict size $limit] > 0} {
            set margin Inf
            if {[dict exists $limit min]} {
                set margin [expr {min($margin, $value - [dict get $limit min])}]
            }
            if {[dict exists $limit max]} {
                set margin [expr {min($margin, [dict get $limit max] - $value)}]
            }
            if {$first || $margin < [dict get $summary margin]} {
                dict set summary margin $margin
                dict set summary worst $value
            }
            lappend margins $where $margin
        }
        set first 0
    }
    if {[llength $margins] > 0} {
        set scale [expr {max(abs([dict get $summary least]), abs([dict get $summary greatest]))}]
        foreach bound [dict values $limit] {
            set scale [expr {max($scale, abs($bound))}]
        }
        set tie [expr {$agreement * $scale}]
        foreach {where margin} $margins {
            if {$margin <= [dict get $summary margin] + $tie} {
                dict set summary worst_at $where
                break
            }
        }
    }
    return $summary
}

# The rows of table.md beside those of values.csv, which hold them in the same order. Each pair must
# agree on unit, least, greatest and worst value, so that the datasheet never strays from signoff.
proc datasheet::rows {table table_path values values_path} {
    set names [dict keys $values]
    if {[llength $names] != [llength $table]} {
        error "datasheet: $table_path holds [llength $table] rows and $values_path [llength $names]"
    }
    set rows {}
    foreach row $table name $names {
        set line [dict get $row line]
        set points [dict get $values $name points]
        set summary [summary $points [dict get $row limit]]
        if {[dict get $row unit] ne [dict get $values $name unit]} {
            error "datasheet: $table_path line $line has the unit '[dict get $row unit]', and row $name\
                of $values_path '[dict get $values $name unit]'"
        }
        foreach {key column} {least Least greatest Greatest} {
            if {![agrees [dict get $row $key] [dict get $summary $key]]} {
                error "datasheet: $table_path line $line gives [dict get $row $key] as $column, and row\
                    $name of $values_path [figure [dict get $summary $key]]"
            }
        }
        if {[dict get $summary worst_at] ne "" && ![agrees [dict get $row worst] [dict get $summary worst]]} {
            error "datasheet: $table_path line $line gives [dict get $row worst] as Worst, and row $name\
                of $values_path [figure [dict get $summary worst]]"
        }
        lappend rows [dict merge $row $summary [dict create name $name netlist [dict get $values $name netlist]]]
    }
    return $rows
}

proc datasheet::row {rows name path} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "datasheet: $path holds no row $name"
}

# BENCH OUTPUTS
# Figures name = number of the names that match pattern, from a log that holds other lines too. A
# matching name whose value is not a number, or that comes twice, is refused.
proc datasheet::echoed {path pattern} {
    set figures [dict create]
    set number 0
    foreach line [split [contents $path] \n] {
        incr number
        if {![regexp "^\\s*($pattern)\\s*=(.*)\$" $line -> name value]} continue
        set value [string trim $value]
        if {![number $value]} {
            error "datasheet: $path line $number holds '[string trim $line]', and '$value' is not a number"
        }
        if {[dict exists $figures $name]} {
            error "datasheet: $path line $number gives $name a second time"
        }
        dict set figures $name $value
    }
    return $figures
}

# A vector that a bench echoes whole on one line, `vector NAME = v0 v1 ...`, as a list. A value
# that is not a number, a vector without values, or a name that comes twice is refused.
proc datasheet::vector {path name} {
    set found {}
    set number 0
    foreach line [split [contents $path] \n] {
        incr number
        if {![regexp "^vector $name = (.*)\$" $line -> text]} continue
        if {[llength $found] > 0} {
            error "datasheet: $path line $number gives the vector $name a second time"
        }
        set values [regexp -all -inline {\S+} $text]
        if {[llength $values] == 0} {
            error "datasheet: $path line $number gives the vector $name no values"
        }
        foreach value $values {
            if {![number $value]} {
                error "datasheet: $path line $number holds '$value' in the vector $name, which is not a number"
            }
        }
        set found [list $values]
    }
    if {[llength $found] == 0} {
        error "datasheet: $path has no vector $name"
    }
    return [lindex $found 0]
}

# The points {frequency gain} that the ac bench echoes: its count, then both vectors whole
proc datasheet::ac_curve {path} {
    set figures [echoed $path points]
    if {![dict exists $figures points] || ![string is integer -strict [dict get $figures points]]
            || [dict get $figures points] < 2} {
        error "datasheet: $path gives no count of points of at least 2"
    }
    set points [dict get $figures points]
    set frequencies [vector $path frequency]
    set gains [vector $path gain]
    foreach values [list $frequencies $gains] name {frequency gain} {
        if {[llength $values] != $points} {
            error "datasheet: $path holds [llength $values] values of $name against its count of $points points"
        }
    }
    set curve {}
    foreach frequency $frequencies gain $gains {
        lappend curve [list $frequency $gain]
    }
    return $curve
}

# The input-referred density that the noise bench writes with wrdata
proc datasheet::density {path} {
    variable density_columns
    set lines [split [string trim [contents $path]] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $density_columns} {
        error "datasheet: $path does not begin with the names $density_columns"
    }
    set curve {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set point [regexp -all -inline {\S+} $line]
        if {[llength $point] != 2 || ![number [lindex $point 0]] || ![number [lindex $point 1]]} {
            error "datasheet: $path line $number holds '[string trim $line]', not a frequency and a density"
        }
        lassign $point frequency value
        if {!($frequency > 0) || !($value > 0) || ([llength $curve] > 0 && $frequency <= [lindex $curve end 0])} {
            error "datasheet: $path line $number holds '[string trim $line]', not a rising frequency and a positive density"
        }
        lappend curve $point
    }
    if {[llength $curve] < 2} {
        error "datasheet: $path holds [llength $curve] points"
    }
    return $curve
}

# SIZING REPORT
# The tables of a section of sizing.md, each a dict of header, rows, line (of the header) and
# before (the paragraph above it), and the command named in the section's first sentence
proc datasheet::section {path heading} {
    set lines [split [contents $path] \n]
    set start [lsearch -glob $lines "$heading*"]
    if {$start < 0} {
        error "datasheet: $path has no section '$heading'"
    }
    set tables {}
    set paragraph ""
    set command ""
    set index [expr {$start + 1}]
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        if {[string match "## *" $line]} break
        if {$command eq "" && [regexp {Written by `([^`]+)`} $line -> found]} {
            set command $found
        }
        if {[string match |* $line]} {
            if {[catch {cells $line} header]} {
                error "datasheet: $path line [expr {$index + 1}] is not a table line"
            }
            set first [expr {$index + 1}]
            set rows {}
            incr index 2
            while {$index < [llength $lines] && [string match |* [lindex $lines $index]]} {
                if {[catch {cells [lindex $lines $index]} cells] || [llength $cells] != [llength $header]} {
                    error "datasheet: $path line [expr {$index + 1}] is not a row of [llength $header] cells"
                }
                lappend rows [list [expr {$index + 1}] $cells]
                incr index
            }
            lappend tables [dict create header $header rows $rows line $first before $paragraph]
            set paragraph ""
            continue
        }
        if {[string trim $line] eq ""} {
            if {$paragraph ne "" && ![string match *\n $paragraph]} {append paragraph \n}
        } else {
            if {[string match *\n $paragraph]} {set paragraph ""}
            append paragraph " $line"
        }
        incr index
    }
    if {$command eq ""} {
        error "datasheet: $path section '$heading' names no command that wrote it"
    }
    return [dict create command $command tables $tables]
}

# The columns x and y of the table whose first header is x, as points
proc datasheet::sweep {path tables x y} {
    foreach table $tables {
        set header [dict get $table header]
        if {[lindex $header 0] ne $x} continue
        set column [lsearch -exact $header $y]
        if {$column < 0} {
            error "datasheet: $path line [dict get $table line] has no column '$y'"
        }
        set points {}
        foreach row [dict get $table rows] {
            lassign $row line cells
            set point [list [lindex $cells 0] [lindex $cells $column]]
            if {![number [lindex $point 0]] || ![number [lindex $point 1]]} {
                error "datasheet: $path line $line holds '[join $point {' and '}]', not two numbers"
            }
            lappend points $point
        }
        if {[llength $points] < 2} {
            error "datasheet: $path line [dict get $table line] holds [llength $points] rows"
        }
        return [dict create points $points before [dict get $table before] line [dict get $table line]]
    }
    error "datasheet: $path has no table that begins with '$x'"
}

# PINS
# The pins of a symbol in its own order, as {name direction}
proc datasheet::pins {path} {
    variable pins
    set found {}
    foreach line [split [contents $path] \n] {
        if {![string match "B 5 *" $line]} continue
        if {![regexp {\mname=(\S+)} $line -> name] || ![regexp {\mdir=(\w+)} $line -> direction]} {
            error "datasheet: $path holds the pin '$line' without name and dir"
        }
        if {![dict exists $pins $name]} {
            error "datasheet: $path holds the pin $name, which the datasheet cannot describe"
        }
        lappend found [list $name $direction]
    }
    if {[llength $found] == 0} {
        error "datasheet: $path holds no pins"
    }
    return $found
}

# GNUPLOT
proc datasheet::datablock {name points} {
    set text "\$$name << EOD\n"
    foreach point $points {
        append text [join [lmap value $point {
            expr {[number $value] ? [format %.6g $value] : "\"$value\""}
        }] " "] \n
    }
    return "${text}EOD\n"
}

# Runs one script in its own folder. Anything gnuplot says is taken as a failure, because it warns
# of an empty or unplottable data set on standard error and still writes the file.
proc datasheet::plot {folder name script} {
    variable gnuplot
    variable terminal
    if {[auto_execok $gnuplot] eq ""} {
        error "datasheet: $gnuplot is not installed, so $name.svg cannot be drawn"
    }
    set scripts [file join $folder gnuplot]
    file mkdir $scripts [file join $folder plots]
    set path [file join $scripts $name.gp]
    set svg [file join $folder plots $name.svg]
    file delete $svg
    set channel [open $path w]
    puts -nonewline $channel "$terminal\nset output \"[file join .. plots $name.svg]\"\n$script"
    close $channel
    set here [pwd]
    cd $scripts
    set failed [catch {exec $gnuplot $name.gp 2>@1} said]
    cd $here
    if {$failed || [string trim $said] ne ""} {
        file delete $svg
        error "datasheet: gnuplot on $path: [lindex [split [string trim $said] \n] 0]"
    }
    if {![file isfile $svg] || [file size $svg] == 0} {
        error "datasheet: gnuplot wrote no $svg"
    }
    return [file join plots $name.svg]
}

# The run that made a plot, along its foot
proc datasheet::source_label {text} {
    return "set label 100 \"$text (fesgate datasheet)\" at screen 0.01, screen 0.025 left font \",9\"\nset bmargin 5\n"
}

# A histogram step of 1, 2 or 5 times a power of ten, about a fifteenth of the range
proc datasheet::bin_width {low high} {
    set range [expr {$high - $low}]
    if {$range <= 0} {
        set range [expr {max(abs($high), 1e-12)}]
    }
    set raw [expr {$range / 15.0}]
    set decade [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $raw * (1 - 1e-9)} {
            return [expr {$factor * $decade}]
        }
    }
}

# PLOTS
# Each returns the figure as a dict of file, title, text and source
proc datasheet::gain_plot {out curves band run_name} {
    lassign $band low high
    set script ""
    set plots {}
    foreach {corner curve} $curves {
        append script [datablock gain_$corner $curve]
        lappend plots "\$gain_$corner using 1:2 with lines linewidth 2 title \"$corner\""
    }
    append script "set logscale x\nset format x \"%g\"\nset grid\nset key bottom right\n"
    append script "set xlabel \"frequency (Hz)\"\nset ylabel \"gain (dB)\"\nset title \"Gain against frequency\"\n"
    append script "set arrow 1 from $low, graph 0 to $low, graph 1 nohead dashtype 2\n"
    append script "set arrow 2 from $high, graph 0 to $high, graph 1 nohead dashtype 2\n"
    set source "$run_name, bench ac at [join [dict keys $curves] {, }]"
    append script [source_label $source] "plot [join $plots {, }]\n"
    return [dict create file [plot $out gain $script] title "Gain against frequency" source $source \
        text "The gain of the .ac sweep at the coldest slow, the typical and the hottest fast corner.\
The dashed lines mark the band from $low to $high Hz."]
}

proc datasheet::thd_plot {out file title axis points limit row source} {
    set script [datablock sweep $points]
    append script "set logscale x\nset format x \"%g\"\nset grid\nset key top right\nset yrange \[0:*\]\n"
    append script "set xlabel \"$axis\"\nset ylabel \"THD (%)\"\nset title \"$title\"\n"
    set plots [list "\$sweep using 1:2 with linespoints linewidth 2 pointtype 7 title \"THD\""]
    if {[dict exists $limit max]} {
        set level [dict get $limit max]
        append script "set arrow 1 from graph 0, first $level to graph 1, first $level nohead dashtype 2\n"
        lappend plots "NaN with lines dashtype 2 linecolor \"black\" title \"limit of row $row\""
    }
    append script [source_label $source] "plot [join $plots {, }]\n"
    return [plot $out $file $script]
}

proc datasheet::noise_plot {out curve band corner run_name} {
    lassign $band low high
    set script [datablock density [lmap point $curve {list [lindex $point 0] [expr {[lindex $point 1] * 1e9}]}]]
    append script "set logscale xy\nset autoscale xfix\nset format x \"%g\"\nset format y \"%g\"\nset grid\n"
    append script "set key top right\nset xtics add (\"$low\" $low, \"$high\" $high)\n"
    append script "set xlabel \"frequency (Hz)\"\nset ylabel \"input noise density (nV/sqrt(Hz))\"\n"
    append script "set title \"Input-referred noise density at $corner\"\n"
    set source "$run_name, bench noise at $corner"
    append script [source_label $source]
    append script "plot \$density using 1:2 with linespoints linewidth 2 pointtype 7 title \"$corner\"\n"
    return [dict create file [plot $out noise $script] title "Input-referred noise density" source $source \
        text "The density of the .noise run, referred to the input source, over the band it integrates."]
}

# Vout at each corner on an axis of corner names
proc datasheet::vout_plot {out outputs middle window row run_name} {
    set indexed {}
    set index 0
    foreach point $outputs {
        lappend indexed [list $index [lindex $point 1] [lindex $point 0]]
        incr index
    }
    set script [datablock vout $indexed]
    append script "set grid\nset key bottom right\nset xtics rotate by -60 font \",9\"\n"
    append script "set xrange \[-1:$index\]\nset ylabel \"Vout (mV)\"\nset title \"Output bias at every corner\"\n"
    append script "set yrange \[[expr {$middle - 1.4 * $window}]:[expr {$middle + 1.4 * $window}]\]\n"
    foreach {arrow level} [list 1 [expr {$middle - $window}] 2 [expr {$middle + $window}]] {
        append script "set arrow $arrow from graph 0, first $level to graph 1, first $level nohead dashtype 2\n"
    }
    append script "set arrow 3 from graph 0, first $middle to graph 1, first $middle nohead dashtype 3 linecolor \"gray\"\n"
    set source "$run_name, bench op at every corner of row $row"
    append script [source_label $source] "set bmargin 9\n"
    append script "plot \$vout using 1:2:xtic(3) with points pointtype 7 pointsize 1.2 title \"Vout\",\
NaN with lines dashtype 2 linecolor \"black\" title \"VDD/2 +/- $window mV\"\n"
    return [dict create file [plot $out vout $script] title "Output bias" source $source \
        text "Vout of the op bench at every corner, inside the window of $window mV around VDD/2 that row\
$row sets."]
}

# The centre of the bar of one corner in a bin, where count corners stand side by side in each bin
# of width step, the first on the left
proc datasheet::bar_centre {bin column count step} {
    return [expr {($bin + 0.5 + ($column - ($count - 1) / 2.0) / $count) * $step}]
}

# The samples of each corner side by side in bins common to all
proc datasheet::mismatch_plot {out samples unit limit row run_name} {
    set all [concat {*}[dict values $samples]]
    set step [bin_width [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
    set count [dict size $samples]
    set script ""
    set plots {}
    set column 0
    set lowest Inf
    set highest -Inf
    set tallest 0
    foreach corner [dict keys $samples] {
        set bins [dict create]
        foreach value [dict get $samples $corner] {
            dict incr bins [expr {int(floor($value / $step + 1e-9))}]
        }
        set bars {}
        foreach bin [lsort -integer [dict keys $bins]] {
            lappend bars [list [bar_centre $bin $column $count $step] [dict get $bins $bin] [expr {$step / $count}]]
            set tallest [expr {max($tallest, [dict get $bins $bin])}]
            set lowest [expr {min($lowest, $bin * $step)}]
            set highest [expr {max($highest, ($bin + 1) * $step)}]
        }
        append script [datablock samples_$column $bars]
        lappend plots "\$samples_$column using 1:2:3 with boxes fill solid 0.6\
title \"$corner, [llength [dict get $samples $corner]] samples\""
        incr column
    }
    set text "The offset of Vout from VDD/2 over the mismatch samples of row $row, in bins of\
[figure $step] $unit."
    if {[dict exists $limit max]} {
        set level [dict get $limit max]
        set highest [expr {max($highest, $level)}]
        append script "set arrow 1 from $level, graph 0 to $level, graph 1 nohead dashtype 2\n"
        append script "set label 1 \"limit\" at $level, graph 0.95 right offset -0.5, 0\n"
        append text " The dashed line is its limit of $level $unit."
    }
    append script "set grid ytics\nset key top center\nset title \"Monte Carlo of the output bias\"\n"
    append script "set xlabel \"|Vout - VDD/2| ($unit)\"\nset ylabel \"samples\"\n"
    append script "set xrange \[[expr {$lowest - $step}]:[expr {$highest + $step}]\]\n"
    append script "set yrange \[0:[expr {int(ceil(1.3 * $tallest))}]\]\n"
    set source "$run_name, bench op at [join [dict keys $samples] { and }] (row $row)"
    append script [source_label $source] "plot [join $plots {, }]\n"
    return [dict create file [plot $out bias_mc $script] title "Monte Carlo of the output bias" \
        source $source text $text]
}

# DATASHEET
# Writes datasheet.md and plots/*.svg. paths may set run (the signoff run's spec folder), sizing
# (sizing.md), symbol, schematics (the folder of both cells' schematics), config (the signoff
# configuration the run was made from) and out.
proc datasheet::write {spec root {paths {}}} {
    variable typical
    variable gain_corners
    variable bias_row
    variable mismatch_row
    variable thd_row
    set name [dict get $spec name]
    set defaults [dict create \
        run [file join $root build signoff $name spec] \
        sizing [file join $root designs $name sizing.md] \
        symbol [file join $root designs $name $name.sym] \
        schematics [file join $root designs $name] \
        config signoff/$name.toml \
        out [file join $root build $name datasheet]]
    foreach key [dict keys $paths] {
        if {![dict exists $defaults $key]} {
            error "datasheet: unknown path '$key'"
        }
    }
    set paths [dict merge $defaults $paths]
    dict with paths {}
    set run_name "signoff run of $config, spec check"

    # Rows
    set table_path [file join $run table.md]
    set values_path [file join $run values.csv]
    set values [read_values $values_path]
    set rows [rows [read_table $table_path] $table_path $values $values_path]
    set symbol_pins [pins $symbol]

    # Bench outputs
    set curves [dict create]
    foreach corner $gain_corners {
        dict set curves $corner [ac_curve [file join $run ac $corner ac ngspice.out]]
    }
    set density [density [file join $run noise $typical noise_density.txt]]

    set bias [row $rows $bias_row $values_path]
    if {![dict exists $bias limit max]} {
        error "datasheet: $table_path line [dict get $bias line] gives row $bias_row no upper limit"
    }
    set outputs {}
    foreach point [dict get $values $bias_row points] {
        lassign $point corner offset
        set log [file join $run op $corner run.log]
        set figures [echoed $log {vout_mv|vout_offset_mv}]
        foreach key {vout_mv vout_offset_mv} {
            if {![dict exists $figures $key]} {
                error "datasheet: $log has no $key"
            }
        }
        if {![agrees [dict get $figures vout_offset_mv] $offset]} {
            error "datasheet: $log gives vout_offset_mv = [dict get $figures vout_offset_mv], and\
                $values_path $offset at $corner"
        }
        lappend outputs [list $corner [dict get $figures vout_mv]]
    }

    set samples [dict create]
    foreach point [dict get $values $mismatch_row points] {
        lassign $point where value
        if {![regexp {^(\S+) sample \d+$} $where -> corner]} {
            error "datasheet: $values_path gives row $mismatch_row the place '$where', not CORNER sample N"
        }
        dict lappend samples $corner $value
    }
    set mismatch [row $rows $mismatch_row $values_path]

    set vb_deck [file join $run op $typical run.sp]
    if {![regexp {(?n)^vb vb \S+ (\S+)$} [contents $vb_deck] -> vb] || ![number $vb]} {
        error "datasheet: $vb_deck has no source vb"
    }

    # Sizing sweeps
    set step4 [section $sizing "## Step 4"]
    set cin [sweep $sizing [dict get $step4 tables] "C_IN (pF)" "THD (%)"]
    set tone [sweep $sizing [dict get $step4 tables] "tone (Hz)" "THD (%)"]
    set found [lsort -unique [regexp -all -inline {\m(?:tt|ff|ss|fs|sf)_m?\d+\M} [dict get $cin before]]]
    if {[llength $found] != 1} {
        error "datasheet: $sizing line [dict get $cin line]: the paragraph above the C_IN sweep names\
            [llength $found] corners, not one"
    }
    set sizing_source "sizing step 4 of [dict get $step4 command], at [lindex $found 0] ([shown $sizing $root])"

    # Schematics
    set cells [list pfga_core $name]
    foreach cell $cells {
        if {![file readable [file join $schematics $cell.sch]]} {
            error "datasheet: cannot read [file join $schematics $cell.sch]"
        }
    }

    # Drawings and plots
    # Everything has been read, so a failure from here on is xschem's or gnuplot's. The last
    # datasheet goes first, so that none is left beside a part of a new one.
    set out [file normalize $out]
    file delete -force [file join $out datasheet.md] [file join $out plots] [file join $out gnuplot]
    file mkdir [file join $out plots]

    set drawings {}
    foreach cell $cells {
        set file [file join plots $cell.svg]
        schematic::svg $schematics $cell [file join $out $file]
        lappend drawings [dict create title $cell file $file \
            source [shown [file join $schematics $cell.sch] $root]]
    }

    set band [dict get $spec band]
    set middle [expr {1000.0 * [dict get $spec supply] / 2}]
    set thd_limit [dict get [row $rows $thd_row $values_path] limit]
    set plots [list [gain_plot $out $curves $band $run_name]]
    lappend plots [dict create title "THD against C_IN" source $sizing_source \
        file [thd_plot $out thd_cin "THD against C_IN" "C_IN (pF)" [dict get $cin points] $thd_limit $thd_row $sizing_source] \
        text "THD up to the third harmonic at a fixed source amplitude, with C_IN and C_F ideal at the\
ratio of [dict get $spec ratio], from the study of sizing step 4."]
    lappend plots [dict create title "THD against the tone" source $sizing_source \
        file [thd_plot $out thd_tone "THD against the tone" "tone (Hz)" [dict get $tone points] $thd_limit $thd_row $sizing_source] \
        text "THD with the design's own capacitors at the corner and amplitude of the C_IN sweep, from the\
same study."]
    lappend plots [noise_plot $out $density $band $typical $run_name]
    lappend plots [vout_plot $out $outputs $middle [dict get $bias limit max] $bias_row $run_name]
    lappend plots [mismatch_plot $out $samples [dict get $mismatch unit] [dict get $mismatch limit] $mismatch_row $run_name]

    set channel [open [file join $out datasheet.md] w]
    puts -nonewline $channel [document $spec $rows $symbol_pins $vb $drawings $plots $run_name]
    close $channel
    return [file join $out datasheet.md]
}

proc datasheet::document {spec rows symbol_pins vb drawings plots run_name} {
    variable typical
    variable pins
    set name [dict get $spec name]
    lassign [dict get $spec band] low high
    lassign [dict get $spec gain] least greatest
    set netlists [lsort -unique [concat {*}[lmap row $rows {dict get $row netlist}]]]

    # Block
    set text "# $name\n\n"
    append text "$name is a pseudo-floating-gate amplifier (PFGA) for one recording channel, on the\
[dict get $spec kit] process kit at a supply of [dict get $spec supply] V. It passes the band from $low Hz\
to $high Hz with a midband gain of $least to $greatest dB, set by a ratio C_IN/C_F of [dict get $spec ratio],\
and drives a load of [load [dict get $spec load]]. Its figures below come from the $run_name\
([join $netlists { and }] netlist). This datasheet and its plots are written by `fesgate datasheet`\
from that run and from sizing.md, and its drawings by xschem from the committed schematics.\n\n"

    # Pins
    append text "## Pins\n\n| pin | direction | function |\n|---|---|---|\n"
    foreach pin $symbol_pins {
        lassign $pin pin direction
        set function [dict get $pins $pin]
        switch -- $pin {
            vb {append function " (V_B = $vb V in the testbenches)"}
            vdd {append function ", [dict get $spec supply] V"}
        }
        append text "| $pin | $direction | $function |\n"
    }

    # Specification
    append text "\n## Specification\n\n"
    append text "Least and greatest run over every corner and sample of a row, and typical is its value\
at $typical. The margin is the distance from the worst value to the limit in the row's unit, to the\
nearer side of a two-sided limit, and it is negative where the limit is missed. Worst at names the\
first corner, in the order of the signoff run, whose margin lies within a thousandth of the row's\
largest limit or value of the worst margin, since two runs differ by that much.\n\n"
    append text "| row | description | limit | least | typical | greatest | unit | worst at | margin | status |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        set limit [dict get $row limit]
        if {[dict exists $limit min] && [dict exists $limit max]} {
            set words "[dict get $limit min] to [dict get $limit max]"
        } elseif {[dict exists $limit min]} {
            set words "at least [dict get $limit min]"
        } elseif {[dict exists $limit max]} {
            set words "at most [dict get $limit max]"
        } else {
            set words none
        }
        set cells [list [dict get $row name] [string map {| \\|} [dict get $row about]] $words \
            [figure [dict get $row least]] [figure [dict get $row typical]] [figure [dict get $row greatest]] \
            [dict get $row unit] [dict get $row worst_at] [figure [dict get $row margin]] [dict get $row status]]
        append text "| [join $cells { | }] |\n"
    }

    # Schematics
    append text "\n## Schematics\n"
    foreach drawing $drawings {
        append text "\n### [dict get $drawing title]\n\n"
        append text "!\[[dict get $drawing title]\]([dict get $drawing file])\n\n"
        append text "The schematic [dict get $drawing source], exported by xschem with --svg.\n"
    }

    # Plots
    append text "\n## Plots\n"
    foreach plot $plots {
        append text "\n### [dict get $plot title]\n\n"
        append text "!\[[dict get $plot title]\]([dict get $plot file])\n\n"
        append text "[dict get $plot text] Source: [dict get $plot source].\n"
    }
    return $text
}

# A path as the reader of the datasheet knows it, from the project's root, and never one that
# depends on where the project was checked out
proc datasheet::shown {path root} {
    set parts [file split [file normalize $path]]
    set base [file split [file normalize $root]]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return [file tail $path]
}

proc datasheet::load {text} {
    if {[regexp {^([0-9.]+)([fpnu])$} $text -> value prefix]} {
        return "$value ${prefix}F"
    }
    return $text
}

# CHECK AGAINST THE COMMITTED COPY
# The extraction numbers the pieces of a net anew in every run, which moves the last digits of a
# simulation, so two runs of one design can differ past the figures' fourth digit. Words must
# match exactly, and two numbers agree within a thousandth of the largest number on their line.
proc datasheet::tokens {line} {
    return [regexp -all -inline {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|[^-+.0-9]+|[-+.]} $line]
}

# The problems of the line of fresh against the line of committed, each naming file and line
proc datasheet::line_problems {committed fresh where} {
    variable agreement
    set old [tokens $committed]
    set new [tokens $fresh]
    set scale 0.0
    foreach token $old {
        if {[string is double -strict $token]} {
            set scale [expr {max($scale, abs($token))}]
        }
    }
    if {[llength $old] != [llength $new]} {
        return [list "$where differs in its words"]
    }
    foreach a $old b $new {
        set numbers [expr {[string is double -strict $a] && [string is double -strict $b]}]
        if {!$numbers && $a ne $b} {
            return [list "$where differs in its words"]
        }
        if {$numbers && abs($a - $b) > $agreement * max($scale, abs($a), abs($b))} {
            return [list "$where gives $b where the committed copy gives $a"]
        }
    }
    return {}
}

# The problems of a fresh datasheet folder against the committed one: datasheet.md and plots/*.svg
proc datasheet::compare {committed fresh} {
    set problems {}
    set names {}
    foreach folder [list $committed $fresh] {
        if {![file isfile [file join $folder datasheet.md]]} {
            error "datasheet: [file join $folder datasheet.md] is missing"
        }
        lappend names [lsort [concat datasheet.md \
            [lmap path [glob -nocomplain -directory [file join $folder plots] *.svg] {file join plots [file tail $path]}]]]
    }
    lassign $names old_names new_names
    foreach name $old_names {
        if {$name ni $new_names} {lappend problems "$name is committed but was not built"}
    }
    foreach name $new_names {
        if {$name ni $old_names} {lappend problems "$name was built but is not committed"}
    }
    foreach name $old_names {
        if {$name ni $new_names} continue
        set old [split [contents [file join $committed $name]] \n]
        set new [split [contents [file join $fresh $name]] \n]
        if {[llength $old] != [llength $new]} {
            lappend problems "$name has [llength $new] lines where the committed copy has [llength $old]"
            continue
        }
        set index 0
        foreach a $old b $new {
            incr index
            lappend problems {*}[line_problems $a $b "$name line $index"]
        }
    }
    return $problems
}
