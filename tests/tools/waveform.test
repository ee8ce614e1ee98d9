package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. .. tools waveform.tcl]
set cases [file join [file dirname [info script]] .. cases waveform]

# RAMP FROM 0 TO 1 V IN 1 NS, THEN FLAT
set ramp_t {0.0 1e-9 2e-9 3e-9}
set ramp_v {0.0 1.0 1.0 0.0}

test cross-rise {a rising crossing at a quarter of the ramp} -body {
    format %.3g [lindex [waveform::cross $ramp_t $ramp_v 0.25 rise] 0]
} -result 2.5e-10

test cross-fall {the falling crossing is on the way down, not the way up} -body {
    format %.3g [lindex [waveform::cross $ramp_t $ramp_v 0.25 fall] 0]
} -result 2.75e-09

test cross-either {both crossings in time order} -body {
    lmap t [waveform::cross $ramp_t $ramp_v 0.5 either] {format %.3g $t}
} -result {5e-10 2.5e-09}

test cross-after {crossings before the start time are dropped} -body {
    lmap t [waveform::cross $ramp_t $ramp_v 0.5 either 1e-9] {format %.3g $t}
} -result {2.5e-09}

test cross-bad-edge {an unknown edge is an error} -body {
    waveform::cross $ramp_t $ramp_v 0.5 up
} -returnCodes error -match glob -result {edge must be*}

test value-at {linear interpolation} -body {
    format %.3f [waveform::value_at $ramp_t $ramp_v 2.5e-9]
} -result 0.500

test value-outside {a time outside the run is an error} -body {
    waveform::value_at $ramp_t $ramp_v 4e-9
} -returnCodes error -match glob -result {*outside the run*}

test average-flat {average of a flat stretch} -body {
    format %.4f [waveform::average $ramp_t $ramp_v 1e-9 2e-9]
} -result 1.0000

test average-ramp {average over the whole waveform is its area over its length} -body {
    format %.4f [waveform::average $ramp_t $ramp_v 0 3e-9]
} -result 0.6667

test average-partial {a window that starts and ends between samples} -body {
    format %.4f [waveform::average $ramp_t $ramp_v 0.5e-9 1.5e-9]
} -result 0.8750

test average-empty {an empty window is an error} -body {
    waveform::average $ramp_t $ramp_v 2e-9 1e-9
} -returnCodes error -match glob -result {*empty*}

test extreme-min {least value over a window} -body {
    waveform::extreme min {0 1 2 3} {0.3 -0.2 0.1 -0.1} 0 3
} -result -0.2

test extreme-max-order {the largest value wins whichever comes first} -body {
    list [waveform::extreme max {0 1 2} {0.1 0.7 0.3}] [waveform::extreme max {0 1 2} {0.7 0.1 0.3}]
} -result {0.7 0.7}

test read-table {columns by name, lower case} -body {
    set table [waveform::read_table [file join $cases two_codes.dat]]
    list [dict keys $table] [lindex [dict get $table v(dout1)] 1]
} -result {{time v(eoc) v(dout1) v(dout0)} 1.8}

test read-missing {a missing table is an error} -body {
    waveform::read_table [file join $cases absent.dat]
} -returnCodes error -match glob -result {*missing*}

test read-garbled {a word that is not a number is an error} -body {
    waveform::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*'abc' is not a number*}

test read-nan {nan is not a value} -body {
    waveform::read_table [file join $cases nan_value.dat]
} -returnCodes error -match glob -result {*not a number*}

test read-short-row {a row with a missing field is an error} -body {
    waveform::read_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*2 fields where the header names 3*}

test read-no-header {a table without vector names is an error} -body {
    waveform::read_table [file join $cases no_header.dat]
} -returnCodes error -match glob -result {*no header line*}

test column-absent {asking for a vector that is not there is an error} -body {
    waveform::column [waveform::read_table [file join $cases two_codes.dat]] v(cmp)
} -returnCodes error -match glob -result {*no vector v(cmp)*}

cleanupTests
