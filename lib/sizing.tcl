package provide fesgate::sizing 1.0

namespace eval sizing {
    variable devices {mn1 mp1 mn2 mp2 mn3}
    variable min_w 0.42
    variable min_l 0.35
}

# KEYS AND THEIR CHECKS
proc sizing::keys {} {
    variable devices
    set keys {}
    foreach device $devices {
        lappend keys ${device}_w ${device}_l
    }
    lappend keys vb cap_w cap_l cin_units cf_units
    return $keys
}

proc sizing::check_value {key value} {
    variable min_w
    variable min_l
    if {[regexp {_units$} $key]} {
        if {![regexp {^[1-9][0-9]{0,5}$} $value]} {return "is not a whole number of at least 1"}
        return ""
    }
    set unit [expr {$key eq "vb" ? "V" : "um"}]
    if {![string is double -strict $value]} {return "is not a number in $unit"}
    switch -glob -- $key {
        cap_* {
            if {$value < 2.0 || $value > 30.0} {return "is outside the MIM range 2 to 30 um"}
        }
        *_w {
            if {$value < $min_w} {return "is below the lvt minimum width of $min_w um"}
        }
        *_l {
            if {$value < $min_l} {return "is below the lvt minimum length of $min_l um"}
        }
        vb {
            if {$value < 0.0 || $value > 1.2} {return "is outside 0 to 1.2 V"}
        }
    }
    return ""
}

# READER
# Every problem is one line naming the key and the file, and nothing is written by the caller.
proc sizing::read {path} {
    if {![file readable $path]} {
        error "sizing: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set body {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        append body $line \n
    }
    if {[catch {llength $body} count] || $count % 2 != 0} {
        error "sizing: $path is not a list of key and value pairs"
    }

    set known [keys]
    set result [dict create]
    foreach {key value} $body {
        if {$key ni $known} {
            error "sizing: unknown key '$key' in $path"
        }
        if {[dict exists $result $key]} {
            error "sizing: key '$key' given twice in $path"
        }
        set problem [check_value $key $value]
        if {$problem ne ""} {
            error "sizing: key '$key' in $path $problem ('$value')"
        }
        dict set result $key $value
    }
    foreach key $known {
        if {![dict exists $result $key]} {
            error "sizing: key '$key' is missing from $path"
        }
    }
    return $result
}

# DERIVED VALUES
proc sizing::unit_cap_ff {sizes} {
    # sky130_fd_pr__cap_mim_m3_1 at the nominal corner, 2 fF/um2 on the drawn size grown by 0.15 um
    set w [expr {[dict get $sizes cap_w] + 0.15}]
    set l [expr {[dict get $sizes cap_l] + 0.15}]
    return [expr {2.0 * $w * $l}]
}

# REPORT
# Replaces the section of sizing.md that starts with the heading, or appends it, and keeps the
# hand-written parts around it.
proc sizing::write_section {path heading body} {
    set text ""
    if {[file exists $path]} {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
    }
    set section "$heading\n\n$body"
    set start [string first "$heading\n" $text]
    if {$start < 0} {
        set text "[string trimright $text]\n\n$section"
    } else {
        set rest [string range $text [expr {$start + [string length $heading]}] end]
        if {[regexp -indices {\n## } $rest match]} {
            set after [string range $rest [lindex $match 0] end]
        } else {
            set after ""
        }
        set text "[string range $text 0 [expr {$start - 1}]]$section[string trimright $after]"
    }
    set channel [open $path w]
    puts $channel [string trimright $text]
    close $channel
}
