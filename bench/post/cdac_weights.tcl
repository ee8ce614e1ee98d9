set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools waveform.tcl]

set table [waveform::read_table [file join $env(SIGNOFF_DIR) cdac_weights.dat]]
set times [waveform::column $table time]
set top [waveform::column $table v(top)]

# STEPS
# Bit 9 rises at 200 ns and each lower bit 200 ns later. Its plates leave VREF for VSS, so the top
# plate falls.
set steps {}
for {set bit 9} {$bit >= 0} {incr bit -1} {
    set rise [expr {200e-9 + (9 - $bit) * 200e-9}]
    set before [waveform::value_at $times $top [expr {$rise - 5e-9}]]
    set after [waveform::value_at $times $top [expr {$rise + 145e-9}]]
    set step [expr {$before - $after}]
    if {$step <= 0} {
        error "bit $bit moved the top plate by [format %.4g $step] V, not down"
    }
    lappend steps $step
}

# WEIGHTS
# The LSB is the sum of the ten steps over 1023, so the errors are against the end points.
set lsb [expr {[tcl::mathop::+ {*}$steps] / 1023.0}]
set worst 0.0
foreach step $steps bit {9 8 7 6 5 4 3 2 1 0} {
    set error [expr {$step / $lsb - (1 << $bit)}]
    puts "weight_error_$bit = [format %.4f $error]"
    set worst [expr {max($worst, abs($error))}]
}
puts "lsb_mv = [format %.5f [expr {$lsb * 1e3}]]"
puts "max_weight_error_lsb = [format %.4f $worst]"

# TOP-PLATE PARASITIC
# The extracted wiring capacitance from TOP to every net but the bottom plates. MIM units are the
# design's own, the dummy unit included, and are not counted.
set channel [open $env(SIGNOFF_NETLIST) r]
set inside 0
set parasitic 0.0
set found 0
foreach line [split [read $channel] \n] {
    set words [regexp -all -inline {\S+} $line]
    set keyword [string tolower [lindex $words 0]]
    if {$keyword eq ".subckt" && [string tolower [lindex $words 1]] eq "cdac"} {
        set inside 1
        incr found
    } elseif {$inside && $keyword eq ".ends"} {
        set inside 0
    } elseif {$inside && [string match -nocase c* $keyword]} {
        lassign [lmap node [lrange $words 1 2] {string tolower $node}] first second
        if {"top" ni [list $first $second]} continue
        set other [expr {$first eq "top" ? $second : $first}]
        if {[regexp {^bot[0-9]$} $other]} continue
        set value [lindex $words 3]
        if {![string is double -strict $value]} {
            error "capacitor [lindex $words 0] has the value '$value', not a plain number"
        }
        set parasitic [expr {$parasitic + $value}]
    }
}
close $channel
if {$found != 1} {
    error "$env(SIGNOFF_NETLIST) holds $found subcircuits cdac, not one"
}
puts "top_parasitic_ff = [format %.2f [expr {$parasitic * 1e15}]]"
