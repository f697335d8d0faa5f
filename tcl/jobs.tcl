# ------------------------------------------------------------------
# jobs.tcl    Coroutine workers over the ngspice pipes
# ------------------------------------------------------------------

namespace eval usecap::jobs {
    variable serial 0
    variable state
    # one number a call of run, so that a launch that an earlier call
    # left in the idle queue starts no task of a later one
    variable generation 0
}

proc usecap::jobs::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Runs each task (a command prefix) in a coroutine, at most jobs at a
# time, and returns a list of {status result} in task order. A task
# that waits on a pipe yields, so the others go on.
proc usecap::jobs::run {tasks jobs} {
    variable state
    variable generation
    if {$jobs < 1} {
        error "jobs: -jobs must be at least 1"
    }
    array unset state
    set state(generation) [incr generation]
    set state(queue) {}
    set index 0
    foreach task $tasks {
        lappend state(queue) [list $index $task]
        incr index
    }
    set state(total) $index
    set state(done) 0
    set state(outcomes) {}
    for {set worker 0} {$worker < $jobs} {incr worker} {
        launch $state(generation)
    }
    while {$state(done) < $state(total)} {
        vwait ::usecap::jobs::state(done)
    }
    set results {}
    set ordered [dict create]
    foreach {index status result} $state(outcomes) {
        dict set ordered $index [list $status $result]
    }
    for {set i 0} {$i < $state(total)} {incr i} {
        lappend results [dict get $ordered $i]
    }
    return $results
}

proc usecap::jobs::launch {generation} {
    variable state
    variable serial
    if {$generation != $state(generation) || ![llength $state(queue)]} {
        return
    }
    set item [lindex $state(queue) 0]
    set state(queue) [lrange $state(queue) 1 end]
    coroutine ::usecap::jobs::worker[incr serial] usecap::jobs::wrap {*}$item
}

proc usecap::jobs::wrap {index task} {
    variable state
    set status [catch {uplevel #0 $task} result options]
    if {$status == 1 && [info exists ::env(USECAP_TRACE)]} {
        puts stderr [dict get $options -errorinfo]
    }
    lappend state(outcomes) $index [expr {$status == 1 ? "error" : "ok"}] $result
    after idle [list usecap::jobs::launch $state(generation)]
    incr state(done)
}

# Runs a command as a child process with its output in a log file, and
# yields while it runs when called from a worker. A child that exits
# non-zero fails with the last line of its log.
proc usecap::jobs::child {command log} {
    file mkdir [file dirname $log]
    set out [open $log w]
    set failed [catch {drain [list {*}$command 2>@1] $out} result options]
    close $out
    if {$failed} {
        return -options $options $result
    }
    if {[lindex $result 1]} {
        set lines [split [string trim [usecap::deck::read_text $log]] \n]
        error "[lindex $command end] failed (log $log): [lindex $lines end]"
    }
    return $log
}

# Runs a command pipeline and reads it to its end, yielding while it
# runs when called from a worker. The output goes piece by piece to the
# channel out where one is given, and is returned otherwise:
# {OUTPUT STATUS MESSAGE}, STATUS 1 and MESSAGE from close where the
# command exited non-zero or on a signal.
proc usecap::jobs::drain {pipeline {out ""}} {
    set chan [open |$pipeline r]
    fconfigure $chan -blocking 0
    set output ""
    while {![eof $chan]} {
        usecap::ngspice::wait_readable $chan
        set piece [read $chan]
        if {$out eq ""} {
            append output $piece
        } else {
            puts -nonewline $out $piece
        }
    }
    fconfigure $chan -blocking 1
    set status [catch {close $chan} message]
    return [list $output $status $message]
}
