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

# CLOCK PULSES
# {rise fall} of every whole high pulse of a clock, at half supply.
proc adcmeasure::pulses {table clock vdd} {
    set times [waveform::column $table time]
    set values [waveform::column $table $clock]
    set falls [waveform::cross $times $values [expr {$vdd / 2}] fall]
    set result {}
    foreach rise [waveform::cross $times $values [expr {$vdd / 2}] rise] {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend result [list $rise $fall]
                break
            }
        }
    }
    return $result
}

proc adcmeasure::pulse {pulses number} {
    if {$number < 1 || $number > [llength $pulses]} {
        error "the clock has [llength $pulses] whole pulses, so pulse $number does not exist"
    }
    return [lindex $pulses [expr {$number - 1}]]
}

# DECISION TIME
# For each chosen clock pulse (counted from 1), the delay from its rising edge until every listed
# latch output has crossed half supply. Each of them must cross before the clock falls again, so the
# bench must ask only for decisions that flip the latch.
proc adcmeasure::decision_times {table clock outputs vdd numbers} {
    set times [waveform::column $table time]
    set pulses [adcmeasure::pulses $table $clock $vdd]
    set delays {}
    foreach number $numbers {
        lassign [adcmeasure::pulse $pulses $number] edge end
        set last $edge
        foreach output $outputs {
            set crossing [lindex [waveform::cross $times [waveform::column $table $output] [expr {$vdd / 2}] either $edge] 0]
            if {$crossing eq {} || $crossing >= $end} {
                error "$output did not change while the clock was high in pulse $number"
            }
            set last [expr {max($last, $crossing)}]
        }
        lappend delays [expr {$last - $edge}]
    }
    return $delays
}

# LOGIC LEVEL AT THE END OF EACH CLOCK PULSE
# 1 or 0 for each chosen clock pulse, read from output 0.1 ns before the clock falls.
proc adcmeasure::levels_after {table clock output vdd numbers} {
    set times [waveform::column $table time]
    set pulses [adcmeasure::pulses $table $clock $vdd]
    set levels {}
    foreach number $numbers {
        set end [lindex [adcmeasure::pulse $pulses $number] 1]
        set level [waveform::value_at $times [waveform::column $table $output] [expr {$end - 0.1e-9}]]
        if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
            error "$output is at [format %.3f $level] V at the end of clock pulse $number, not a logic level"
        }
        lappend levels [expr {$level > $vdd / 2}]
    }
    return $levels
}

# LOWEST VOLTAGE ON A SET OF NODES
# From the first falling edge of strobe on, so that a bench can leave out its own start-up.
proc adcmeasure::lowest_after {table strobe nodes vdd} {
    set times [waveform::column $table time]
    set start [lindex [waveform::cross $times [waveform::column $table $strobe] [expr {$vdd / 2}] fall] 0]
    if {$start eq {}} {
        error "$strobe never fell"
    }
    return [tcl::mathfunc::min {*}[lmap node $nodes {
        waveform::extreme min $times [waveform::column $table $node] $start
    }]]
}

# RESIDUES ON FLOATING INPUTS
# One dict for each frame from a falling edge of sample to its next rise: the difference plus - minus
# and the common mode read before seconds ahead of the first clock rise, the difference left after
# each decision against that reference, and the common-mode step of each decision. A decision is
# read before seconds ahead of the next rise, or of where it would come for the last one, so the
# comparator must be back in reset by then and sample must still be low.
proc adcmeasure::frame_residues {table clock sample plus minus vdd before} {
    set times [waveform::column $table time]
    set clockValues [waveform::column $table $clock]
    set sampleValues [waveform::column $table $sample]
    set differences [lmap p [waveform::column $table $plus] m [waveform::column $table $minus] {expr {$p - $m}}]
    set commons [lmap p [waveform::column $table $plus] m [waveform::column $table $minus] {expr {($p + $m) / 2}}]
    set level [expr {$vdd / 2}]
    set sampleRises [waveform::cross $times $sampleValues $level rise]
    set falls [waveform::cross $times $sampleValues $level fall]
    if {$falls eq {}} {
        error "$sample never fell"
    }

    set frames {}
    foreach fall $falls {
        set end [lindex $times end]
        foreach candidate $sampleRises {
            if {$candidate > $fall} {
                set end $candidate
                break
            }
        }
        set rises [lmap rise [waveform::cross $times $clockValues $level rise $fall] {
            if {$rise >= $end} continue
            set rise
        }]
        if {[llength $rises] < 2} {
            error "the frame from [format %.4g $fall] s holds [llength $rises] clock rises, and two or more are needed"
        }
        set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
        set start [expr {[lindex $rises 0] - $before}]
        if {$start <= $fall} {
            error "the reference at [format %.4g $start] s comes before $sample fell"
        }
        set reads [lmap rise [lrange $rises 1 end] {expr {$rise - $before}}]
        lappend reads [expr {[lindex $rises end] + $period - $before}]
        if {[lindex $reads end] >= $end} {
            error "the reading after the last decision of the frame from [format %.4g $fall] s comes after $sample rose or the run ended"
        }

        set reference [waveform::value_at $times $differences $start]
        set previous [waveform::value_at $times $commons $start]
        set residues {}
        set steps {}
        foreach at $reads {
            lappend residues [expr {[waveform::value_at $times $differences $at] - $reference}]
            set common [waveform::value_at $times $commons $at]
            lappend steps [expr {$common - $previous}]
            set previous $common
        }
        lappend frames [dict create start $fall rises $rises difference $reference \
            common [waveform::value_at $times $commons $start] residues $residues steps $steps]
    }
    return $frames
}

