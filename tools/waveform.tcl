namespace eval waveform {
    namespace export read_table cross value_at average extreme
}

# READ A WRDATA TABLE
# The deck writes it with wr_singlescale and wr_vecnames set, so the first line names the columns
# and every later line holds the time and one value for each vector.
proc waveform::read_table {path} {
    if {![file readable $path]} {
        error "waveform table $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform table $path holds no data"
    }

    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set columns [llength $names]
    if {$columns < 2 || [string is double -strict [lindex $names 0]]} {
        error "waveform table $path has no header line of vector names"
    }
    foreach name $names {
        dict set table $name {}
    }

    set number 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "waveform table $path, line $number: [llength $words] fields where the header names $columns"
        }
        foreach name $names word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word]} {
                error "waveform table $path, line $number: '$word' is not a number"
            }
            dict lappend table $name [expr {double($word)}]
        }
        set time [lindex $words 0]
        if {$time < $previous} {
            error "waveform table $path, line $number: time runs backwards"
        }
        set previous $time
    }
    return $table
}

proc waveform::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "waveform table has no vector $name (it has [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# LEVEL CROSSINGS
# Times at which values cross level in the direction edge (rise, fall or either), by linear
# interpolation, from time after on.
proc waveform::cross {times values level edge {after -Inf}} {
    if {$edge ni {rise fall either}} {
        error "edge must be rise, fall or either, not '$edge'"
    }
    set found {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$lastValue < $level && $value >= $level}]
        set falling [expr {$lastValue > $level && $value <= $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set at [expr {$lastTime + ($level - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
            if {$at > $after} {
                lappend found $at
            }
        }
        set lastTime $time
        set lastValue $value
    }
    return $found
}

# VALUE AT A TIME
proc waveform::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $lastTime} {
                return $value
            }
            return [expr {$lastValue + ($value - $lastValue) * ($at - $lastTime) / ($time - $lastTime)}]
        }
        set lastTime $time
        set lastValue $value
    }
}

# AVERAGE OVER A WINDOW
# Trapezoidal integral of the interpolated waveform from start to stop, divided by the window.
proc waveform::average {times values start stop} {
    if {$stop <= $start} {
        error "window from $start to $stop is empty"
    }
    set edges [list $start [waveform::value_at $times $values $start]]
    set area 0.0
    set lastTime $start
    set lastValue [lindex $edges 1]
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $lastValue) * ($time - $lastTime)}]
        set lastTime $time
        set lastValue $value
    }
    set stopValue [waveform::value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($stopValue + $lastValue) * ($stop - $lastTime)}]
    return [expr {$area / ($stop - $start)}]
}

# EXTREMES
proc waveform::extreme {kind times values {start -Inf} {stop Inf}} {
    if {$kind ni {min max}} {
        error "extreme takes min or max, not '$kind'"
    }
    set best {}
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        if {$best eq {} || ($kind eq "min" && $value < $best) || ($kind eq "max" && $value > $best)} {
            set best $value
        }
    }
    if {$best eq {}} {
        error "no sample lies between $start and $stop"
    }
    return $best
}
