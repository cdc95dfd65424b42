# bin/startup with the bias solver's answer read from the file named first in argv

set channel [open [lindex $argv 0] r]
set solution [regsub -all -line {^\s*#.*$} [read $channel] ""]
close $channel
set argv [lrange $argv 1 end]
set argc [llength $argv]

# bin/startup sources lib/vtc.tcl itself, so the solver is replaced after each source that leaves
# one defined
proc replace_solver {solution args} {
    if {[namespace which -command ::vtc::solve] ne ""} {
        proc ::vtc::solve {inverter buffer supply corner} [list return $solution]
    }
}
trace add execution source leave [list replace_solver $solution]

source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] bin startup]
