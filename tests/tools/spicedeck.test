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

cleanupTests
