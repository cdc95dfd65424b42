package provide fesgate::layout 1.0

namespace eval layout {}

# Draws pfga_core and the top cell in Magic from the sizes and writes both as GDS, and the top cell
# as LEF, under folder.
# The Magic scripts live in layout/; this writes the small run script that feeds them.
proc layout::build {root sizes name folder} {
    set run [file join $folder layout]
    file delete -force $run
    file mkdir $run
    set script [file join $run run.tcl]
    set channel [open $script w]
    puts $channel "set sizes [list $sizes]"
    foreach part {lib core top} {
        puts $channel "source [list [file join $root layout $part.tcl]]"
    }
    puts $channel [string map [list @NAME@ $name @FOLDER@ [file normalize $folder]] {
snap internal
if {[catch {
    load pfga_core -silent
    set core [core::draw $sizes]
    save pfga_core
    load @NAME@ -silent
    top::draw $sizes $core
    save @NAME@
    writeall force
    load pfga_core
    gds write @FOLDER@/pfga_core.gds
    load @NAME@
    gds write @FOLDER@/@NAME@.gds
    lef write @FOLDER@/@NAME@.lef
    file copy -force @NAME@.mag @FOLDER@/@NAME@.mag
} message]} {
    puts "LAYOUT ERROR: $message"
}
quit -noprompt
}]
    close $channel

    foreach file [list pfga_core.gds $name.gds $name.lef] {
        file delete -force [file join $folder $file]
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $run
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile run.tcl 2>@1} output]
    cd $here
    set logfile [open [file join $run magic.log] w]
    puts $logfile $output
    close $logfile
    if {[regexp -line {^LAYOUT ERROR: (.*)$} $output -> message]} {
        error "layout: $message"
    }
    if {$failed} {
        error "layout: magic failed, see [file join $run magic.log]"
    }
    foreach file [list pfga_core.gds $name.gds $name.lef] {
        if {![file exists [file join $folder $file]]} {
            error "layout: magic wrote no [file join $folder $file], see [file join $run magic.log]"
        }
    }

    # MN2's p-well junction, which Magic does not extract, measured for every testbench
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    set include [file join $folder ${name}_pw2dn.spice]
    if {[catch {exec $python [file join $root layout pwell.py] [file join $folder $name.gds] \
            --top $name --out $include 2>@1} output]} {
        error "layout: the p-well measurement failed: [string trim [regsub {child process exited abnormally} $output {}]]"
    }
}
