package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. .. tools adcmeasure.tcl]
set cases [file join [file dirname [info script]] .. cases waveform]

# CODES
test codes-order {two conversions with different codes, bits MSB first} -body {
    set table [waveform::read_table [file join $cases two_codes.dat]]
    lmap conversion [adcmeasure::codes $table v(eoc) {v(dout1) v(dout0)} 1.8] {
        list [format %.2g [lindex $conversion 0]] [lindex $conversion 1]
    }
} -result {{1.5e-09 2} {5.5e-09 1}}

test codes-bit-order {swapping the bit order swaps the codes} -body {
    set table [waveform::read_table [file join $cases two_codes.dat]]
    lmap conversion [adcmeasure::codes $table v(eoc) {v(dout0) v(dout1)} 1.8] {lindex $conversion 1}
} -result {1 2}

test codes-undecided {a bit at mid supply is an error} -body {
    adcmeasure::codes [waveform::read_table [file join $cases undecided_bit.dat]] v(eoc) {v(dout1) v(dout0)} 1.8
} -returnCodes error -match glob -result {*not a logic level*}

# LINE
test fit-known {slope and intercept of an exact line} -body {
    lmap value [adcmeasure::fit {-1 0 1 2} {-1 1 3 5}] {format %.6g $value}
} -result {2 1}

test fit-one-point {one point is no line} -body {
    adcmeasure::fit {1} {2}
} -returnCodes error -match glob -result {*two or more*}

test fit-same-input {points at one input are no line} -body {
    adcmeasure::fit {1 1 1} {2 3 4}
} -returnCodes error -match glob -result {*same input*}

# LINEARITY
# An ideal converter at vref = 1.2 V: 512/1.2 codes a volt through 511.5.
set ideal_in {-1.1 -0.5 0.0 0.5 1.1}
set ideal_codes [lmap v $ideal_in {expr {512.0 / 1.2 * $v + 511.5}}]

test linearity-ideal {an ideal line has no error, gain error or offset} -body {
    set figures [adcmeasure::linearity $ideal_in $ideal_codes 1.2]
    lmap name {max_error_lsb gain_error_pct offset_lsb} {format %.3f [dict get $figures $name]}
} -result {0.000 0.000 0.000}

test linearity-gain {a slope 5% steep reads +5%, not -5% or 10%} -body {
    set codes [lmap v $ideal_in {expr {1.05 * 512.0 / 1.2 * $v + 511.5}}]
    format %.2f [dict get [adcmeasure::linearity $ideal_in $codes 1.2] gain_error_pct]
} -result 5.00

test linearity-offset {codes 3 high read an offset of +3 LSB} -body {
    set codes [lmap c $ideal_codes {expr {$c + 3}}]
    format %.2f [dict get [adcmeasure::linearity $ideal_in $codes 1.2] offset_lsb]
} -result 3.00

# A code 4 LSB off at x = 1.1 pulls the fit by 0.8 LSB and 1.507 LSB/V, so the worst residual,
# 1.55 LSB, is at x = 0.5 and not at the code that moved.
test linearity-worst-last {one code 4 LSB off at the top end} -body {
    set codes [lreplace $ideal_codes end end [expr {[lindex $ideal_codes end] + 4}]]
    format %.2f [dict get [adcmeasure::linearity $ideal_in $codes 1.2] max_error_lsb]
} -result 1.55

test linearity-worst-first {the same error at the bottom end, the other way, gives the same figure} -body {
    set codes [lreplace $ideal_codes 0 0 [expr {[lindex $ideal_codes 0] - 4}]]
    format %.2f [dict get [adcmeasure::linearity $ideal_in $codes 1.2] max_error_lsb]
} -result 1.55

test linearity-ends {end codes are the least and the largest} -body {
    set figures [adcmeasure::linearity {1 -1 0} {900 100 500} 1.2]
    list [dict get $figures code_low] [dict get $figures code_high]
} -result {100 900}

# WAKE-UP
test wake-first-good {the first conversion within tolerance of the last one counts} -body {
    format %.3g [adcmeasure::wake_time 1e-6 {{0.5e-6 512} {2.2e-6 700} {3.2e-6 895} {4.2e-6 896}} 3]
} -result 2.2e-06

test wake-first-bad {a first conversion far off is passed over} -body {
    format %.3g [adcmeasure::wake_time 1e-6 {{2.2e-6 880} {3.2e-6 899} {4.2e-6 896}} 3]
} -result 2.2e-06

