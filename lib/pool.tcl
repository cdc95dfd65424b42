package provide fesgate::pool 1.0

namespace eval pool {
    variable running 0
    variable queue {}
    variable results {}
}

proc pool::workers {} {
    global env
    if {[info exists env(FESGATE_JOBS)]} {
        set count $env(FESGATE_JOBS)
        if {![regexp {^[1-9][0-9]{0,3}$} $count]} {
            error "pool: FESGATE_JOBS is '$count', not a whole number of at least 1"
        }
        return $count
    }
    # nproc gives OMP_NUM_THREADS where that is set, and signoff sets it to 1 for the builds it runs.
    # The pool counts processes of one thread each, so it asks nproc for the cores alone.
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] ||
        ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Runs every job, each {key folder deck seed expected}, with at most count ngspice processes at
# once, and returns a dict from key to figures. All failures are raised together at the end.
# Where runs are kept (sim::store), a job whose run equals an earlier job's waits for a second
# round and reads that run back, so that the same deck never runs twice.
proc pool::run {jobs {count ""}} {
    set first {}
    set again {}
    set digests {}
    foreach job $jobs {
        lassign $job key folder deck seed expected
        set digest [sim::digest $folder $deck $seed]
        set job [list $key $folder $deck $seed $expected $digest]
        if {$digest ne "" && $digest in $digests} {
            lappend again $job
        } else {
            lappend first $job
            lappend digests $digest
        }
    }
    set figures [drive $first $count pool::start]
    if {[llength $again] > 0} {
        set figures [dict merge $figures [drive $again $count pool::start]]
    }
    return $figures
}

# Starts every job with starter, at most count at once, and waits for them all. starter sets
# running and leaves {status value} in results under the job's key.
proc pool::drive {jobs count starter} {
    variable running
    variable queue
    variable results
    if {$count eq ""} {
        set count [workers]
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "pool: count '$count' is not a whole number of at least 1"
    }
    set running 0
    set queue $jobs
    set results [dict create]
    set keys {}
    foreach job $jobs {
        set key [lindex $job 0]
        if {$key in $keys} {
            error "pool: job $key is given twice"
        }
        lappend keys $key
    }

    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $count && [llength $queue] > 0} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            $starter $job
        }
        # A job whose folder could not be prepared never starts, so nothing may be left to wait for
        if {$running > 0} {
            vwait pool::running
        }
    }

    set figures [dict create]
    set failures {}
    foreach key $keys {
        lassign [dict get $results $key] status value
        if {$status} {
            lappend failures $value
        } else {
            dict set figures $key $value
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $figures
}

# A job as pool::run passes it on, with the digest of its run last
proc pool::start {job} {
    variable running
    variable results
    variable output
    lassign $job key folder deck seed expected digest
    if {[catch {sim::prepare $folder $deck $seed} path]} {
        dict set results $key [list 1 "pool: job $key: $path"]
        return
    }
    if {[sim::restore $digest $folder text]} {
        dict set results $key [list [catch {sim::finish $path $text 0 {} $expected} value] $value]
        return
    }
    sim::counted run
    set here [pwd]
    cd $folder
    set failed [catch {open "|[sim::command] 2>ngspice.err" r} pipe]
    cd $here
    if {$failed} {
        dict set results $key [list 1 "pool: cannot start ngspice for $path: $pipe"]
        return
    }
    fconfigure $pipe -blocking 0
    incr running
    set output($pipe) ""
    fileevent $pipe readable [list pool::read $pipe $key $path $expected $digest]
}

proc pool::read {pipe key path expected digest} {
    variable running
    variable results
    variable output
    append output($pipe) [::read $pipe]
    if {![eof $pipe]} return

    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message options]
    set text $output($pipe)
    unset output($pipe)
    set status [catch {
        set figures [sim::finish $path $text $failed $options $expected]
        sim::keep $digest [file dirname $path] $text
        set figures
    } value]
    dict set results $key [list $status $value]
    incr running -1
}

# COMMANDS
# Runs every job, each {key folder command}, a command that prints its figures as name = number
# and exits non-zero when it fails, with at most count at once, and returns a dict from key to
# figures. Standard error goes to command.err in the job's folder. All failures are raised
# together at the end.
proc pool::commands {jobs {count ""}} {
    return [drive $jobs $count pool::launch]
}

proc pool::launch {job} {
    variable running
    variable results
    variable output
    lassign $job key folder command
    sim::counted command
    file mkdir $folder
    set errors [file join $folder command.err]
    if {[catch {open "|[list {*}$command 2> $errors]" r} pipe]} {
        dict set results $key [list 1 "pool: cannot start the command of job $key: $pipe"]
        return
    }
    fconfigure $pipe -blocking 0
    incr running
    set output($pipe) ""
    fileevent $pipe readable [list pool::collect $pipe $key $errors]
}

proc pool::collect {pipe key errors} {
    variable running
    variable results
    variable output
    append output($pipe) [::read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    set text $output($pipe)
    unset output($pipe)
    dict set results $key [list [catch {figures_of $key $text $failed $errors} value] $value]
    incr running -1
}

# The figures of a finished command. A failed exit or a line that is not name = number is an error.
proc pool::figures_of {key text failed errors} {
    if {$failed} {
        set channel [open $errors r]
        set reason [string trim [::read $channel]]
        close $channel
        error "pool: the command of job $key failed: $reason"
    }
    set figures [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp -- $::sim::figure_line $line -> name value] ||
                ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "pool: the command of job $key printed '$line', not name = number"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "pool: the command of job $key printed no figure"
    }
    return $figures
}
