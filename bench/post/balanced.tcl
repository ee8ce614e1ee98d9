set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools adcmeasure.tcl]

set vdd $env(SIGNOFF_VDD)
set table [waveform::read_table [file join $env(SIGNOFF_DIR) balanced.dat]]
set times [waveform::column $table time]
set pulses [adcmeasure::pulses $table v(ckc) $vdd]
if {[llength $pulses] != 3} {
    error "the clock gave [llength $pulses] whole pulses, not 3"
}

# HALF CYCLE
# CKC high at half supply, from the kit buffer.
set highs [lmap pulse $pulses {expr {[lindex $pulse 1] - [lindex $pulse 0]}}]
puts "half_cycle_ns = [format %.3f [expr {1e9 * [tcl::mathfunc::min {*}$highs]}]]"

# DECISIONS
# Each decision is timed from CKC at half supply until one second-stage output has crossed half
# supply, because with no input the output latch may keep its state. A decision that never comes
# fails here.
set worst 0.0
foreach copy {a b} start {low high} {
    set levels [adcmeasure::levels_after $table v(ckc) v(q$copy) $vdd {1 2 3}]
    set number 0
    foreach pulse $pulses {
        incr number
        lassign $pulse rise fall
        set first {}
        foreach output [list v(x$copy.op) v(x$copy.on)] {
            set crossing [lindex [waveform::cross $times [waveform::column $table $output] [expr {$vdd / 2}] rise $rise] 0]
            if {$crossing ne {} && $crossing < $fall && ($first eq {} || $crossing < $first)} {
                set first $crossing
            }
        }
        if {$first eq {}} {
            error "copy $copy made no decision in clock pulse $number"
        }
        set delay [expr {$first - $rise}]
        set difference [expr {[waveform::value_at $times [waveform::column $table v(in${copy}_p)] $rise] \
            - [waveform::value_at $times [waveform::column $table v(in${copy}_n)] $rise]}]
        puts "decision_${start}_start_${number}_ns = [format %.4f [expr {1e9 * $delay}]]"
        puts "input_${start}_start_${number}_uv = [format %.4g [expr {1e6 * $difference}]]"
        set worst [expr {max($worst, $delay)}]
    }
    # decisions after which Q still holds the state that it started in
    set kept [llength [lsearch -all -exact $levels [expr {$start eq "high"}]]]
    puts "kept_${start}_start = $kept"
}
puts "decision_ns = [format %.4f [expr {1e9 * $worst}]]"
