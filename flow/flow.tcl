set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc inside {path folder} {
    set path [file split $path]
    set folder [file split $folder]
    return [expr {[lrange $path 0 [llength $folder]-1] eq $folder}]
}

# ARGUMENTS
if {[llength $argv] != 1} {
    fail "usage: tclsh flow/flow.tcl RUN_FOLDER"
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}
set work [file normalize [lindex $argv 0]]
if {[inside $work [file normalize $env(FLOW_HOME)]]} {
    fail "the run folder $work is inside FLOW_HOME"
}
if {[inside $work $root] && ![inside $work [file join $root build]]} {
    fail "the run folder $work is in the source tree; use a folder under build/"
}
file mkdir $work

# Every run starts from nothing, so that make takes no stage from an earlier run.
foreach name {logs objects reports results flow.log} {
    file delete -force [file join $work $name]
}

# STOCK FLOW
# The final report's extraction writes a scratch file into the working folder, so make runs in
# the run folder.
set log [file join $work flow.log]
set start [clock seconds]
cd $work
set status [catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=1 \
        finish >& $log
} message]

set elapsed [expr {[clock seconds] - $start}]
if {$status} {
    puts stderr [exec tail -n 30 $log]
    fail "the flow stopped after $elapsed s (log in $log)"
}
set results [file join $work results sky130hd sar_logic base]
foreach name {6_final.odb 6_final.v 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $name]]} {
        fail "the flow ended without $name (log in $log)"
    }
}
puts "flow: routed sar_logic in $elapsed s, results in $results"
