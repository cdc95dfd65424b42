package provide fesgate::sim 1.0

namespace eval sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable gmin 1e-18     ;# S, as in signoff/pfga_spike.toml; a test holds the two equal
    variable figure_line {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$}
    # A whole vector on one line, from `echo vector NAME = $&VECTOR`, gives NAME_0, NAME_1 and on.
    # ngspice interprets a loop line by line, and a loop that echoes each point of a sweep took two
    # thirds of step 2's run, where one echo of the vector prints the same digits at once.
    variable vector_line {^vector ([A-Za-z_][A-Za-z0-9_.]*) = (.*)$}
    variable error_line {(?i)(^|\s)error\y|\yfatal\y|\ymeas(ure)?\y.*\yfail|\yfail.*\ymeas(ure)?\y|could not find|singular matrix|timestep too small|no such (vector|file)|is not a valid .* line}
}

proc sim::kit_lib {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "sim: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# MODEL LINES
# The .param and .include lines of one section of the kit's library, read from it at each call,
# with the MIM capacitors at cap (nom, low or high). A .lib line makes ngspice parse every section
# of the library, about 4 s a run, where these lines load in a fraction of a second.
proc sim::model_lines {section {cap nom}} {
    if {$cap ni {nom low high}} {
        error "sim: capacitor corner '$cap' is not nom, low or high"
    }
    set path [kit_lib]
    if {[catch {open $path r} channel]} {
        error "sim: cannot read the kit's library $path"
    }
    set text [::read $channel]
    close $channel
    if {![regexp -line -indices "^\\.lib\\s+$section\\s*\$" $text start]} {
        error "sim: $path has no section $section"
    }
    if {![regexp -line -indices -start [lindex $start 1] "^\\.endl\\s+$section\\s*\$" $text end]} {
        error "sim: section $section of $path is never closed"
    }
    set body [string range $text [expr {[lindex $start 1] + 1}] [expr {[lindex $end 0] - 1}]]
    if {$cap ne "nom"} {
        if {[string first parameters_cap_nom.spice $body] < 0} {
            error "sim: section $section of $path does not include parameters_cap_nom.spice"
        }
        set body [string map [list parameters_cap_nom.spice parameters_cap_$cap.spice] $body]
    }
    set folder [file dirname $path]
    set lines ""
    foreach line [split $body \n] {
        if {[regexp {^\s*(\*|$)} $line]} continue
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> file]} {
            append lines ".include \"[file join $folder $file]\"\n"
        } elseif {[regexp -nocase {^\.param\s} $line]} {
            append lines $line\n
        } else {
            error "sim: section $section of $path holds '[string trim $line]', which is neither .param nor .include"
        }
    }
    return $lines
}

# Corner name to its model section and temperature, tt_m20 to {tt -20}
proc sim::corner {name} {
    if {![regexp {^(tt|ff|ss|fs|sf)_(m?)([0-9]+)$} $name -> process minus degrees]} {
        error "sim: '$name' is not a corner of the form <process>_<temperature>"
    }
    scan $degrees %d degrees
    return [list $process [expr {$minus eq "m" ? -$degrees : $degrees}]]
}

# DECK FOLDER
# One folder a run, with its own .spiceinit: one thread, the spec's seed, and the kit's
# compatibility mode for nf against W.
proc sim::prepare {folder deck seed} {
    if {![string is integer -strict $seed]} {
        error "sim: seed '$seed' is not a whole number"
    }
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [init_text $seed]
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    return [file join $folder deck.sp]
}

proc sim::init_text {seed} {
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=$seed\nset numdgt=10\n"
}

proc sim::command {} {
    return [list ngspice -b deck.sp]
}

# OUTPUT
# Reads name = number lines only. Each problem is an error that names the deck.
proc sim::parse {deck text status expected} {
    variable figure_line
    variable vector_line
    variable error_line
    if {$status != 0} {
        error "sim: ngspice exited with $status on $deck"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        # The title is the deck's own text, so a title such as "offset error" is no error
        if {[string match "Circuit: *" $line]} continue
        if {[regexp -- $error_line $line]} {
            error "sim: ngspice reports '[string trim $line]' on $deck"
        }
        if {[regexp -- $vector_line $line -> name values]} {
            set values [regexp -all -inline {\S+} $values]
            if {[llength $values] == 0} {
                error "sim: vector $name has no values on $deck"
            }
            set k 0
            foreach value $values {
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    error "sim: garbled value '$value' at point $k of vector $name on $deck"
                }
                dict set figures ${name}_$k $value
                incr k
            }
            continue
        }
        if {[regexp -- $figure_line $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "sim: garbled figure '[string trim $line]' on $deck"
            }
            dict set figures $name $value
        }
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "sim: figure $name is missing from the output of $deck"
        }
    }
    return $figures
}