# SNDR OF A COHERENT SINE
# codes: one conversion each, N in all, with exactly `cycles` periods of the input in the record.
# The signal is the DFT bin at `cycles`; noise and distortion are every other bin but DC.
proc adcmeasure::sndr {codes cycles} {
    set count [llength $codes]
    if {$count < 16} {
        error "a spectrum needs 16 or more conversions, found $count"
    }
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        error "cycles must be a whole number between 1 and [expr {$count / 2 - 1}], not $cycles"
    }
    set mean 0.0
    foreach code $codes {
        if {![string is double -strict $code]} {
            error "code '$code' is not a number"
        }
        set mean [expr {$mean + $code}]
    }
    set mean [expr {$mean / $count}]

    set pi [expr {acos(-1)}]
    set real 0.0; set imaginary 0.0; set power 0.0
    set index 0
    foreach code $codes {
        set value [expr {$code - $mean}]
        set angle [expr {2 * $pi * $cycles * $index / double($count)}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary + $value * sin($angle)}]
        set power [expr {$power + $value * $value}]
        incr index
    }
    set power [expr {$power / $count}]
    set signal [expr {2.0 * ($real * $real + $imaginary * $imaginary) / ($count * double($count))}]
    set rest [expr {$power - $signal}]
    if {$signal <= 0 || $rest <= 0} {
        error "no sine at bin $cycles, or nothing beside it"
    }
    return [dict create sndr_db [expr {10 * log10($signal / $rest)}] \
        amplitude_lsb [expr {sqrt(2 * $signal)}] \
        enob [expr {(10 * log10($signal / $rest) - 1.76) / 6.02}]]
}

# DNL AND INL FROM A RAMP HISTOGRAM
# codes from a ramp that overdrives both ends, so the end codes are cut off and every code in
# between should be hit equally often. Returns the worst DNL and INL in LSB, and the two lists.
proc adcmeasure::histogram_linearity {codes {bits 10}} {
    set top [expr {(1 << $bits) - 1}]
    set hits [lrepeat [expr {$top + 1}] 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $top} {
            error "code '$code' is not a $bits-bit code"
        }
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set inner [lrange $hits 1 end-1]
    set total [tcl::mathop::+ {*}$inner]
    if {[lindex $hits 0] == 0 || [lindex $hits end] == 0} {
        error "the ramp must overdrive both ends of the range"
    }
    set average [expr {$total / double([llength $inner])}]
    if {$average < 4} {
        error "[format %.1f $average] hits a code is too few for a histogram"
    }
    set dnl {}; set inl {}
    set sum 0.0
    foreach count $inner {
        set step [expr {$count / $average - 1.0}]
        lappend dnl $step
        set sum [expr {$sum + $step}]
        lappend inl $sum
    }
    # INL against the end-point line, which the cumulative sum already passes through at both ends
    set absolute [lmap value $dnl {expr {abs($value)}}]
    set inlAbsolute [lmap value $inl {expr {abs($value)}}]
    return [dict create dnl_lsb [tcl::mathfunc::max {*}$absolute] inl_lsb [tcl::mathfunc::max {*}$inlAbsolute] \
        dnl $dnl inl $inl missing_codes [llength [lsearch -all -exact $inner 0]]]
}

# BIT WEIGHTS AND CARRY DNL
# steps: each bit's step on the top plate, MSB first. The LSB is their sum over 2^n - 1, so the
# errors are against the end points and add up to zero. A bit's carry is any transition where it
# turns on as every lower bit turns off, so its DNL is its own error less those of the lower bits.
# Every code transition is one bit's carry.
proc adcmeasure::bit_weights {steps} {
    set count [llength $steps]
    if {$count < 2} {
        error "bit weights need two or more steps, not $count"
    }
    foreach step $steps {
        if {![string is double -strict $step] || $step <= 0} {
            error "step '$step' is not a positive number"
        }
    }
    set lsb [expr {[tcl::mathop::+ {*}$steps] / double((1 << $count) - 1)}]
    set errors {}
    set bit $count
    foreach step $steps {
        incr bit -1
        lappend errors [expr {$step / $lsb - (1 << $bit)}]
    }
    set lower 0.0
    set carries {}
    foreach error [lreverse $errors] {
        lappend carries [expr {$error - $lower}]
        set lower [expr {$lower + $error}]
    }
    return [dict create lsb $lsb errors $errors carry_dnl [lreverse $carries]]
}
