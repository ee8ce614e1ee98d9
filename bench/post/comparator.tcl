set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools adcmeasure.tcl]

set vdd $env(SIGNOFF_VDD)
set table [waveform::read_table [file join $env(SIGNOFF_DIR) comparator.dat]]
set times [waveform::column $table time]

# SIGN OF EVERY DECISION
# INP is above INN at edges 2, 4 and 6.
set levels [adcmeasure::levels_after $table v(ckc) v(q) $vdd {1 2 3 4 5 6}]
if {$levels ne {0 1 0 1 0 1}} {
    error "the latch read $levels after the six decisions, not 0 1 0 1 0 1"
}

# DECISION TIME
# From CKC at half supply until both latch outputs have crossed half supply.
set worst 0.0
foreach name {low_rise low_fall high_fall high_rise} delay [adcmeasure::decision_times $table v(ckc) {v(q) v(qb)} $vdd {2 3 5 6}] {
    puts "decision_${name}_ns = [format %.4f [expr {1e9 * $delay}]]"
    set worst [expr {max($worst, $delay)}]
}
puts "decision_ns = [format %.4f [expr {1e9 * $worst}]]"

# COMMON MODES
set edges [waveform::cross $times [waveform::column $table v(ckc)] [expr {$vdd / 2}] rise]
foreach name {cm_low_v cm_high_v} number {2 5} {
    set at [lindex $edges [expr {$number - 1}]]
    set plus [waveform::value_at $times [waveform::column $table v(inp)] $at]
    set minus [waveform::value_at $times [waveform::column $table v(inn)] $at]
    puts "$name = [format %.4f [expr {($plus + $minus) / 2}]]"
}

# SUPPLY CURRENT AND ENERGY
# One whole clock cycle around the third decision, one decision and its reset, as charge from
# VDDA. The current assumes ten decisions a microsecond.
set start [expr {[lindex $edges 2] - 5e-9}]
set average [waveform::average $times [waveform::column $table i(vdda)] $start [expr {$start + 62.5e-9}]]
puts "current_ua = [format %.3f [expr {-$average * 62.5e-9 * 1e7 * 1e6}]]"
puts "energy_fj = [format %.2f [expr {-$average * 62.5e-9 * $vdd * 1e15}]]"

# KICKBACK
# Largest move of INP - INN within 5 ns of a measured clock edge, against its value just before.
set difference [lmap plus [waveform::column $table v(inp)] minus [waveform::column $table v(inn)] {expr {$plus - $minus}}]
set kick 0.0
foreach number {2 3 5 6} {
    set edge [lindex $edges [expr {$number - 1}]]
    set before [waveform::value_at $times $difference [expr {$edge - 0.5e-9}]]
    set moves [lmap value $difference {expr {abs($value - $before)}}]
    set kick [expr {max($kick, [waveform::extreme max $times $moves $edge [expr {$edge + 5e-9}]])}]
}
puts "kickback_mv = [format %.3f [expr {1e3 * $kick}]]"
