namespace eval converter {}

# WHOLE-CONVERTER RUN
# Writes and runs a deck of the macro in bench/common/adc_bench.spice with PD low and the given
# source line for VD, and returns the {time code} pair of every EOC. Reset is released after clock
# edge 0, so frame f samples from edge 3 + 16 f and ends with EOC at edge 19 + 16 f.
proc converter::edge_time {n} {
    expr {62.5e-9 / 2 + $n * 62.5e-9}
}

proc converter::run {folder root name title source frames} {
    global env
    set stop [expr {[converter::edge_time [expr {19 + 16 * ($frames - 1)}]] + 80e-9}]
    set bits [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat v(dout $bit )}]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* $name: $title"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts $channel [spicedeck::link_cosim [spicedeck::expand [file join $root bench common adc_bench.spice] $root] $folder]
    puts $channel "vpd pd 0 0"
    puts $channel $source
    puts $channel ".tran 0.5n [format %.6e $stop]"
    puts $channel ".save v(eoc) [join $bits] v(vd)"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "run"
    puts $channel "wrdata $name.dat v(eoc) [join $bits]"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    spicedeck::run $deck

    set conversions [adcmeasure::codes [waveform::read_table [file join $folder $name.dat]] v(eoc) $bits $env(SIGNOFF_VDD)]
    if {[llength $conversions] != $frames} {
        error "expected $frames conversions, found [llength $conversions]"
    }
    set frame 0
    foreach conversion $conversions {
        set expected [converter::edge_time [expr {19 + 16 * $frame}]]
        if {abs([lindex $conversion 0] - $expected) > 62.5e-9 / 2} {
            error "conversion of frame $frame ended at [format %.4g [lindex $conversion 0]] s, not near [format %.4g $expected] s"
        }
        incr frame
    }
    return $conversions
}
