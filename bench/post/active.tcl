set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools waveform.tcl]

set vdd $env(SIGNOFF_VDD)
set table [waveform::read_table [file join $env(SIGNOFF_DIR) active.dat]]
set times [waveform::column $table time]
set ends [waveform::cross $times [waveform::column $table v(eoc)] [expr {$vdd / 2}] rise]
if {[llength $ends] < 3} {
    error "expected three conversions, found [llength $ends]"
}
set supply [lmap analog [waveform::column $table i(vdda_source)] reference [waveform::column $table i(vref_source)] {
    expr {-($analog + $reference)}
}]
set start [lindex $ends 0]
set stop [lindex $ends 2]
puts "conversion_us = [format %.4f [expr {1e6 * ($stop - $start) / 2}]]"
puts "current_ua = [format %.3f [expr {1e6 * [waveform::average $times $supply $start $stop]}]]"