test wake-tolerance {4 LSB off is outside a 3 LSB tolerance} -body {
    format %.3g [adcmeasure::wake_time 1e-6 {{2.2e-6 892} {3.2e-6 896} {4.2e-6 896}} 3]
} -result 2.2e-06

test wake-too-few {one conversion after release is not enough} -body {
    adcmeasure::wake_time 1e-6 {{0.5e-6 512} {2.2e-6 700}} 3
} -returnCodes error -match glob -result {*two or more*}

# DECISION TIME
# Clock high from 1 to 3 ns and from 5 to 7 ns. After the first edge qb falls at 1.3 ns and q rises
# at 1.5 ns; after the second q falls at 5.8 ns and qb rises at 6.0 ns.
proc decision_table {} {
    dict create \
        time {0 0.99e-9 1.01e-9 1.2e-9 1.4e-9 1.6e-9 2.99e-9 3.01e-9 4.99e-9 5.01e-9 5.7e-9 5.9e-9 6.1e-9 6.99e-9 7.01e-9 8e-9} \
        v(ckc) {0 0 1.8 1.8 1.8 1.8 1.8 0 0 1.8 1.8 1.8 1.8 1.8 0 0} \
        v(q)   {0 0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8 0 0 0 0 0} \
        v(qb)  {1.8 1.8 1.8 1.8 0 0 0 0 0 0 0 0 1.8 1.8 1.8 1.8}
}

test decision-later-output {the delay runs to the later of the two outputs, edge by edge} -body {
    lmap delay [adcmeasure::decision_times [decision_table] v(ckc) {v(q) v(qb)} 1.8 {1 2}] {format %.2g $delay}
} -result {5e-10 1e-09}

test decision-one-output {with one output the delay runs to that output alone} -body {
    lmap delay [adcmeasure::decision_times [decision_table] v(ckc) {v(q)} 1.8 {2 1}] {format %.2g $delay}
} -result {8e-10 5e-10}

test decision-no-change {a decision that moves no output is an error} -body {
    set table [dict replace [decision_table] v(qb) [lrepeat 16 1.8]]
    adcmeasure::decision_times $table v(ckc) {v(q) v(qb)} 1.8 {1}
} -returnCodes error -match glob -result {*v(qb) did not change*}

test decision-no-edge {asking for an edge that the run does not hold is an error} -body {
    adcmeasure::decision_times [decision_table] v(ckc) {v(q)} 1.8 {3}
} -returnCodes error -match glob -result {*pulse 3 does not exist*}

# LOWEST VOLTAGE
test lowest-after-strobe {a dip before the strobe falls is left out} -body {
    set table [dict create time {0 1 2 3 4} v(s) {1.8 1.8 0 0 0} v(a) {-0.5 0.2 0.3 0.1 0.4} v(b) {0.9 0.9 0.8 0.6 -0.02}]
    adcmeasure::lowest_after $table v(s) {v(a) v(b)} 1.8
} -result -0.02

test lowest-after-order {the least value wins whichever node holds it} -body {
    set table [dict create time {0 1 2 3 4} v(s) {1.8 1.8 0 0 0} v(a) {-0.5 0.2 0.3 -0.03 0.4} v(b) {0.9 0.9 0.8 0.6 -0.02}]
    adcmeasure::lowest_after $table v(s) {v(b) v(a)} 1.8
} -result -0.03

test lowest-no-strobe {a strobe that never falls is an error} -body {
    set table [dict create time {0 1 2} v(s) {1.8 1.8 1.8} v(a) {0 0 0}]
    adcmeasure::lowest_after $table v(s) {v(a)} 1.8
} -returnCodes error -match glob -result {*never fell*}

test levels-after {the latch state at the end of each clock pulse} -body {
    adcmeasure::levels_after [decision_table] v(ckc) v(q) 1.8 {1 2}
} -result {1 0}

test levels-undecided {an output at mid supply is an error} -body {
    set table [dict replace [decision_table] v(q) [lrepeat 16 0.9]]
    adcmeasure::levels_after $table v(ckc) v(q) 1.8 {1}
} -returnCodes error -match glob -result {*not a logic level*}

