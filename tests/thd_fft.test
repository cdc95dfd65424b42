package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pi [expr {acos(-1)}]

set scratch [file join $root build test thd_fft]
file delete -force $scratch
configure -tmpdir $scratch

# SYNTHETIC WAVEFORMS
# The rows follow ngspice wrdata with wr_singlescale and wr_vecnames: a leading space, then
# every field as "% .10e" and a trailing space. Harmonics are given as a dict of order and
# fraction of the fundamental, each with its own phase.
proc write_wave {folder args} {
    global pi
    set options [dict merge {
        harmonics {2 0.01 3 0.005} rows 4000 points 400 tone 1000 fundamental 0.05 offset 0.6
    } $args]
    set tone [dict get $options tone]
    set fundamental [dict get $options fundamental]
    set step [expr {1.0 / ($tone * [dict get $options points])}]
    set lines [list [format " %-17s %-17s %-17s" time wave source]]
    for {set i 0} {$i < [dict get $options rows]} {incr i} {
        set time [expr {0.02 + $i * $step}]
        set angle [expr {2 * $pi * $tone * $time}]
        set wave [expr {[dict get $options offset] + $fundamental * sin($angle + 0.3)}]
        dict for {order fraction} [dict get $options harmonics] {
            set wave [expr {$wave + $fraction * $fundamental * sin($order * $angle + 0.7 * $order)}]
        }
        set source [expr {1e-3 * sin($angle)}]
        lappend lines [format "% .10e % .10e % .10e " $time $wave $source]
    }
    write_file [file join $folder thd_wave.txt] [join $lines \n]\n
}