# Keeps ngspice's output beside the deck and reads it, standard error after standard output.
# ngspice writes its notes (gmin stepping) to standard error unbuffered, so joined in one pipe
# they can land inside a figure line. options are those of the catch around the run, so that
# the exit status is taken from them.
proc sim::finish {path text failed options expected} {
    set code 0
    if {$failed} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {set code 1}
    }
    set errors [file join [file dirname $path] ngspice.err]
    if {![file exists $errors]} {
        error "sim: ngspice left no standard error file beside $path"
    }
    set channel [open $errors r]
    append text \n [::read $channel]
    close $channel
    set channel [open [file join [file dirname $path] ngspice.out] w]
    puts -nonewline $channel $text
    close $channel
    return [parse $path $text $code $expected]
}

# One run in the foreground, or its kept copy
proc sim::run {folder deck seed expected} {
    set path [prepare $folder $deck $seed]
    set digest [digest $folder $deck $seed]
    if {[restore $digest $folder text]} {
        return [finish $path $text 0 {} $expected]
    }
    counted run
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}[command] 2>ngspice.err} text options]
    cd $here
    set figures [finish $path $text $failed $options $expected]
    keep $digest $folder $text
    return $figures
}

# KEPT RUNS
# Where store names a folder, a run whose deck, included files, seed and ngspice are unchanged is
# read back from there instead of run again. The deck and every file that it includes, at any
# depth, go into the digest. The project's own root is written as @ROOT@ in both, so that a copy
# of the project with its build/ (a planted fault) finds the runs of the original.
namespace eval sim {
    variable store ""                   ;# folder of kept runs, empty for none
    variable ngspice_version ""         ;# what ngspice -v prints, read once
    variable kit_files [dict create]    ;# path outside the root to {mtime size digest includes}
    variable counts [dict create run 0 kept 0 command 0]
    if {[info exists ::env(FESGATE_RUNS)]} {
        set store $::env(FESGATE_RUNS)
    }
}

proc sim::counted {what} {
    variable counts
    dict incr counts $what
}

proc sim::version {} {
    variable ngspice_version
    if {$ngspice_version eq ""} {
        if {[catch {exec ngspice -v 2>@1} text] || ![regexp {ngspice-[0-9]} $text]} {
            error "sim: cannot read the version of ngspice: $text"
        }
        set ngspice_version [string trim $text]
    }
    return $ngspice_version
}

proc sim::sha256 {text} {
    return [lindex [exec sha256sum << $text] 0]
}

# The text with the path of every file that it includes written as @FILEn@, n being the file's
# place in queue, where a file first met is added. A .lib line with a path and a section includes
# the file; one with a section alone opens that section. The root is written as @ROOT@.
proc sim::keyed_text {text folder indicesname queuename} {
    variable root
    upvar 1 $indicesname indices $queuename queue
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.(include|inc|lib)\s+)("[^"]*"|'[^']*'|[^\s"']+)(.*)$} $line -> head kind name tail]
                && !([string equal -nocase $kind lib] && [string trim $tail] eq "")} {
            set path [file normalize [file join $folder [string trim $name {"'}]]]
            if {![dict exists $indices $path]} {
                dict set indices $path [llength $queue]
                lappend queue $path
            }
            set line "$head@FILE[dict get $indices $path]@$tail"
        }
        lappend lines $line
    }
    return [string map [list $root @ROOT@] [join $lines \n]]
}

# The text that stands for one file in the digest: inside the root its lines other than comments as
# keyed_text writes them, and outside it (the kit) its digest, read once a process, with the places of the files that
# it includes. Paths are left out, so that two runs whose files hold the same text share a key.
proc sim::file_entry {path indicesname queuename} {
    variable root
    variable kit_files
    upvar 1 $indicesname indices $queuename queue
    if {![file isfile $path]} {
        return missing
    }
    if {[string first $root/ $path] == 0} {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
        # Comment lines of an included file do nothing, and signoff names the bench in the netlist's first
        set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*\*}] \n]
        return "text\n[keyed_text $text [file dirname $path] indices queue]"
    }
    file stat $path status
    if {![dict exists $kit_files $path] ||
            [lrange [dict get $kit_files $path] 0 1] ne [list $status(mtime) $status(size)]} {
        set channel [open $path r]
        set found {}
        set ignored {}
        keyed_text [::read $channel] [file dirname $path] ignored found
        close $channel
        dict set kit_files $path [list $status(mtime) $status(size) [lindex [exec sha256sum $path] 0] $found]
    }
    lassign [dict get $kit_files $path] - - digest found
    set places {}
    foreach included $found {
        if {![dict exists $indices $included]} {
            dict set indices $included [llength $queue]
            lappend queue $included
        }
        lappend places [dict get $indices $included]
    }
    return "kit $digest $places"
}

