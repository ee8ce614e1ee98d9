set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools adcmeasure.tcl]

set vdd $env(SIGNOFF_VDD)
set table [waveform::read_table [file join $env(SIGNOFF_DIR) wake.dat]]
set times [waveform::column $table time]

set release [lindex [waveform::cross $times [waveform::column $table v(pd)] [expr {$vdd / 2}] fall] 0]
if {$release eq {}} {
    error "PD was never released"
}
set bits [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat v(dout $bit )}]
set conversions {}
foreach conversion [adcmeasure::codes $table v(eoc) $bits $vdd] {
    if {[lindex $conversion 0] > $release} {
        lappend conversions $conversion
    }
}
if {[llength $conversions] != 3} {
    error "expected three conversions after release, found [llength $conversions]"
}
foreach conversion $conversions index {1 2 3} {
    puts "code_$index = [lindex $conversion 1]"
}
puts "wake_us = [format %.4f [expr {1e6 * [adcmeasure::wake_time $release $conversions 3]}]]"

# FIRST FRAME'S COMMON MODE
# Taken on the top plates at the end of the first sampling phase after release.
set sampleEnd [lindex [waveform::cross $times [waveform::column $table v(xadc.sample)] [expr {$vdd / 2}] fall $release] 0]
if {$sampleEnd eq {}} {
    error "no sampling phase ended after release"
}
set topP [waveform::value_at $times [waveform::column $table v(xadc.xanalog.topp)] $sampleEnd]
set topN [waveform::value_at $times [waveform::column $table v(xadc.xanalog.topn)] $sampleEnd]
puts "first_frame_cm_v = [format %.4f [expr {($topP + $topN) / 2}]]"

# LOWEST INPUT
# Counted from the end of the first sampling phase after reset. Before it the top plates carry the
# operating point's charge, which is set with every drive line low, a state that the logic never
# holds: the co-simulated logic has no outputs until the run starts.
set lowest [adcmeasure::lowest_after $table v(xadc.sample) {v(vinp) v(vinn) v(xadc.xanalog.topp) v(xadc.xanalog.topn)} $vdd]
puts "lowest_input_v = [format %.4f $lowest]"