proc write_log {folder {thd 1.1180339887e+00}} {
    write_file [file join $folder run.log] [join [list \
        "No. of Data Rows : 4000" \
        "gain_db = 1.8052426151e+01" \
        "vout_pp_mv = 1.0272364576e+02" \
        "thd_pct = [format %.10e $thd]" \
        "Note: Simulation executed from .control section "] \n]\n
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc case {name args} {
    set folder [makeDirectory $name]
    write_wave $folder {*}$args
    write_log $folder
    return $folder
}

# Line numbers count the header as line 1.
proc replace_line {path number text} {
    set lines [split [read_file $path] \n]
    lset lines [expr {$number - 1}] $text
    write_file $path [join $lines \n]
}

set reference [case reference]

# RUNNING THE SCRIPT
proc run {args} {
    global root
    lassign [chan pipe] output_reader output_writer
    lassign [chan pipe] error_reader error_writer
    set status 0
    set here [pwd]
    cd $root
    try {
        exec python3 checks/thd_fft.py {*}$args >@ $output_writer 2>@ $error_writer
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
        close $output_writer
        close $error_writer
    }
    set output [read $output_reader]
    set errors [read $error_reader]
    close $output_reader
    close $error_reader
    return [list $status $output $errors]
}

proc figures {folder {tone 1000}} {
    lassign [run --tone $tone --folder $folder] status output errors
    if {$status != 0 || $errors ne ""} {
        error "thd_fft.py exited with $status: $errors"
    }
    set figures [dict create]
    foreach line [split [string trimright $output \n] \n] {
        if {![regexp {^(thd_fft_pct|thd_delta_pct) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "thd_fft.py printed '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc thd {folder {tone 1000}} {
    return [dict get [figures $folder $tone] thd_fft_pct]
}

proc near {value expected {tolerance 1e-4}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# A refusal is exit status 1, nothing on stdout and one line on stderr that names the file and
# matches the pattern. Anything else is returned whole so that a failed test shows it.
proc refused {file pattern args} {
    set result [run {*}$args]
    lassign $result status output errors
    set errors [string trimright $errors \n]
    if {$status == 1 && $output eq "" && [llength [split $errors \n]] == 1
            && [string first $file $errors] >= 0 && [string match $pattern $errors]} {
        return 1
    }
    return $result
}

# HARMONICS BY HAND
test thd_fft-1.1 {1 % second and 0.5 % third give 1.118 %} -setup {
    set folder [case second_larger harmonics {2 0.01 3 0.005}]
} -body {
    set value [thd $folder]
    list [near $value [expr {100 * sqrt(0.01 ** 2 + 0.005 ** 2)}]] [near $value 1.11803]
} -result {1 1}

test thd_fft-1.2 {the script prints exactly the two figures} -body {
    lindex [run --tone 1000 --folder $reference] 1
} -match regexp -result {^thd_fft_pct = \S+\nthd_delta_pct = \S+\n$}

test thd_fft-2.1 {0.5 % second and 1 % third give 1.118 % as well} -setup {
    set folder [case third_larger harmonics {2 0.005 3 0.01}]
} -body {
    set value [thd $folder]
    list [near $value [expr {100 * sqrt(0.005 ** 2 + 0.01 ** 2)}]] [near $value 1.11803]
} -result {1 1}

test thd_fft-3.1 {2 % second alone gives 2 %} -setup {
    set folder [case second_alone harmonics {2 0.02}]
} -body {
    near [thd $folder] 2.0
} -result 1

test thd_fft-3.2 {2 % third alone gives 2 %} -setup {
    set folder [case third_alone harmonics {3 0.02}]
} -body {
    near [thd $folder] 2.0
} -result 1

test thd_fft-3.3 {3 % fourth alone is not counted} -setup {
    set folder [case fourth_alone harmonics {4 0.03}]
} -body {
    near [thd $folder] 0.0
} -result 1

test thd_fft-3.4 {2 % second, 1 % third and 3 % fourth give 2.236 %} -setup {
    set folder [case three_harmonics harmonics {2 0.02 3 0.01 4 0.03}]
} -body {
    near [thd $folder] [expr {100 * sqrt(0.02 ** 2 + 0.01 ** 2)}]
} -result 1

test thd_fft-3.5 {7 points a cycle keep the third harmonic below Nyquist} -setup {
    set folder [case seven_points points 7 rows 70]
} -body {
    near [thd $folder] 1.11803
} -result 1

test thd_fft-3.6 {the folder defaults to SIGNOFF_DIR} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $reference
    try {
        lassign [run --tone 1000] status output
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    list $status [regexp {^thd_fft_pct = 1\.1180} $output]
} -result {0 1}

# DIFFERENCE FROM THE TESTBENCH
test thd_fft-4.1 {thd_delta_pct for a testbench figure above the FFT figure} -setup {
    set folder [case delta_above]
    write_log $folder 1.5
} -body {
    set figures [figures $folder]
    set value [dict get $figures thd_fft_pct]
    list [expr {$value < 1.5}] \
        [near [dict get $figures thd_delta_pct] [expr {abs($value - 1.5)}] 1e-8]
} -result {1 1}

test thd_fft-4.2 {thd_delta_pct for a testbench figure below the FFT figure} -setup {
    set folder [case delta_below]
    write_log $folder 0.7
} -body {
    set figures [figures $folder]
    set value [dict get $figures thd_fft_pct]
    list [expr {$value > 0.7}] \
        [near [dict get $figures thd_delta_pct] [expr {abs($value - 0.7)}] 1e-8]
} -result {1 1}

# WHOLE CYCLES
test thd_fft-5.1 {3999 rows of the 400-point grid are not whole cycles} -setup {
    set folder [case one_short rows 3999]
} -body {
    refused thd_wave.txt "*9.9975 cycles*not a whole number" --tone 1000 --folder $folder
} -result 1

test thd_fft-5.2 {4000 rows of the 400-point grid are whole cycles} -setup {
    set folder [case exactly_whole rows 4000]
} -body {
    near [thd $folder] 1.11803
} -result 1

test thd_fft-5.3 {10.5 cycles are not whole cycles} -setup {
    set folder [case half_cycle rows 4200]
} -body {
    refused thd_wave.txt "*10.5 cycles*not a whole number" --tone 1000 --folder $folder
} -result 1

test thd_fft-5.4 {a window of 1 cycle is too short} -setup {
    set folder [case one_cycle rows 400]
} -body {
    refused thd_wave.txt "*1 cycles*fewer than 2" --tone 1000 --folder $folder
} -result 1

test thd_fft-5.5 {6 points a cycle put the third harmonic at Nyquist} -setup {
    set folder [case six_points points 6 rows 60]
} -body {
    refused thd_wave.txt "*harmonic 3 at or above Nyquist" --tone 1000 --folder $folder
} -result 1

# BAD INPUT
test thd_fft-6.1 {a missing thd_wave.txt is refused} -setup {
    set folder [makeDirectory no_wave]
    write_log $folder
} -body {
    refused thd_wave.txt "*cannot be read*" --tone 1000 --folder $folder
} -result 1

test thd_fft-6.2 {a missing run.log is refused} -setup {
    set folder [case no_log]
    file delete [file join $folder run.log]
} -body {
    refused run.log "*cannot be read*" --tone 1000 --folder $folder
} -result 1

test thd_fft-6.3 {a word in a number field is refused} -setup {
    set folder [case garbled_row]
    replace_line [file join $folder thd_wave.txt] 101 \
        " 2.0247500000e-02  wave              1.0095381185e-04 "
} -body {
    refused thd_wave.txt "*line 101 holds 'wave', which is not a number" \
        --tone 1000 --folder $folder
} -result 1

test thd_fft-6.4 {a row with a missing field is refused} -setup {
    set folder [case short_row]
    replace_line [file join $folder thd_wave.txt] 101 " 2.0247500000e-02  5.8791358803e-01 "
} -body {
    refused thd_wave.txt "*line 101 has 2 fields, not 3" --tone 1000 --folder $folder
} -result 1

test thd_fft-6.5 {a nan field is refused} -setup {
    set folder [case nan_field]
    replace_line [file join $folder thd_wave.txt] 101 \
        " 2.0247500000e-02  nan               1.0095381185e-04 "
} -body {
    refused thd_wave.txt "*line 101 holds 'nan', which is not finite" --tone 1000 --folder $folder
} -result 1

test thd_fft-6.6 {a wrong header is refused} -setup {
    set folder [case wrong_header]
    replace_line [file join $folder thd_wave.txt] 1 [format " %-17s %-17s %-17s" time out source]
} -body {
    refused thd_wave.txt "*header is 'time out source'*" --tone 1000 --folder $folder
} -result 1

test thd_fft-6.7 {an empty thd_wave.txt is refused} -setup {
    set folder [case empty_wave]
    write_file [file join $folder thd_wave.txt] ""
} -body {
    refused thd_wave.txt "*is empty" --tone 1000 --folder $folder
} -result 1

test thd_fft-6.8 {one time shifted by 1 % of the step is refused} -setup {
    set folder [case shifted_time]
    set path [file join $folder thd_wave.txt]
    lassign [lindex [split [read_file $path] \n] 100] time wave source
    set time [expr {$time + 0.01 * 2.5e-6}]
    replace_line $path 101 [format "% .10e % .10e % .10e " $time $wave $source]
} -body {
    refused thd_wave.txt "*time grid is not uniform*" --tone 1000 --folder $folder
} -result 1

test thd_fft-6.9 {a run.log without a thd_pct line is refused} -setup {
    set folder [case no_thd_line]
    write_file [file join $folder run.log] "gain_db = 1.8052426151e+01\n"
} -body {
    refused run.log "*holds no thd_pct line" --tone 1000 --folder $folder
} -result 1

test thd_fft-6.10 {a run.log with two thd_pct lines is refused} -setup {
    set folder [case two_thd_lines]
    set log [file join $folder run.log]
    write_file $log "[read_file $log]thd_pct = 1.1180339887e+00\n"
} -body {
    refused run.log "*holds 2 thd_pct lines, not one" --tone 1000 --folder $folder
} -result 1

test thd_fft-6.11 {a garbled thd_pct line is refused} -setup {
    set folder [case garbled_thd_line]
    write_file [file join $folder run.log] "thd_pct = -nan\n"
} -body {
    refused run.log "*garbled thd_pct line 'thd_pct = -nan'" --tone 1000 --folder $folder
} -result 1

test thd_fft-6.12 {a flat wave has no fundamental} -setup {
    set folder [case flat_wave fundamental 0.0]
} -body {
    refused thd_wave.txt "*fundamental amplitude * is zero or not finite" \
        --tone 1000 --folder $folder
} -result 1

test thd_fft-6.13 {a missing --tone is refused} -body {
    refused --tone "*--tone*" --folder $reference
} -result 1

test thd_fft-6.14 {a --tone that is not a positive number is refused} -body {
    lmap tone {0 -1000 1k nan} {refused --tone "*--tone*" --tone $tone --folder $reference}
} -result {1 1 1 1}

test thd_fft-6.15 {no --folder and no SIGNOFF_DIR is refused} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {
        refused SIGNOFF_DIR "*no folder*" --tone 1000
    } finally {
        array set ::env $saved
    }
} -result 1

# TONE AGAINST THE FILE
# 1100 Hz over the 10 ms window is exactly 11 cycles, so the window check alone passes it and
# the source peak at 10 cycles is what refuses it.
test thd_fft-7.1 {a tone of 1100 Hz on the 1 kHz file is refused} -body {
    refused thd_wave.txt "*source peaks at 10 cycles*1100 Hz puts the fundamental at 11" \
        --tone 1100 --folder $reference
} -result 1

test thd_fft-7.2 {a tone of 1050 Hz on the 1 kHz file is not whole cycles} -body {
    refused thd_wave.txt "*10.5 cycles of 1050 Hz, not a whole number" \
        --tone 1050 --folder $reference
} -result 1

test thd_fft-7.3 {a tone of 500 Hz on the 1 kHz file is refused} -body {
    refused thd_wave.txt "*source peaks at 10 cycles*500 Hz puts the fundamental at 5" \
        --tone 500 --folder $reference
} -result 1

cleanupTests
