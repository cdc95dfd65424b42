package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib layout.tcl]

proc plain_dict {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [regsub -all -line {^#.*$} $text ""]
}

# The sizing reader would refuse these sizes first, so they go straight to the generator.
test layout-1.1 {the generator refuses a width just below 0.42 um} -body {
    set sizes [plain_dict [file join $root tests cases sizing_narrow_width.tcl]]
    layout::build $root $sizes pfga_spike [file join $root build test layout_narrow]
} -returnCodes error -match glob -result "*xmn1 width 0.41 um is below the lvt minimum of 0.42 um*"

test layout-1.2 {the design's sizes give both cells as GDS and the top cell as LEF} -body {
    set sizes [plain_dict [file join $root designs pfga_spike sizing.tcl]]
    set folder [file join $root build test layout_design]
    layout::build $root $sizes pfga_spike $folder
    lmap file {pfga_core.gds pfga_spike.gds pfga_spike.lef} {
        expr {[file size [file join $folder $file]] > 1000}
    }
} -result {1 1 1}

test layout-1.3 {the LEF gives vdd and vss as supply pins and the rest as signals} -body {
    set channel [open [file join $root build test layout_design pfga_spike.lef] r]
    set text [read $channel]
    close $channel
    lmap pin {inp out vb vdd vss} {
        lindex [regexp -inline [format {PIN %s\s+DIRECTION INOUT ;\s+USE (\w+) ;} $pin] $text] 1
    }
} -result {SIGNAL SIGNAL SIGNAL POWER GROUND}

# FAULT PATCHES
test layout-2.1 {every planted fault still applies to the sources} -body {
    set refused {}
    foreach patch [glob -directory [file join $root tests faults] *.patch] {
        if {[catch {exec patch -p1 --dry-run -d $root -i $patch} output]} {
            lappend refused [file tail $patch]
        }
    }
    set refused
} -result {}

cleanupTests