# RESIDUES ON FLOATING INPUTS
# SAMPLE falls at 2 and rises at 20, the clock rises at 4, 6 and 8. Each decision moves v(p) up by
# 1 mV and v(n) down by 0.5 mV, from 2 mV apart at 0.9 V common mode. v(p) jumps by 6 mV after 10,
# where the last decision must no longer be read.
proc floating_table {} {
    dict create \
        time   {0    1    1.9  2.1  3.5  3.9  4.1  4.9    5.1    5.5    5.9    6.1    6.9   7.1   7.5   7.9   8.1   8.9    9.1    9.5    10     10.5   19.9   20.1   21} \
        v(s)   {1.8  1.8  1.8  0    0    0    0    0      0      0      0      0      0     0     0     0     0     0      0      0      0      0      0      1.8    1.8} \
        v(ckc) {0    0    0    0    0    0    1.8  1.8    0      0      0      1.8    1.8   0     0     0     1.8   1.8    0      0      0      0      0      0      0} \
        v(p)   {.901 .901 .901 .901 .901 .901 .901 .902   .902   .902   .902   .902   .903  .903  .903  .903  .903  .904   .904   .904   .904   .910   .910   .910   .910} \
        v(n)   {.899 .899 .899 .899 .899 .899 .899 .8985  .8985  .8985  .8985  .8985  .898  .898  .898  .898  .898  .8975  .8975  .8975  .8975  .8975  .8975  .8975  .8975}
}

proc in_mv {values} {
    lmap value $values {format %.4f [expr {1e3 * $value}]}
}

test residues-known {the difference left after each decision, read half a unit before the next rise} -body {
    set frame [lindex [adcmeasure::frame_residues [floating_table] v(ckc) v(s) v(p) v(n) 1.8 0.5] 0]
    list [in_mv [dict get $frame difference]] [in_mv [dict get $frame residues]]
} -result {2.0000 {1.5000 3.0000 4.5000}}

test residues-sign {swapping the inputs swaps the sign of every residue} -body {
    set frame [lindex [adcmeasure::frame_residues [floating_table] v(ckc) v(s) v(n) v(p) 1.8 0.5] 0]
    in_mv [dict get $frame residues]
} -result {-1.5000 -3.0000 -4.5000}

test residues-common {the common mode and its step at each decision} -body {
    set frame [lindex [adcmeasure::frame_residues [floating_table] v(ckc) v(s) v(p) v(n) 1.8 0.5] 0]
    list [format %.4f [dict get $frame common]] [in_mv [dict get $frame steps]]
} -result {0.9000 {0.2500 0.2500 0.2500}}

test residues-one-rise {a frame with one clock rise gives no period} -body {
    set table [floating_table]
    dict set table v(ckc) [lreplace [dict get $table v(ckc)] 11 17 0 0 0 0 0 0 0]
    adcmeasure::frame_residues $table v(ckc) v(s) v(p) v(n) 1.8 0.5
} -returnCodes error -match glob -result {*holds 1 clock rises*}

test residues-late-read {a last reading after SAMPLE rose is an error} -body {
    set table [floating_table]
    dict set table v(s) [lreplace [dict get $table v(s)] 19 24 1.8 1.8 1.8 1.8 1.8 1.8]
    adcmeasure::frame_residues $table v(ckc) v(s) v(p) v(n) 1.8 0.5
} -returnCodes error -match glob -result {*comes after v(s) rose*}

test residues-no-sample {a SAMPLE that never falls is an error} -body {
    set table [floating_table]
    dict set table v(s) [lrepeat 25 1.8]
    adcmeasure::frame_residues $table v(ckc) v(s) v(p) v(n) 1.8 0.5
} -returnCodes error -match glob -result {*never fell*}

test residues-missing-vector {a vector the run did not write is an error} -body {
    adcmeasure::frame_residues [dict remove [floating_table] v(n)] v(ckc) v(s) v(p) v(n) 1.8 0.5
} -returnCodes error -match glob -result {*no vector v(n)*}

# SNDR
# A sine of 400 LSB at bin 23 of 256 with a third harmonic of 4 LSB: 40 dB exactly.
proc sine_codes {count cycles amplitude harmonic} {
    set pi [expr {acos(-1)}]
    set codes {}
    for {set i 0} {$i < $count} {incr i} {
        lappend codes [expr {512 + $amplitude * sin(2 * $pi * $cycles * $i / $count)
                             + $harmonic * sin(2 * $pi * 3 * $cycles * $i / $count)}]
    }
    return $codes
}

test sndr-known {a 100:1 harmonic gives 40 dB and the sine's amplitude} -body {
    set result [adcmeasure::sndr [sine_codes 256 23 400 4] 23]
    list [format %.3f [dict get $result sndr_db]] [format %.2f [dict get $result amplitude_lsb]]
} -result {40.000 400.00}

test sndr-harmonic-doubled {twice the harmonic costs 6.02 dB} -body {
    format %.3f [dict get [adcmeasure::sndr [sine_codes 256 23 400 8] 23] sndr_db]
} -result 33.979

