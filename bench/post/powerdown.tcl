set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools adcmeasure.tcl]

set table [waveform::read_table [file join $env(SIGNOFF_DIR) powerdown.dat]]
set times [waveform::column $table time]
set supply [lmap analog [waveform::column $table i(vdda_source)] reference [waveform::column $table i(vref_source)] {
    expr {-($analog + $reference)}
}]

# Each window is the last microsecond of one polarity, after the latches and VCM have settled.
set positive [waveform::average $times $supply 2.0e-6 3.0e-6]
set negative [waveform::average $times $supply 4.5e-6 5.5e-6]
puts "current_positive_ua = [format %.5f [expr {1e6 * $positive}]]"
puts "current_negative_ua = [format %.5f [expr {1e6 * $negative}]]"
puts "current_ua = [format %.5f [expr {1e6 * max($positive, $negative)}]]"

# LOWEST INPUT
# Counted from the end of the first sampling phase after reset, as in the wake bench: before it the
# top plates carry the operating point's charge, set with every drive line low.
set lowest [adcmeasure::lowest_after $table v(xadc.sample) {v(vinp) v(vinn) v(xadc.xanalog.topp) v(xadc.xanalog.topn)} $env(SIGNOFF_VDD)]
puts "lowest_input_v = [format %.4f $lowest]"
