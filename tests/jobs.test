# ------------------------------------------------------------------
# jobs.test    Coroutine workers: order, errors and the job limit
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# A task that waits ms milliseconds in the event loop, as a worker does
# on a pipe, and counts how many tasks run at once.
set running 0
set most 0
proc wait_task {name ms} {
    incr ::running
    set ::most [expr {max($::most, $::running)}]
    after $ms [info coroutine]
    yield
    incr ::running -1
    return $name
}

proc failing_task {ms} {
    after $ms [info coroutine]
    yield
    error "task failed after $ms ms"
}

test jobs-order "results come in task order, whichever ends first" -body {
    set ::most 0
    usecap::jobs::run [list {wait_task a 40} {wait_task b 5} {wait_task c 20} {wait_task d 1}] 2
} -result {{ok a} {ok b} {ok c} {ok d}}

test jobs-error "a failing task is an error in its own place and the others go on" -body {
    usecap::jobs::run [list {wait_task a 5} {failing_task 10} {wait_task c 1}] 2
} -result {{ok a} {error {task failed after 10 ms}} {ok c}}

# A run on one worker leaves the launch of its last task's end in the
# idle queue; the next run must not start a task of its own from it.
test jobs-limit-after-run "a run after another never runs more tasks at once than its jobs" -body {
    usecap::jobs::run [lmap i {1 2 3 4} {list wait_task $i 2}] 1
    set ::most 0
    usecap::jobs::run [lmap i {1 2 3 4 5 6 7 8 9} {list wait_task $i 30}] 3
    set ::most
} -result 3

test jobs-limit-one "one job runs one task at a time" -body {
    set ::most 0
    usecap::jobs::run [lmap i {1 2 3 4} {list wait_task $i 3}] 1
    set ::most
} -result 1

test jobs-none "jobs below 1 fail" -body {
    usecap::jobs::run [list {wait_task a 1}] 0
} -returnCodes error -result "jobs: -jobs must be at least 1"

# ------------------------------------------------------------------
# Child processes through a pipe
# ------------------------------------------------------------------

test jobs-drain "a pipe's output and a non-zero exit come back" -body {
    lassign [usecap::jobs::drain [list sh -c {echo one; echo two; exit 3}]] output status message
    list $output $status $message
} -result {{one
two
} 1 {child process exited abnormally}}

test jobs-child-log "a child's output goes to its log" -body {
    set log [usecap::jobs::child [list sh -c {echo first; echo last}] [file join [pwd] build jobs child_ok.log]]
    usecap::deck::read_text $log
} -result "first\nlast\n"

test jobs-child-fails "a failing child fails with its log's last line" -body {
    usecap::jobs::child [list sh -c {echo working; echo stopped here; exit 1}] [file join [pwd] build jobs child_bad.log]
} -returnCodes error -match glob -result "*failed (log */child_bad.log): stopped here"

test jobs-child-missing "a command that does not exist fails" -body {
    usecap::jobs::child [list no_such_command_here] [file join [pwd] build jobs child_missing.log]
} -returnCodes error -match glob -result "*no_such_command_here*"

cleanupTests
