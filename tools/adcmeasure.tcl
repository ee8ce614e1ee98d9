# Figures of the converter from its sampled outputs: codes, best-fit line, wake-up time, decision time.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval adcmeasure {}

# CODES AT END OF CONVERSION
# One {time code} pair for each eoc pulse: the time of its rising edge, and the bits read in the
# middle of the pulse, where dout is stable. Bits are given MSB first. A bit between 20% and 80% of
# vdd is not a logic level.
proc adcmeasure::codes {table eoc bits vdd} {
    set times [waveform::column $table time]
    set eocValues [waveform::column $table $eoc]
    set rises [waveform::cross $times $eocValues [expr {$vdd / 2}] rise]
    set falls [waveform::cross $times $eocValues [expr {$vdd / 2}] fall]
    set result {}
    foreach rise $rises {
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq {}} {
            break
        }
        set middle [expr {($rise + $fall) / 2}]
        set code 0
        foreach bit $bits {
            set level [waveform::value_at $times [waveform::column $table $bit] $middle]
            if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
                error "bit $bit is at [format %.3f $level] V at [format %.4g $middle] s, not a logic level"
            }
            set code [expr {2 * $code + ($level > $vdd / 2)}]
        }
        lappend result [list $rise $code]
    }
    return $result
}

# LEAST-SQUARES LINE
proc adcmeasure::fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two or more points with one value each"
    }
    set sumX 0.0; set sumY 0.0; set sumXX 0.0; set sumXY 0.0
    foreach x $xs y $ys {
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
        set sumXX [expr {$sumXX + $x * $x}]
        set sumXY [expr {$sumXY + $x * $y}]
    }
    set spread [expr {$count * $sumXX - $sumX * $sumX}]
    if {$spread == 0} {
        error "every point has the same input"
    }
    set slope [expr {($count * $sumXY - $sumX * $sumY) / $spread}]
    set intercept [expr {($sumY - $slope * $sumX) / $count}]
    return [list $slope $intercept]
}

# DC LINEARITY
# inputs in volts (differential), codes offset binary. One LSB is 2 vref / 1024, so the ideal slope
# is 512 / vref codes a volt and the ideal line passes 511.5 at zero input.
proc adcmeasure::linearity {inputs codes vref} {
    lassign [adcmeasure::fit $inputs $codes] slope intercept
    set worst 0.0
    foreach input $inputs code $codes {
        set error [expr {abs($code - ($slope * $input + $intercept))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    set ideal [expr {512.0 / $vref}]
    return [dict create max_error_lsb $worst \
        gain_error_pct [expr {100.0 * ($slope / $ideal - 1.0)}] \
        offset_lsb [expr {$intercept - 511.5}] \
        code_low [tcl::mathfunc::min {*}$codes] \
        code_high [tcl::mathfunc::max {*}$codes]]
}

# WAKE-UP TIME
# conversions: {time code} pairs in time order. The last one is the steady-state reference; the
# result is the time from release to the first conversion after it within tolerance of that code.
proc adcmeasure::wake_time {release conversions tolerance} {
    set after {}
    foreach conversion $conversions {
        if {[lindex $conversion 0] > $release} {
            lappend after $conversion
        }
    }
    if {[llength $after] < 2} {
        error "wake-up needs two or more conversions after release, found [llength $after]"
    }
    set reference [lindex $after end 1]
    foreach conversion $after {
        lassign $conversion time code
        if {abs($code - $reference) <= $tolerance} {
            return [expr {$time - $release}]
        }
    }
}

# DECISION TIME
# For each chosen rising edge of the comparator clock (counted from 1), the delay until every listed
# latch output has crossed half supply. Each of them must cross before the clock falls again, so the
# bench must ask only for decisions that flip the latch.
proc adcmeasure::decision_times {table clock outputs vdd edges} {
    set times [waveform::column $table time]
    set half [expr {$vdd / 2}]
    set clockValues [waveform::column $table $clock]
    set rises [waveform::cross $times $clockValues $half rise]
    set falls [waveform::cross $times $clockValues $half fall]
    set delays {}
    foreach number $edges {
        if {$number < 1 || $number > [llength $rises]} {
            error "the clock has [llength $rises] rising edges, so edge $number does not exist"
        }
        set edge [lindex $rises [expr {$number - 1}]]
        set end Inf
        foreach fall $falls {
            if {$fall > $edge} {
                set end $fall
                break
            }
        }
        set last $edge
        foreach output $outputs {
            set crossing [lindex [waveform::cross $times [waveform::column $table $output] $half either $edge] 0]
            if {$crossing eq {} || $crossing >= $end} {
                error "$output did not change while the clock was high after edge $number"
            }
            set last [expr {max($last, $crossing)}]
        }
        lappend delays [expr {$last - $edge}]
    }
    return $delays
}

# LOGIC LEVEL AT THE END OF EACH CLOCK PULSE
# 1 or 0 for each chosen rising clock edge, read from output just before the clock falls again.
proc adcmeasure::levels_after {table clock output vdd edges} {
    set times [waveform::column $table time]
    set half [expr {$vdd / 2}]
    set clockValues [waveform::column $table $clock]
    set rises [waveform::cross $times $clockValues $half rise]
    set falls [waveform::cross $times $clockValues $half fall]
    set levels {}
    foreach number $edges {
        set edge [lindex $rises [expr {$number - 1}]]
        set end {}
        foreach fall $falls {
            if {$fall > $edge} {
                set end $fall
                break
            }
        }
        if {$edge eq {} || $end eq {}} {
            error "the clock has no whole pulse at edge $number"
        }
        set level [waveform::value_at $times [waveform::column $table $output] [expr {$end - 0.1e-9}]]
        if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
            error "$output is at [format %.3f $level] V at the end of clock pulse $number, not a logic level"
        }
        lappend levels [expr {$level > $half}]
    }
    return $levels
}