# The digest of a run, or "" where no store is set
proc sim::digest {folder deck seed} {
    variable store
    if {$store eq ""} {
        return ""
    }
    set indices [dict create]
    set queue {}
    set key "[version]\n[init_text $seed]deck\n[keyed_text $deck [file normalize $folder] indices queue]\n"
    for {set k 0} {$k < [llength $queue]} {incr k} {
        append key "file $k [file_entry [lindex $queue $k] indices queue]\n"
    }
    return [sha256 $key]
}

# Copies a kept run's outputs into folder and sets the variable named text to its standard output.
# A run whose list of outputs is missing, or whose outputs differ from that list in size or digest,
# is not read, and the caller runs it again.
proc sim::restore {digest folder textname} {
    variable store
    upvar 1 $textname text
    if {$digest eq ""} {
        return 0
    }
    set kept [file join $store $digest]
    set listing [file join $kept outputs]
    if {![file isfile $listing]} {
        return 0
    }
    set channel [open $listing r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel
    set names {}
    foreach line $lines {
        if {![regexp {^(stdout|files/[^/\s]+) ([0-9]+) ([0-9a-f]{64})$} $line -> name size sum]} {
            return 0
        }
        set path [file join $kept $name]
        if {![file isfile $path] || [file size $path] != $size} {
            return 0
        }
        lappend names $name $sum
    }
    if {[llength $names] == 0 || ![dict exists $names stdout]} {
        return 0
    }
    set sums [exec sha256sum {*}[lmap {name sum} $names {file join $kept $name}]]
    foreach {name sum} $names line [split [string trim $sums] \n] {
        if {[lindex $line 0] ne $sum} {
            return 0
        }
    }
    foreach {name sum} $names {
        if {$name ne "stdout"} {
            file copy -force [file join $kept $name] [file join $folder [file tail $name]]
        }
    }
    set channel [open [file join $kept stdout] r]
    set text [::read $channel]
    close $channel
    counted kept
    return 1
}

# Keeps the outputs of a good run: its standard output and every file that the run left beside
# the deck. The list of outputs is written last, and the folder is renamed into place, so that a
# run cut short leaves nothing that restore would read.
proc sim::keep {digest folder text} {
    variable store
    if {$digest eq "" || [file exists [file join $store $digest]]} {
        return
    }
    set partial [file join $store $digest.[pid].partial]
    file delete -force $partial
    file mkdir $partial
    set channel [open [file join $partial stdout] w]
    puts -nonewline $channel $text
    close $channel
    set names stdout
    file mkdir [file join $partial files]
    foreach path [concat [glob -nocomplain -directory $folder -types f *] \
            [glob -nocomplain -directory $folder -types {f hidden} *]] {
        set name [file tail $path]
        if {$name in {deck.sp .spiceinit ngspice.out}} continue
        file copy -force $path [file join $partial files $name]
        lappend names files/$name
    }
    set lines {}
    foreach name $names {
        set path [file join $partial $name]
        lappend lines "$name [file size $path] [lindex [exec sha256sum $path] 0]"
    }
    set channel [open [file join $partial outputs] w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {file rename $partial [file join $store $digest]}]} {
        file delete -force $partial
    }
}