test sndr-wrong-bin {the wrong bin finds the harmonic as the signal} -body {
    format %.3f [dict get [adcmeasure::sndr [sine_codes 256 23 400 4] 69] sndr_db]
} -result -40.000

test sndr-too-short {a record of 8 conversions is an error} -body {
    adcmeasure::sndr {1 2 3 4 5 6 7 8} 1
} -returnCodes error -match glob -result {*16 or more*}

test sndr-bad-cycles {a bin at or past half the record is an error} -body {
    adcmeasure::sndr [sine_codes 256 23 400 4] 128
} -returnCodes error -match glob -result {*cycles must be*}

test sndr-garbled {a code that is not a number is an error} -body {
    adcmeasure::sndr [lreplace [sine_codes 256 23 400 4] 5 5 x12] 23
} -returnCodes error -match glob -result {*not a number*}

# RAMP HISTOGRAM
# Four hits a code with code 5 given two of code 4's: DNL +0.5 and -0.5, INL -0.5 at code 4.
proc ramp_codes {top hits} {
    set codes {}
    for {set code 0} {$code <= $top} {incr code} {
        lappend codes {*}[lrepeat $hits $code]
    }
    return $codes
}

test histogram-known {one code wide by half an LSB and its neighbour narrow} -body {
    set codes [ramp_codes 15 4]
    set index [lsearch -exact $codes 4]
    set codes [lreplace $codes $index [expr {$index + 1}] 5 5]
    set result [adcmeasure::histogram_linearity $codes 4]
    list [format %.3f [dict get $result dnl_lsb]] [format %.3f [dict get $result inl_lsb]] \
        [format %.3f [lindex [dict get $result dnl] 3]] [format %.3f [lindex [dict get $result inl] 3]]
} -result {0.500 0.500 -0.500 -0.500}

test histogram-missing {a code with no hits is a missing code of DNL -1} -body {
    set codes [lsearch -all -inline -not -exact [ramp_codes 15 8] 7]
    set result [adcmeasure::histogram_linearity $codes 4]
    list [dict get $result missing_codes] [format %.3f [lindex [dict get $result dnl] 6]]
} -result {1 -1.000}

test histogram-ends {a ramp that does not reach code 0 is an error} -body {
    adcmeasure::histogram_linearity [lrange [ramp_codes 15 4] 4 end] 4
} -returnCodes error -match glob -result {*overdrive both ends*}

test histogram-garbled {a code past the top is an error} -body {
    adcmeasure::histogram_linearity [linsert [ramp_codes 15 4] 0 16] 4
} -returnCodes error -match glob -result {*not a 4-bit code*}

# BIT WEIGHTS
proc rounded {values} {lmap value $values {format %.3f $value}}

test weights-binary {exact binary steps have no error at any carry} -body {
    set result [adcmeasure::bit_weights {8e-3 4e-3 2e-3 1e-3}]
    list [format %.3g [dict get $result lsb]] [rounded [dict get $result errors]] \
        [rounded [dict get $result carry_dnl]]
} -result {0.001 {0.000 0.000 0.000 0.000} {0.000 0.000 0.000 0.000}}

test weights-known {a short MSB against long lower bits, LSB of exactly 1} -body {
    set result [adcmeasure::bit_weights {3.9 2.05 1.05}]
    list [format %.3f [dict get $result lsb]] [rounded [dict get $result errors]] \
        [rounded [dict get $result carry_dnl]]
} -result {1.000 {-0.100 0.050 0.050} {-0.200 0.000 0.050}}

test weights-mid-carry {the MSB's carry is twice its error, and narrows the code when it is short} -body {
    set result [adcmeasure::bit_weights {0.5111 0.256 0.128 0.064 0.032 0.016 0.008 0.004 0.002 0.001}]
    set msb [lindex [dict get $result errors] 0]
    list [expr {$msb < 0}] [format %.3f [expr {[lindex [dict get $result carry_dnl] 0] / $msb}]]
} -result {1 2.000}

test weights-garbled {a step that is not a number is an error} -body {
    adcmeasure::bit_weights {0.5 0.25 nan? 0.125}
} -returnCodes error -match glob -result {*not a positive number*}

test weights-negative {a step of the wrong sign is an error} -body {
    adcmeasure::bit_weights {0.5 -0.25}
} -returnCodes error -match glob -result {*not a positive number*}

test weights-one-step {one step has no LSB to compare with} -body {
    adcmeasure::bit_weights {0.5}
} -returnCodes error -match glob -result {*two or more steps*}

cleanupTests
