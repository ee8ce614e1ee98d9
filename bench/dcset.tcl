set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools adcmeasure.tcl]
source [file join $root tools spicedeck.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VREF} {
    if {![info exists env($name)]} {
        error "$name is not set: dcset runs under signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vref $env(SIGNOFF_VREF)

# INPUTS AND FRAME TIMES
# Reset is released after clock edge 0, so frame f samples from edge 3 + 16 f and ends with eoc
# at edge 19 + 16 f. Each new input is applied at edge 13 + 16 f, halfway through the conversion
# of the frame before, so it has settled long before its own sampling starts.
set inputs {-1.1 -0.733333 -0.366667 0.0 0.366667 0.733333 1.1}
set levels [linsert $inputs 0 [lindex $inputs 0]]
set tclk 62.5e-9
proc edge_time {n} {
    global tclk
    expr {$tclk / 2 + $n * $tclk}
}

set source "vvd vd 0 pwl(0 [lindex $levels 0]"
for {set frame 1} {$frame < [llength $levels]} {incr frame} {
    set start [edge_time [expr {13 + 16 * ($frame - 1)}]]
    append source " [format %.6e $start] [lindex $levels [expr {$frame - 1}]]"
    append source " [format %.6e [expr {$start + 10e-9}]] [lindex $levels $frame]"
}
append source ")"
set stop [expr {[edge_time [expr {19 + 16 * ([llength $levels] - 1)}]] + 80e-9}]

# DECK
set deck [file join $folder dcset.sp]
set channel [open $deck w]
puts $channel "* dcset: miniwakeadc on seven DC inputs"
puts $channel ".include \"$env(SIGNOFF_HEADER)\""
puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
puts $channel [spicedeck::link_cosim [spicedeck::expand [file join $root bench common adc_bench.spice] $root] $folder]
puts $channel "vpd pd 0 0"
puts $channel $source
puts $channel ".tran 0.5n [format %.6e $stop]"
puts $channel ".save v(eoc) [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat v(dout $bit )}]] v(vd)"
puts $channel ".control"
puts $channel "set wr_singlescale"
puts $channel "set wr_vecnames"
puts $channel "run"
puts $channel "wrdata dcset.dat v(eoc) [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat v(dout $bit )}]]"
puts $channel ".endc"
puts $channel ".end"
close $channel
spicedeck::run $deck

# CODES
set bits [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat v(dout $bit )}]
set conversions [adcmeasure::codes [waveform::read_table [file join $folder dcset.dat]] v(eoc) $bits $vdd]
if {[llength $conversions] != [llength $levels]} {
    error "expected [llength $levels] conversions, found [llength $conversions]"
}
set codes {}
foreach conversion [lrange $conversions 1 end] input $inputs frame [lrange [lsearch -all $levels *] 1 end] {
    lassign $conversion time code
    set expected [edge_time [expr {19 + 16 * $frame}]]
    if {abs($time - $expected) > $tclk / 2} {
        error "conversion of frame $frame ended at [format %.4g $time] s, not near [format %.4g $expected] s"
    }
    lappend codes $code
    puts "code_[expr {$frame}] = $code"
}

# FIGURES
dict for {name value} [adcmeasure::linearity $inputs $codes $vref] {
    puts "$name = [format %.4g $value]"
}
