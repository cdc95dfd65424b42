package provide fesgate::spec 1.0

namespace eval spec {
    variable keys {name kit supply band gain ratio tone load corners seed layout}
    variable processes {tt ff ss fs sf}
    variable temperatures {m20 27 85}
}

# READER
# Every refusal is one line that names the key and the file.
proc spec::read {path} {
    variable keys
    return [read_pairs $path spec $keys spec::check]
}

# A file that holds one dict of known keys, each value judged by checker, which returns the
# problem in words or nothing. Also serves sizing.tcl.
proc spec::read_pairs {path prefix keys checker} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$prefix: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # A line that starts with # is a comment only between pairs. Inside a braced value it is part
    # of the value, so that the value's own check sees it.
    set body {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[info complete $body] && ($trimmed eq "" || [string index $trimmed 0] eq "#")} continue
        append body $line \n
    }
    if {$body eq ""} {
        error "$prefix: $path is empty"
    }
    if {[catch {llength $body} count] || $count % 2 != 0} {
        error "$prefix: $path is not a list of key and value pairs"
    }

    set result [dict create]
    foreach {key value} $body {
        if {$key ni $keys} {
            error "$prefix: unknown key '$key' in $path"
        }
        if {[dict exists $result $key]} {
            error "$prefix: key '$key' given twice in $path"
        }
        set problem [string map {\n " "} [$checker $key $value]]
        if {$problem ne ""} {
            error "$prefix: key '$key' in $path $problem"
        }
        dict set result $key $value
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "$prefix: key '$key' is missing from $path"
        }
    }
    return $result
}

proc spec::number {value} {
    # Plain decimals only; a leading zero would make Tcl read the rest as octal
    if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs(double($value)) < 1e300}]
}

# Value with an engineering suffix, such as 1p, to a plain number
proc spec::scaled {value} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnumk])$} $value -> mantissa suffix]} {
        return ""
    }
    return [expr {$mantissa * $scale($suffix)}]
}

proc spec::check {key value} {
    variable processes
    variable temperatures
    switch -- $key {
        name {
            if {![regexp {^[a-z][a-z0-9_]*$} $value]} {return "is not a cell name of the form \[a-z\]\[a-z0-9_\]*"}
        }
        kit {
            if {![info exists ::env(PDK_ROOT)]} {return "cannot be checked, PDK_ROOT is not set"}
            if {![regexp {^[A-Za-z0-9_]+$} $value]} {return "is '$value', not the name of a kit folder"}
            if {![file isdirectory [file join $::env(PDK_ROOT) $value libs.tech]]} {
                return "names '$value', which is not installed under PDK_ROOT"
            }
        }
        supply {
            if {![number $value]} {return "is '$value', not a plain number of volts"}
            if {$value <= 0 || $value > 1.8} {return "is $value V, outside 0 to 1.8 V"}
        }
        band - gain {
            if {[catch {llength $value} count] || $count != 2 || ![number [lindex $value 0]] || ![number [lindex $value 1]]} {
                return "is '$value', not two numbers"
            }
            lassign $value low high
            if {$low >= $high} {return "has its lower value $low not below its upper value $high"}
            if {$key eq "band" && $low <= 0} {return "starts at $low Hz, not above 0"}
        }
        ratio {
            if {![number $value] || $value <= 0} {return "is '$value', not a positive number"}
        }
        tone {
            if {![number $value] || $value <= 0} {return "is '$value', not a positive number of Hz"}
        }
        load {
            set farads [scaled $value]
            if {$farads eq ""} {return "is '$value', not a capacitance with its unit prefix, such as 1p"}
            if {$farads <= 0 || $farads > 1e-9} {return "is $value, outside 0 to 1n"}
        }
        corners {
            if {[catch {llength $value} count]} {return "is '$value', not a list of corners"}
            if {$count == 0} {return "is empty"}
            if {[llength [lsort -unique $value]] != $count} {return "names a corner twice"}
            foreach corner $value {
                if {![regexp {^([a-z]+)_([a-z0-9]+)$} $corner -> process temperature]} {
                    return "holds '$corner', not of the form <process>_<temperature>"
                }
                if {$process ni $processes} {return "holds '$corner', whose process '$process' is not one of $processes"}
                if {$temperature ni $temperatures} {return "holds '$corner', whose temperature '$temperature' is not one of $temperatures"}
            }
        }
        seed {
            # Tcl reads a leading zero as octal, so whole numbers are plain decimal digits here
            if {![regexp {^(0|[1-9][0-9]{0,8})$} $value]} {return "is '$value', not a whole number"}
        }
        layout {
            if {$value ni {0 1}} {return "is '$value', not 0 or 1"}
        }
    }
    return ""
}

proc spec::corner_temperature {corner} {
    set temperature [lindex [split $corner _] 1]
    return [string map {m -} $temperature]
}
