namespace eval spicedeck {
    variable processes 3  ;# ngspice runs at once in a task graph
    variable tasks {}
    variable finished {}
    variable queue {}
    variable running {}
    variable stopping 0
}

# INLINE THE PROJECT'S INCLUDES
# Reads a SPICE file and returns its text with every .include of a project file replaced by that
# file's text, recursively. A path is taken from the including file's folder if the file is there,
# else from the project root. Files outside the root (the kit's) stay as .include lines. $ROOT
# becomes the project root.
proc spicedeck::expand {path root {seen {}}} {
    set path [file normalize $path]
    if {![file readable $path]} {
        error "SPICE file $path is missing"
    }
    if {$path in $seen} {
        error "SPICE file $path includes itself"
    }
    set channel [open $path r]
    set text [string map [list {$ROOT} $root] [read $channel]]
    close $channel

    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.inc\w*\s+["']?([^"'\s]+)} $line -> name]} {
            set beside [file join [file dirname $path] $name]
            set other [expr {[file exists $beside] ? $beside : [file join $root $name]}]
            set other [file normalize $other]
            if {[string first "[file normalize $root]/" $other] == 0} {
                lappend result "* from $name" [spicedeck::expand $other $root [linsert $seen end $path]]
                continue
            }
        }
        lappend result $line
    }
    return [join $result \n]
}

# LINK CO-SIMULATION FILES
# ngspice lowers the case of a path in a d_cosim sim_args, so each file is linked into the run
# folder under a plain name and the deck names the link.
proc spicedeck::link_cosim {text folder} {
    set count 0
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.model.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> head file tail]} {
            if {![file readable $file]} {
                error "co-simulation file $file is missing"
            }
            set link [file join $folder cosim[incr count]]
            file delete $link
            file link -symbolic $link [file normalize $file]
            set line "$head./cosim$count$tail"
        }
        lappend result $line
    }
    return [join $result \n]
}

# RUN NGSPICE
# Runs the deck in its own folder and returns the log. Any error line, a non-zero exit or a missing
# analysis is fatal, because a figure from a broken run is no figure. Inside a task of
# spicedeck::graph the run waits for a free process, and the other tasks go on meanwhile.
proc spicedeck::run {deck} {
    variable tasks
    variable queue
    set log [file rootname $deck].log
    if {[info coroutine] ne {} && [dict exists $tasks [info coroutine]]} {
        lappend queue [list $deck [info coroutine]]
        spicedeck::dispatch
        lassign [yield] status message
        if {$status < 0} {
            error $message
        }
    } else {
        set here [pwd]
        cd [file dirname $deck]
        set status [catch {exec -ignorestderr ngspice -b [file tail $deck] >& $log << ""} message]
        cd $here
    }
    return [spicedeck::check $deck $log $status $message]
}

proc spicedeck::check {deck log status message} {
    if {![file readable $log]} {
        error "ngspice left no log for $deck: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|can't find|unable to open} $line]} {
            error "ngspice on $deck: [string trim $line] (see $log)"
        }
    }
    if {![regexp {Doing analysis at TEMP} $text]} {
        error "ngspice ran no analysis on $deck (see $log)"
    }
    return $text
}

# TASK GRAPH
# tasks is a flat list of name, needs and command. A task starts once every task that it needs
# has finished, and its command is called with their results appended in the order of needs. The
# ngspice runs of all tasks share the pool of processes, so independent decks run side by side.
# Returns a dict of every task's result. The first error kills the other runs and is raised, with
# its task's name, once every task has ended.
proc spicedeck::graph {tasks} {
    variable finished
    variable stopping
    if {[info coroutine] ne {}} {
        error "a task graph cannot run inside a task"
    }
    if {[llength $tasks] % 3} {
        error "tasks come as name, needs and command, not '$tasks'"
    }
    set pending [dict create]
    foreach {name needs command} $tasks {
        if {[dict exists $pending $name]} {
            error "task $name is given twice"
        }
        if {[llength $command] == 0} {
            error "task $name has no command"
        }
        dict set pending $name [list $needs $command]
    }
    dict for {name entry} $pending {
        foreach need [lindex $entry 0] {
            if {![dict exists $pending $need]} {
                error "task $name needs $need, which is not a task"
            }
        }
    }

    set stopping 0
    set finished {}
    set results [dict create]
    set errors {}
    set active 0
    set serial 0
    while 1 {
        # START READY TASKS
        if {$errors eq {}} {
            foreach name [dict keys $pending] {
                lassign [dict get $pending $name] needs command
                set missing [lmap need $needs {
                    if {[dict exists $results $need]} continue
                    set need
                }]
                if {$missing ne {}} {
                    continue
                }
                dict unset pending $name
                incr active
                spicedeck::start [incr serial] $name [concat $command [lmap need $needs {dict get $results $need}]]
            }
        }

        # COLLECT ENDED TASKS
        if {$finished ne {}} {
            set ended $finished
            set finished {}
            foreach entry $ended {
                lassign $entry name status result
                incr active -1
                if {$status} {
                    if {$errors eq {}} {
                        spicedeck::stop
                    }
                    lappend errors "task $name: $result"
                } else {
                    dict set results $name $result
                }
            }
            continue
        }

        if {$active == 0} {
            if {$errors ne {}} {
                error [lindex $errors 0]
            }
            if {[dict size $pending] > 0} {
                error "tasks [join [dict keys $pending] {, }] wait on each other"
            }
            return $results
        }
        vwait spicedeck::finished
    }
}

proc spicedeck::start {serial name command} {
    variable tasks
    set coroutine ::spicedeck::task$serial
    dict set tasks $coroutine $name
    coroutine $coroutine spicedeck::task $name $command
}

proc spicedeck::task {name command} {
    variable tasks
    variable finished
    set status [catch {{*}$command} result]
    dict unset tasks [info coroutine]
    lappend finished [list $name [expr {$status == 1}] $result]
}

# Starts queued decks while processes are free.
proc spicedeck::dispatch {} {
    variable processes
    variable queue
    variable running
    variable stopping
    while {!$stopping && [dict size $running] < $processes && [llength $queue] > 0} {
        set queue [lassign $queue entry]
        lassign $entry deck coroutine
        set here [pwd]
        cd [file dirname $deck]
        set status [catch {open |[list ngspice -b [file tail $deck] << {} 2>@1] r} channel]
        cd $here
        if {$status} {
            after 0 [list $coroutine [list 1 $channel]]
            continue
        }
        set log [open [file rootname $deck].log w]
        fconfigure $channel -blocking 0
        dict set running $channel [list $deck $coroutine $log]
        fileevent $channel readable [list spicedeck::collect $channel]
    }
}

# Copies a run's output into its log and, at its end, hands the exit status to its task.
proc spicedeck::collect {channel} {
    variable running
    lassign [dict get $running $channel] deck coroutine log
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    close $log
    dict unset running $channel
    spicedeck::dispatch
    $coroutine [list $status $message]
}

# After an error no queued deck starts, and the running ones are killed.
proc spicedeck::stop {} {
    variable stopping
    variable queue
    variable running
    set stopping 1
    foreach entry $queue {
        after 0 [list [lindex $entry 1] [list -1 "[lindex $entry 0] was not run, because another run failed"]]
    }
    set queue {}
    foreach channel [dict keys $running] {
        catch {exec kill [pid $channel]}
    }
}
