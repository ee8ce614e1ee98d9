set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools adcmeasure.tcl]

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

# WEIGHTS AND CARRIES
# Errors are against the end-point LSB. The row takes the worst carry, because the MSB's error is
# minus the sum of the others and the mid-scale DNL is twice it.
set weights [adcmeasure::bit_weights $steps]
foreach error [dict get $weights errors] carry [dict get $weights carry_dnl] bit {9 8 7 6 5 4 3 2 1 0} {
    puts "weight_error_$bit = [format %.4f $error]"
    puts "carry_dnl_$bit = [format %.4f $carry]"
}
set absolute [lmap value [dict get $weights errors] {expr {abs($value)}}]
set carries [lmap value [dict get $weights carry_dnl] {expr {abs($value)}}]
puts "lsb_mv = [format %.5f [expr {[dict get $weights lsb] * 1e3}]]"
puts "max_weight_error_lsb = [format %.4f [tcl::mathfunc::max {*}$absolute]]"
puts "max_carry_dnl_lsb = [format %.4f [tcl::mathfunc::max {*}$carries]]"

# TOP-PLATE PARASITIC
# The extracted wiring capacitance from TOP to every net but the bottom plates. MIM units are the
# design's own, the dummy unit included, and are not counted.
set channel [open $env(SIGNOFF_NETLIST) r]
set inside 0
set parasitic 0.0
set to_vss 0.0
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
        if {$other eq "vss"} {
            set to_vss [expr {$to_vss + $value}]
        }
    }
}
close $channel
if {$found != 1} {
    error "$env(SIGNOFF_NETLIST) holds $found subcircuits cdac, not one"
}
puts "top_parasitic_ff = [format %.2f [expr {$parasitic * 1e15}]]"

# TOP TO SUBSTRATE
# Magic's extraction joins the substrate to VSS through the tap rail, and the shield is on VSS too,
# so the netlist cannot tell them apart. The same layout is extracted once more with its substrate
# contacts erased, which leaves the substrate a node of its own, and TOP's capacitance to it is read
# from the .ext file. Its capacitance to the substrate and to VSS must add up to the netlist's TOP
# to VSS, so that both extractions are known to have seen the same layout.
set layout [file join $root build layout cdac.gds]
if {![file exists $layout]} {
    error "no layout at $layout"
}
set work [file join $env(SIGNOFF_DIR) substrate]
file delete -force $work
file mkdir $work
set channel [open [file join $work extract.tcl] w]
puts $channel [join [list "gds read $layout" "load cdac" "select top cell" "erase psc" \
    "extract do local" "extract no resistance" "extract all" "quit -noprompt"] \n]
close $channel
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
cd $work
exec magic -dnull -noconsole -rcfile $magicrc extract.tcl < /dev/null > extract.log 2>@1
cd $root
set path [file join $work cdac.ext]
if {![file exists $path]} {
    error "Magic wrote no $path (see [file join $work extract.log])"
}

set channel [open $path r]
set scale {}
set substrate {}
set top_substrate {}
set top_vss 0.0
foreach line [split [read $channel] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        scale {set scale [lindex $words 2]}
        substrate {set substrate [string trim [lindex $words 1] \"]}
        node {
            if {[lindex $words 1] eq "\"TOP\""} {
                set top_substrate [lindex $words 3]
            }
        }
        cap {
            set pair [lsort [lrange $words 1 2]]
            if {$pair eq [list "\"TOP\"" "\"VSS\""]} {
                set top_vss [expr {$top_vss + [lindex $words 3]}]
            }
        }
    }
}
close $channel
if {![string is double -strict $scale] || ![string is double -strict $top_substrate]} {
    error "$path gives no capacitance scale or no node TOP"
}
if {$substrate eq "" || $substrate eq "VSS"} {
    error "$path has the substrate on '$substrate', not on a node of its own"
}
set top_substrate [expr {$top_substrate * $scale * 1e-18}]
set top_vss [expr {$top_vss * $scale * 1e-18}]
set both [expr {$top_substrate + $top_vss}]
if {abs($both - $to_vss) > 0.01 * $to_vss} {
    error "TOP to the substrate and to VSS add up to [format %.2f [expr {$both * 1e15}]] fF,\
        not the netlist's [format %.2f [expr {$to_vss * 1e15}]] fF"
}
puts "top_substrate_ff = [format %.2f [expr {$top_substrate * 1e15}]]"
