package provide fesgate::sim 1.0

namespace eval sim {
    variable gmin 1e-18     ;# S, as in signoff/pfga_spike.toml; a test holds the two equal
    variable figure_line {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$}
    variable error_line {(?i)(^|\s)error\y|\yfatal\y|\ymeas(ure)?\y.*\yfail|\yfail.*\ymeas(ure)?\y|could not find|singular matrix|timestep too small|no such (vector|file)|is not a valid .* line}
}

proc sim::kit_lib {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "sim: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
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
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=$seed\nset numdgt=10"
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    return [file join $folder deck.sp]
}

proc sim::command {} {
    return [list ngspice -b deck.sp]
}

# OUTPUT
# Reads name = number lines only. Each problem is an error that names the deck.
proc sim::parse {deck text status expected} {
    variable figure_line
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

# One run in the foreground
proc sim::run {folder deck seed expected} {
    set path [prepare $folder $deck $seed]
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}[command] 2>ngspice.err} text options]
    cd $here
    return [finish $path $text $failed $options $expected]
}
