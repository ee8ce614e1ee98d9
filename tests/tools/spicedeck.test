package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. .. tools spicedeck.tcl]
set cases [file normalize [file join [file dirname [info script]] .. cases spicedeck]]

test expand-inline {a project include is read in and $ROOT becomes the root} -body {
    set text [spicedeck::expand [file join $cases top.spice] $cases]
    list [expr {[string first "sim_args=\[\"$cases/logic.vvp\"\]" $text] >= 0}] [expr {[string first {.include sub/inner.spice} $text] >= 0}]
} -result {1 0}

test expand-kit {an include outside the root stays an include} -body {
    string match {*.include /opt/pdk/*sky130_fd_sc_hd.spice*} [spicedeck::expand [file join $cases top.spice] $cases]
} -result 1

test expand-missing {a missing include is an error} -body {
    spicedeck::expand [file join $cases broken.spice] $cases
} -returnCodes error -match glob -result {*absent.spice is missing*}

test expand-loop {a file that includes itself is an error} -body {
    spicedeck::expand [file join $cases loop.spice] $cases
} -returnCodes error -match glob -result {*includes itself*}

test link-cosim {the co-simulation file is linked into the folder and the deck names the link} -setup {
    set folder [makeDirectory linkrun]
    set target [makeFile {} logic.vvp]
} -body {
    set text [spicedeck::link_cosim ".model m d_cosim simulation=\"ivlng\" sim_args=\[\"$target\"\]" $folder]
    list $text [file normalize [file readlink [file join $folder cosim1]]]
} -cleanup {
    removeDirectory linkrun
    removeFile logic.vvp
} -result [list {.model m d_cosim simulation="ivlng" sim_args=["./cosim1"]} [file normalize [file join [temporaryDirectory] logic.vvp]]]

test link-missing {a co-simulation file that is not there is an error} -body {
    spicedeck::link_cosim {.model m d_cosim simulation="ivlng" sim_args=["/nonexistent/logic.vvp"]} [temporaryDirectory]
} -returnCodes error -match glob -result {*logic.vvp is missing*}

# TASK GRAPH
# Tasks without decks show the order and the arguments. Each deck is a resistor divider whose run
# takes a few milliseconds.
proc divider_deck {folder name {line {}}} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel "* $name\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n$line\n.control\nop\nprint v(b)\n.endc\n.end"
    close $channel
    return $path
}

proc join_results {args} {
    join $args +
}

test graph-needs {a task gets its needs' results in order} -body {
    set results [spicedeck::graph {
        a {} {join_results one}
        b {} {join_results two}
        c {b a} {join_results three}
    }]
    dict get $results c
} -result three+two+one

test graph-decks {decks of independent tasks run and are read} -setup {
    set folder [makeDirectory graphrun]
} -body {
    set tasks {}
    foreach name {first second third fourth} {
        lappend tasks $name {} [list spicedeck::run [divider_deck $folder $name]]
    }
    set results [spicedeck::graph $tasks]
    lmap name {first second third fourth} {regexp {v\(b\) = 5\.0+e-01} [dict get $results $name]}
} -cleanup {
    removeDirectory graphrun
} -result {1 1 1 1}

test graph-side-by-side {no more decks run at once than the pool holds} -setup {
    set folder [makeDirectory graphpool]
    rename spicedeck::dispatch spicedeck::dispatch_plain
    set most 0
    proc spicedeck::dispatch {} {
        spicedeck::dispatch_plain
        set ::most [expr {max($::most, [dict size $spicedeck::running])}]
    }
} -body {
    set tasks {}
    foreach name {a b c d e f} {
        lappend tasks $name {} [list spicedeck::run [divider_deck $folder $name]]
    }
    spicedeck::graph $tasks
    expr {$most == $spicedeck::processes}
} -cleanup {
    rename spicedeck::dispatch {}
    rename spicedeck::dispatch_plain spicedeck::dispatch
    removeDirectory graphpool
} -result 1

test graph-deck-error {a deck that fails fails the graph with its task's name} -setup {
    set folder [makeDirectory grapherror]
} -body {
    spicedeck::graph [list \
        good {} [list spicedeck::run [divider_deck $folder good]] \
        bad {} [list spicedeck::run [divider_deck $folder bad "x1 a b absent"]] \
        later {good} {join_results never}]
} -cleanup {
    removeDirectory grapherror
} -returnCodes error -match glob -result {task bad: ngspice*bad.sp*}

test graph-task-error {an error in a task's reading is raised, and no task after it starts} -body {
    set ::started 0
    catch {
        spicedeck::graph {
            read {} {error "no flip found"}
            next {read} {incr ::started}
        }
    } message
    list $message $::started
} -result {{task read: no flip found} 0}

test graph-cycle {tasks that need each other are an error} -body {
    spicedeck::graph {a {b} {join_results a} b {a} {join_results b}}
} -returnCodes error -match glob -result {*wait on each other}

test graph-unknown {a need that is no task is an error} -body {
    spicedeck::graph {a {absent} {join_results a}}
} -returnCodes error -match glob -result {task a needs absent, which is not a task}

test graph-garbled {a task list that is not in threes is an error} -body {
    spicedeck::graph {a {}}
} -returnCodes error -match glob -result {tasks come as name, needs and command*}

test run-alone {a deck outside a graph runs at once} -setup {
    set folder [makeDirectory plainrun]
} -body {
    regexp {v\(b\) = 5\.0+e-01} [spicedeck::run [divider_deck $folder alone]]
} -cleanup {
    removeDirectory plainrun
} -result 1

cleanupTests
