set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools adcmeasure.tcl]

set vdd $env(SIGNOFF_VDD)
if {![info exists env(SIGNOFF_VREF)]} {
    error "SIGNOFF_VREF is not set, so the LSB is unknown"
}
set lsb [expr {2.0 * $env(SIGNOFF_VREF) / 1024}]
set table [waveform::read_table [file join $env(SIGNOFF_DIR) kickback.dat]]

# FRAMES
# Every reading sits 5 ns before a CKC rise, 26 ns into reset. The first frame starts from the
# operating point and is left out.
set frames [lrange [adcmeasure::frame_residues $table v(ckc) v(sample) v(inp) v(inn) $vdd 5e-9] 1 end]
set small {}
set large {}
foreach frame $frames {
    if {abs([dict get $frame difference]) < 10e-3} {
        lappend small $frame
    } else {
        lappend large $frame
    }
}
if {[llength $small] != 2 || [llength $large] != 2} {
    error "expected two frames at 1.2 mV and two at 50 mV after the first, found [llength $small] and [llength $large]"
}

# SIGN OF EVERY DECISION
# Q is high when INP was above INN.
set numbers {}
set number 0
foreach pulse [adcmeasure::pulses $table v(ckc) $vdd] {
    dict set numbers [lindex $pulse 0] [incr number]
}
set wrong 0
foreach frame $frames {
    set expected [expr {[dict get $frame difference] > 0}]
    set levels [adcmeasure::levels_after $table v(ckc) v(q) $vdd [lmap rise [dict get $frame rises] {dict get $numbers $rise}]]
    foreach level $levels {
        incr wrong [expr {$level != $expected}]
    }
}
puts "decision_errors = $wrong"

# RESIDUES
# Difference left on the floating inputs after each decision, against the one before the first.
proc worst {frames key} {
    set result 0.0
    foreach frame $frames {
        foreach value [dict get $frame $key] {
            if {abs($value) > abs($result)} {
                set result $value
            }
        }
    }
    return $result
}
set worst_small [expr {abs([worst $small residues])}]
set worst_large [expr {abs([worst $large residues])}]
set kick [expr {max($worst_small, $worst_large)}]
puts "kickback_small_mv = [format %.4f [expr {1e3 * $worst_small}]]"
puts "kickback_large_mv = [format %.4f [expr {1e3 * $worst_large}]]"
puts "kickback_mv = [format %.4f [expr {1e3 * $kick}]]"
puts "kickback_lsb = [format %.4f [expr {$kick / $lsb}]]"

# COMMON MODE
# Largest move of (INP + INN)/2 over one decision, with its sign.
puts "cm_drift_mv = [format %.4f [expr {1e3 * [worst $frames steps]}]]"
