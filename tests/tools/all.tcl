package require tcltest
namespace import ::tcltest::*

# Runs every .test file beside this one in a child interpreter and prints one closing line.
set passed 0
set failed 0
foreach file [lsort [glob -directory [file dirname [file normalize [info script]]] *.test]] {
    set output [exec [info nameofexecutable] $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
puts "tools: $passed passed, $failed failed"
exit [expr {$failed > 0}]
