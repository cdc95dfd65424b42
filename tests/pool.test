package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
source [file join $root lib pool.tcl]

proc gate_jobs {name} {
    global root
    set jobs {}
    foreach gate {0.3 0.45 0.6 0.75} {
        set deck [string map [list @MODELS@ [sim::model_lines tt] @GATE@ $gate] {lvt nfet drain current
@MODELS@vd d 0 0.6
vg g 0 @GATE@
xm1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5

.control
op
let id_ua = -i(vd) * 1e6
print id_ua
.endc
.end
}]
        lappend jobs [list vg_$gate [file join $root build test $name vg_$gate] $deck 1 id_ua]
    }
    return $jobs
}

proc divider_deck {} {
    return "divider\nv1 in 0 1.2\nr1 in out 10k\nr2 out 0 30k\n\n.control\nop\nlet vout_mv = v(out) * 1000\nprint vout_mv\n.endc\n.end\n"
}

# RUNS
test pool-1.1 {four jobs give the same figures with one worker and with four} -body {
    set serial [pool::run [gate_jobs pool_serial] 1]
    set parallel [pool::run [gate_jobs pool_parallel] 4]
    set currents [lmap key [dict keys $serial] {dict get $serial $key id_ua}]
    list [dict size $serial] [expr {$serial eq $parallel}] [expr {[lsort -real $currents] eq $currents}]
} -result {4 1 1}

test pool-1.2 {a failing job raises its deck once the others have run} -body {
    set folder [file join $root build test pool_failing]
    set channel [open [file join $root tests cases sim error_unknown_model.sp] r]
    set broken [read $channel]
    close $channel
    set jobs {}
    foreach key {first broken second third} {
        set deck [expr {$key eq "broken" ? $broken : [divider_deck]}]
        lappend jobs [list $key [file join $folder $key] $deck 1 vout_mv]
    }
    set code [catch {pool::run $jobs 2} message]
    set ran [lmap key {first second third} {file exists [file join $folder $key ngspice.out]}]
    list $code [string match "* on [file join $folder broken deck.sp]" $message] $ran
} -result {1 1 {1 1 1}}

test pool-1.3 {a job that cannot be prepared ends the run instead of leaving it waiting} -body {
    set ::stuck 0
    set watchdog [after 10000 {set ::stuck 1; set pool::running 0}]
    set folder [file join $root build test pool_unprepared]
    set code [catch {pool::run [list [list unprepared $folder [divider_deck] seven vout_mv]] 1} message]
    after cancel $watchdog
    list $code $::stuck $message
} -result {1 0 {pool: job unprepared: sim: seed 'seven' is not a whole number}}

test pool-1.4 {a count of 0 is an error} -body {
    pool::run {} 0
} -returnCodes error -match glob -result "pool: count '0' *"

# WORKERS
set saved [array get env FESGATE_JOBS]

test pool-2.1 {FESGATE_JOBS=3 gives 3 workers} -body {
    set env(FESGATE_JOBS) 3
    pool::workers
} -result 3

test pool-2.2 {FESGATE_JOBS=0 or garbage is an error} -body {
    lmap count {0 -2 four 2.5 {}} {
        set env(FESGATE_JOBS) $count
        catch {pool::workers}
    }
} -result {1 1 1 1 1}

test pool-2.3 {OMP_NUM_THREADS=1, as signoff sets it for a fault's build, leaves the cores to the pool} -setup {
    set threads [array get env OMP_NUM_THREADS]
    unset -nocomplain env(FESGATE_JOBS) env(OMP_NUM_THREADS)
    set cores [exec nproc]
} -body {
    set env(OMP_NUM_THREADS) 1
    expr {[pool::workers] == $cores}
} -cleanup {
    unset -nocomplain env(OMP_NUM_THREADS)
    array set env $threads
} -result 1

unset -nocomplain env(FESGATE_JOBS)
array set env $saved

# COMMANDS
proc shell_job {key text} {
    global root
    return [list $key [file join $root build test pool_commands $key] [list sh -c $text]]
}

test pool-3.1 {command jobs give their figures, in the order given, with one worker and with three} -body {
    set jobs [list [shell_job first "echo 'a = 1.5'; echo 'b = 2'"] [shell_job second "echo 'a = 3e-3'"] \
        [shell_job third "echo 'c = -4'"]]
    list [pool::commands $jobs 1] [expr {[pool::commands $jobs 3] eq [pool::commands $jobs 1]}]
} -result {{first {a 1.5 b 2} second {a 3e-3} third {c -4}} 1}

test pool-3.2 {a command that exits 1 raises its standard error once the others have run} -body {
    pool::commands [list [shell_job good "echo 'a = 1'"] [shell_job bad "echo 'a = 1'; echo 'no netlist' >&2; exit 1"]] 2
} -returnCodes error -result "pool: the command of job bad failed: no netlist"

test pool-3.3 {a line that is not name = number, or no figure at all, is an error} -body {
    list [catch {pool::commands [list [shell_job garbled "echo 'a = 1.5V'"]] 1} message] $message \
        [catch {pool::commands [list [shell_job silent "true"]] 1} message] $message
} -result {1 {pool: the command of job garbled printed 'a = 1.5V', not name = number} 1 {pool: the command of job silent printed no figure}}

cleanupTests
