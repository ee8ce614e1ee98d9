namespace eval modelparameters {
    variable period 62.5e-9
    variable level_offsets {-0.55 -0.275 0.0 0.275 0.55}
    variable gain_levels {0.1 0.3 0.5 0.7 0.9 1.1}
    variable decision_levels {10e-3 1e-3 0.1e-3}
    variable noise_band {1e3 100e9}
    variable noise_slices 5
    variable kick_codes {32 992 512}
    variable kick_reach 32e-3
    variable kick_decisions 9
    variable noise_method "ngspice .noise with FN and FP held at five levels of their fall within a window T, weighted by sinc^2(pi f T) from 1 kHz up, T ending at 90% of that fall or where FN and FP lie 50 mV apart"
}

# ENTRY POINT
# The decks run as tasks of spicedeck::graph, side by side where they do not need each other's
# results. A bench that runs a deck of its own beside them adds it to the task list and reads the
# parameters with modelparameters::collect.
proc modelparameters::measure {folder header netlist vdd vref root} {
    set context [modelparameters::context $folder $header $netlist $vdd $vref $root]
    modelparameters::collect $context [spicedeck::graph [modelparameters::tasks $context]]
}

proc modelparameters::context {folder header netlist vdd vref root} {
    foreach tool {adcmeasure spicedeck} {
        uplevel #0 [list source [file join $root tools $tool.tcl]]
    }
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }
    foreach {name value} [list vdd $vdd vref $vref] {
        if {![modelparameters::is_number $value] || $value <= 0} {
            error "$name must be a positive number, not '$value'"
        }
    }
    file mkdir $folder

    # ngspice runs in the folder, so every path is made absolute.
    return [dict create folder [file normalize $folder] header [file normalize $header] \
        netlist [file normalize $netlist] vdd $vdd vref $vref \
        wire [modelparameters::wire_loads [file join $root spice adc_analog.spice]] \
        weights [modelparameters::weights $netlist]]
}

# Name, needs and command of each parameter run, for spicedeck::graph.
proc modelparameters::tasks {context} {
    list \
        sampling {} [list modelparameters::sampling $context] \
        arrays {} [list modelparameters::arrays $context] \
        edge {} [list modelparameters::edge_tracking $context] \
        offset {} [list modelparameters::offset $context] \
        kick {sampling arrays} [list modelparameters::kick $context] \
        decision {offset} [list modelparameters::decision $context] \
        noise {decision} [list modelparameters::window_noise $context noise integration_s noise_levels] \
        noise_regeneration {decision} [list modelparameters::window_noise $context noise_regeneration regeneration_s regeneration_levels]
}

proc modelparameters::collect {context results} {
    set result [dict get $context weights]
    set result [dict merge $result [dict get $results sampling] [dict get $results arrays] [dict get $results edge]]
    set result [dict merge $result [dict get $results kick]]
    dict set result offset_v [dict get $results offset]
    set decision [dict get $results decision]
    set result [dict merge $result [dict remove $decision integration_s noise_levels regeneration_s regeneration_levels]]

    # The model takes the larger of the two noise estimates, because neither window is known to
    # be the right one.
    set short [dict get $results noise]
    set long [dict get $results noise_regeneration]
    set result [dict merge $result $short]
    dict set result noise_estimate_v [dict get $short noise_v]
    dict set result noise_regeneration_v [dict get $long noise_v]
    dict set result noise_regeneration_s [dict get $long noise_integration_s]
    dict set result noise_v [expr {max([dict get $short noise_v], [dict get $long noise_v])}]
    return $result
}

proc modelparameters::kick {context sampling arrays} {
    modelparameters::code_offsets $context [dict get $arrays alpha] [dict get $sampling gain_levels_v] [dict get $sampling gains]
}

proc modelparameters::edge_tracking {context} {
    spicedeck::run [modelparameters::sampling_edge_deck $context]
    modelparameters::sampling_edge $context
}

proc modelparameters::window_noise {context name window levels decision} {
    modelparameters::noise $context $name [dict get $decision $window] [dict get $decision $levels]
}

# WIRE LOADS
# The decks take the estimated wiring between blocks from the analog core's own netlist, so that
# the two cannot drift apart.
proc modelparameters::wire_loads {path} {
    set text [modelparameters::read_text $path]
    set loads [dict create]
    foreach {name net} {top TOPP sample SAMPLE ckc CKC} {
        if {![regexp -line "^cwire\\S*\\s+$net\\s+VSS\\s+(\\S+)\\s*$" $text -> value]} {
            error "$path holds no wire load on $net"
        }
        dict set loads $name $value
    }
    return $loads
}

# DECKS
# Every figure is read from a wrdata table and not from .meas, because a failed .meas keeps its old
# value.
proc modelparameters::write_deck {context name title body} {
    set path [file join [dict get $context folder] $name.sp]
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include \"[dict get $context header]\""
    puts $channel ".include \"[dict get $context netlist]\""
    puts $channel $body
    puts $channel ".end"
    close $channel
    return $path
}

proc modelparameters::number {value} {
    format %.9g $value
}

# Tcl takes nan and inf for doubles, so they are refused here.
proc modelparameters::is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Whole text of a file, which must be there.
proc modelparameters::read_text {path {kind {}}} {
    if {![file readable $path]} {
        error "[string trim "$kind $path"] is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Piecewise-linear source that holds each level from its time on and moves to it in edge seconds.
proc modelparameters::steps {name node times levels {edge 0.2e-9}} {
    set points "0 [modelparameters::number [lindex $levels 0]]"
    foreach time [lrange $times 1 end] previous [lrange $levels 0 end-1] level [lrange $levels 1 end] {
        append points " [modelparameters::number $time] [modelparameters::number $previous]"
        append points " [modelparameters::number [expr {$time + $edge}]] [modelparameters::number $level]"
    }
    return "$name $node 0 pwl($points)"
}

# CAPACITOR WEIGHTS FROM THE NETLIST
# The cdac ports are TOP, the ten drive bits from bit 9 down, then the supplies. Each drive bit is
# followed through the transistors that it gates to the one bottom-plate net that they drive, and
# the MIM units on that net are counted. Units on TOP with an undriven bottom plate are dummies.
# The netlist is the extracted one once the array is drawn: its wiring capacitors (C elements) and
# the ring's units, with both plates on VSS, are not units and are left out.
proc modelparameters::weights {netlist} {
    set text [modelparameters::read_text $netlist netlist]

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne {} && ![string match {\**} $line]} {
            lappend lines $line
        }
    }

    set inside 0
    set body {}
    set ports {}
    foreach line $lines {
        set words [modelparameters::words $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside && $keyword eq ".subckt" && [string tolower [lindex $words 1]] eq "cdac"} {
            set inside 1
            set ports [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                string tolower $word
            }]
        } elseif {$inside && $keyword eq ".ends"} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $words
        }
    }
    if {$inside != 2} {
        error "netlist $netlist holds no whole .subckt cdac"
    }
    if {[llength $ports] < 12} {
        error "cdac has [llength $ports] ports, and TOP, ten drive bits and the supplies are needed"
    }
    set top [lindex $ports 0]
    set bits [lrange $ports 1 10]
    set supplies [lrange $ports 11 end]

    # DEVICES
    set capacitors {}
    set transistors {}
    foreach words $body {
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set nodes {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend nodes [string tolower $word]
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set count [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        if {![string is integer -strict $count] || $count < 1} {
            error "instance [lindex $words 0] of cdac has m=$count, not a whole number"
        }
        if {[string match *cap_mim* $model]} {
            if {[llength $nodes] != 2} {
                error "capacitor [lindex $words 0] of cdac has [llength $nodes] terminals"
            }
            foreach key {w l} {
                if {![dict exists $parameters $key] || ![modelparameters::is_number [dict get $parameters $key]]} {
                    error "capacitor [lindex $words 0] of cdac has no plain number for $key"
                }
            }
            lappend capacitors [list $nodes $count [dict get $parameters w] [dict get $parameters l]]
        } elseif {[string match *fet* $model]} {
            if {[llength $nodes] != 4} {
                error "transistor [lindex $words 0] of cdac has [llength $nodes] terminals"
            }
            lappend transistors $nodes
        }
    }
    if {$capacitors eq {}} {
        error "cdac holds no MIM capacitor"
    }

    # BOTTOM PLATE OF EACH BIT
    set bottoms {}
    foreach bit $bits {
        set driven {}
        foreach nodes $transistors {
            lassign $nodes drain gate source
            if {$gate ne $bit} {
                continue
            }
            foreach net [list $drain $source] {
                if {$net ni $supplies && $net ni $driven} {
                    lappend driven $net
                }
            }
        }
        if {[llength $driven] != 1} {
            error "drive $bit of cdac reaches [llength $driven] bottom-plate nets ([join $driven {, }]), not one"
        }
        lappend bottoms [lindex $driven 0]
    }

    # UNITS
    set units [lrepeat 10 0]
    set dummy 0
    set width [lindex $capacitors 0 2]
    set length [lindex $capacitors 0 3]
    foreach capacitor $capacitors {
        lassign $capacitor nodes count w l
        if {$top ni $nodes} {
            continue
        }
        if {abs($w - $width) > 1e-9 || abs($l - $length) > 1e-9} {
            error "cdac units differ in size ($width x $length um against $w x $l um)"
        }
        set other [lindex $nodes [expr {1 - [lsearch -exact $nodes $top]}]]
        set index [lsearch -exact $bottoms $other]
        if {$index >= 0} {
            lset units $index [expr {[lindex $units $index] + $count}]
        } else {
            incr dummy $count
        }
    }
    foreach bit $bits count $units {
        if {$count == 0} {
            error "drive $bit of cdac switches no unit"
        }
    }
    return [dict create weights_p $units weights_n $units dummy_units $dummy \
        unit_w_um [expr {double($width)}] unit_l_um [expr {double($length)}]]
}

# Words of a netlist line. Quoted and braced expressions are emptied first, so that their spaces
# cannot split them.
proc modelparameters::words {line} {
    regsub -all {'[^']*'} $line {''} line
    regsub -all {\{[^\}]*\}} $line {{}} line
    regsub -all {\s*=\s*} $line = line
    return [regexp -all -inline {\S+} $line]
}

# ARRAYS AND SAMPLER
# Two transients. The short one holds two parts. Pairs of copies of the input path sample +-d at
# each gain level and keep the sampling code, so that their held differences give the samplers' own
# gain while the top plates stay inside the rails. The capacitance part steps the top plate of one
# side at the sampling code, once with the sampler, comparator and wiring on it and once with the
# array alone. The long transient holds the attenuation copy, which samples a differential DC input,
# opens the samplers and steps the code to 0 and then to 1023 with the comparator in reset. The
# tracking delay has a transient of its own at the sampling edge.
proc modelparameters::sampling {context} {
    variable gain_levels
    set vdd [dict get $context vdd]
    set common [expr {$vdd / 2}]
    set read 45e-9
    set step_start 10e-9
    set step 10e-3
    set stop 50e-9

    # SAMPLING GAIN
    # The copy at 0.1 V stands in for the attenuation copy of the long transient. SAMPLE then
    # carries the same load, and falls at the same rate, as when one transient held every copy.
    set sampling_p "vddd [lrepeat 9 0]"
    set sampling_n "0 [lrepeat 9 vddd]"
    set body [modelparameters::array_supplies $context]
    lappend body "* SAMPLING GAIN" {*}[modelparameters::sampling_clock $context]
    set copies [list stand_in_ 0.1]
    set index 0
    foreach level $gain_levels {
        incr index
        lappend copies gain_plus${index}_ $level gain_minus${index}_ -$level
    }
    foreach {prefix input} $copies {
        lappend body {*}[modelparameters::input_path $context $prefix $input $sampling_p $sampling_n]
    }
    lappend body {}

    # CAPACITANCE
    set stepped [list $common [expr {$common + $step}]]
    lappend body "* TOP-PLATE CAPACITANCE" \
        "vsample_off sample_off 0 0" \
        [modelparameters::steps vcap_top cap_top [list 0 $step_start] $stepped 1e-9] \
        "rcap_vin vcm cap_vin 1k" \
        "xcap_sampler cap_vin cap_top sample_off vdda 0 sampler" \
        "xcap_array cap_top [join $sampling_n] vref 0 cdac" \
        "xcap_comparator cap_top vcm ckc cap_q cap_qb vdda 0 comparator" \
        "ccap_wire cap_top 0 [dict get $context wire top]" \
        [modelparameters::steps vunits_top units_top [list 0 $step_start] $stepped 1e-9] \
        "xunits_array units_top [join $sampling_n] vref 0 cdac"

    set vectors {v(sample) i(vcap_top) i(vunits_top)}
    for {set index 1} {$index <= [llength $gain_levels]} {incr index} {
        foreach sign {plus minus} {
            lappend vectors v(gain_${sign}${index}_topp) v(gain_${sign}${index}_topn)
        }
    }
    set title "model parameters: sampling gain and top-plate capacitance"
    set table [modelparameters::array_run $context sampling $title $body $vectors $stop]
    set times [waveform::column $table time]

    # READINGS
    modelparameters::sample_fall $times [waveform::column $table v(sample)] $vdd $read
    set held_plus {}
    set held_minus {}
    for {set index 1} {$index <= [llength $gain_levels]} {incr index} {
        foreach sign {plus minus} {
            set values [lmap top_p [waveform::column $table v(gain_${sign}${index}_topp)] \
                top_n [waveform::column $table v(gain_${sign}${index}_topn)] {expr {$top_p - $top_n}}]
            lappend held_$sign [waveform::value_at $times $values $read]
        }
    }
    set gains [modelparameters::gain_table $gain_levels $held_plus $held_minus]

    set window [list [expr {$step_start - 5e-9}] [expr {$step_start + 35e-9}]]
    set c_top [modelparameters::capacitance $times [waveform::column $table i(vcap_top)] {*}$window $step]
    set c_array [modelparameters::capacitance $times [waveform::column $table i(vunits_top)] {*}$window $step]
    return [dict create gain_levels_v $gain_levels gains $gains c_top_f $c_top c_array_f $c_array]
}

proc modelparameters::arrays {context} {
    set vdd [dict get $context vdd]
    set vref [dict get $context vref]
    set common [expr {$vdd / 2}]
    set difference 0.1
    set code_times {0 50e-9 150e-9}
    set codes {512 0 1023}
    set reads {45e-9 140e-9 240e-9}
    set settle 10e-9
    set stop 250e-9

    # ATTENUATION
    set body [modelparameters::array_supplies $context]
    lappend body "* ATTENUATION" {*}[modelparameters::sampling_clock $context]
    foreach side {p n} {
        foreach bit {9 8 7 6 5 4 3 2 1 0} {
            set drive [lmap code $codes {
                set value [expr {($code >> $bit) & 1}]
                expr {($side eq "n" ? 1 - $value : $value) * $vdd}
            }]
            lappend body [modelparameters::steps vd$side${bit}_source d$side${bit}_in $code_times $drive] \
                "xd$side${bit}_buffer d$side${bit}_in 0 0 vddd vddd d$side$bit sky130_fd_sc_hd__buf_2"
        }
    }
    lappend body {*}[modelparameters::input_path $context {} $difference \
        "dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0" "dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0"] {}
    set vectors {v(topp) v(topn) v(sample)}

    set title "model parameters: array attenuation"
    set table [modelparameters::array_run $context arrays $title $body $vectors $stop]
    set times [waveform::column $table time]

    # READINGS
    modelparameters::sample_fall $times [waveform::column $table v(sample)] $vdd [lindex $code_times 1]
    set differences [lmap plus [waveform::column $table v(topp)] minus [waveform::column $table v(topn)] {expr {$plus - $minus}}]
    set held_differences {}
    foreach at $reads {
        set value [waveform::value_at $times $differences $at]
        set before [waveform::value_at $times $differences [expr {$at - $settle}]]
        if {abs($value - $before) > 0.1e-3} {
            error "TOPP - TOPN still moved by [format %.3g [expr {$value - $before}]] V in the $settle s before [format %.4g $at] s"
        }
        lappend held_differences $value
    }
    if {abs([lindex $held_differences 0] - $difference) > 10e-3} {
        error "the samplers held [format %.4g [lindex $held_differences 0]] V of a $difference V input"
    }
    set alpha [modelparameters::attenuation [lindex $codes 1] [lindex $held_differences 1] \
        [lindex $codes 2] [lindex $held_differences 2] $vref]

    return [dict create alpha $alpha]
}

proc modelparameters::array_supplies {context} {
    set vdd [dict get $context vdd]
    list "* SUPPLIES" \
        "vdda vdda 0 [modelparameters::number $vdd]" \
        "vddd vddd 0 [modelparameters::number $vdd]" \
        "vref_source vref_pin 0 [modelparameters::number [dict get $context vref]]" \
        "rref vref_pin vref 1" \
        "vcm vcm 0 [modelparameters::number [expr {$vdd / 2}]]" {}
}

# SAMPLE falls at 20 ns, and CKC stays low so that every comparator is held in reset.
proc modelparameters::sampling_clock {context} {
    list [modelparameters::steps vsample_source sample_in {0 20e-9} [list [dict get $context vdd] 0]] \
        "xsample_buffer sample_in 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4" \
        "vckc_source ckc_in 0 0" \
        "xckc_buffer ckc_in 0 0 vddd vddd ckc sky130_fd_sc_hd__buf_4" \
        "cwiresample sample 0 [dict get $context wire sample]" \
        "cwireckc ckc 0 [dict get $context wire ckc]"
}

# One copy of the converter's input path, its sources input/2 either side of the common mode.
proc modelparameters::input_path {context prefix input drive_p drive_n} {
    set common [expr {[dict get $context vdd] / 2}]
    list \
        "v${prefix}inp_source ${prefix}inp_source 0 [modelparameters::number [expr {$common + $input / 2}]]" \
        "v${prefix}inn_source ${prefix}inn_source 0 [modelparameters::number [expr {$common - $input / 2}]]" \
        "r${prefix}inp ${prefix}inp_source ${prefix}vinp 1k" \
        "r${prefix}inn ${prefix}inn_source ${prefix}vinn 1k" \
        "x${prefix}samplep ${prefix}vinp ${prefix}topp sample vdda 0 sampler" \
        "x${prefix}samplen ${prefix}vinn ${prefix}topn sample vdda 0 sampler" \
        "x${prefix}arrayp ${prefix}topp [join $drive_p] vref 0 cdac" \
        "x${prefix}arrayn ${prefix}topn [join $drive_n] vref 0 cdac" \
        "x${prefix}comparator ${prefix}topp ${prefix}topn ckc ${prefix}cmp ${prefix}cmpb vdda 0 comparator" \
        "x${prefix}cmpload 0 ${prefix}cmp 0 0 vddd vddd ${prefix}cmp_sampled sky130_fd_sc_hd__dfxtp_1" \
        "c${prefix}wiretopp ${prefix}topp 0 [dict get $context wire top]" \
        "c${prefix}wiretopn ${prefix}topn 0 [dict get $context wire top]"
}

# Both array decks take a 0.1 ns largest step.
proc modelparameters::array_run {context name title body vectors stop} {
    lappend body {} ".control" \
        "set num_threads=1" \
        "save [join $vectors]" \
        "tran 0.1n [modelparameters::number $stop]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.dat [join $vectors]" \
        ".endc"
    spicedeck::run [modelparameters::write_deck $context $name $title [join $body \n]]
    return [waveform::read_table [file join [dict get $context folder] $name.dat]]
}

proc modelparameters::sample_fall {times sample vdd before} {
    set falls [waveform::cross $times $sample [expr {$vdd / 2}] fall]
    if {[llength $falls] != 1 || [lindex $falls 0] > $before} {
        error "SAMPLE did not fall once before [format %.4g $before] s"
    }
}

# Odd gain g(d) = (held(+d) - held(-d)) / 2d at each level d, from the differences that the sampler
# pairs held at +d and -d.
proc modelparameters::gain_table {levels plus minus} {
    if {[llength $levels] < 2 || [llength $plus] != [llength $levels] || [llength $minus] != [llength $levels]} {
        error "the gain table needs two or more levels with a held difference at each sign of each"
    }
    set previous 0
    set gains {}
    foreach level $levels high $plus low $minus {
        foreach value [list $level $high $low] {
            if {![modelparameters::is_number $value]} {
                error "the gain table needs numbers, not '$value'"
            }
        }
        if {$level <= $previous} {
            error "gain levels must rise from above zero ([join $levels {, }])"
        }
        set previous $level
        set gain [expr {($high - $low) / (2.0 * $level)}]
        if {abs($gain - 1) > 0.1} {
            error "the samplers held [format %.4g $high] V and [format %.4g $low] V of +-$level V"
        }
        lappend gains $gain
    }
    return $gains
}

# g(|d|) linear between the table's levels and flat beyond its ends, as in the model.
proc modelparameters::gain_at {levels gains difference} {
    if {[llength $levels] < 1 || [llength $levels] != [llength $gains]} {
        error "a gain table needs one gain a level"
    }
    if {![modelparameters::is_number $difference]} {
        error "gain at '$difference' needs a number"
    }
    set size [expr {abs($difference)}]
    if {$size <= [lindex $levels 0]} {
        return [lindex $gains 0]
    }
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] below [lrange $gains 0 end-1] above [lrange $gains 1 end] {
        if {$size <= $high} {
            return [expr {$below + ($above - $below) * ($size - $low) / ($high - $low)}]
        }
    }
    return [lindex $gains end]
}

# Attenuation from the differences TOPP - TOPN held at two codes, by
# TOPP - TOPN = (VINP - VINN) - 2 alpha VREF (c - 512) / 1024.
proc modelparameters::attenuation {code_a difference_a code_b difference_b vref} {
    foreach value [list $code_a $difference_a $code_b $difference_b $vref] {
        if {![modelparameters::is_number $value]} {
            error "attenuation needs numbers, not '$value'"
        }
    }
    if {$code_a == $code_b} {
        error "attenuation needs two different codes"
    }
    set alpha [expr {-($difference_b - $difference_a) / (2.0 * $vref * ($code_b - $code_a) / 1024.0)}]
    if {$alpha <= 0.5 || $alpha > 1.0} {
        error "attenuation [format %.4g $alpha] lies outside 0.5 to 1"
    }
    return $alpha
}

# Capacitance from the charge that a source delivers over a window that holds one voltage step.
# ngspice counts a source current positive into its + terminal, so the charge given to the node is
# the negative integral.
proc modelparameters::capacitance {times currents start stop step} {
    set charge [expr {-[waveform::average $times $currents $start $stop] * ($stop - $start)}]
    set capacitance [expr {$charge / $step}]
    if {$capacitance <= 0} {
        error "a step of $step V drew [format %.3g $charge] C, so the capacitance is not positive"
    }
    return $capacitance
}

# COMPARATOR FIXTURE
# As in the comparator bench: CKC through a kit buffer, each input through 1 kOhm into about 4 pF
# of MIM, and Q loaded by a kit flip-flop. The inputs change 28 ns before each CKC rise.
proc modelparameters::comparator_deck {context name title differences stop step saves {largest {}}} {
    variable period
    set vdd [dict get $context vdd]
    set common [expr {$vdd / 2}]
    set first 40e-9
    set times [list 0]
    for {set cycle 1} {$cycle < [llength $differences]} {incr cycle} {
        lappend times [expr {$first + $cycle * $period - 28e-9}]
    }
    set plus [lmap value $differences {expr {$common + $value / 2}}]
    set minus [lmap value $differences {expr {$common - $value / 2}}]

    set body {}
    lappend body "* SUPPLIES" \
        "vdda vdda 0 [modelparameters::number $vdd]" \
        "vddd vddd 0 [modelparameters::number $vdd]" {} \
        "* CLOCK AND INPUTS" \
        "vclk clk 0 pulse(0 [modelparameters::number $vdd] [modelparameters::number [expr {$first - 0.1e-9}]] 0.2n 0.2n 31n [modelparameters::number $period])" \
        "xbuf clk 0 0 vddd vddd ckc sky130_fd_sc_hd__buf_4" \
        [modelparameters::steps vp srcp $times $plus 1e-9] \
        [modelparameters::steps vn srcn $times $minus 1e-9] \
        "rp srcp inp 1k" \
        "rn srcn inn 1k"
    foreach side {p n} {
        foreach unit {1 2 3 4} {
            lappend body "xc$side$unit in$side 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22"
        }
    }
    lappend body {} "* DEVICE UNDER TEST" \
        "xcomparator inp inn ckc q qb vdda 0 comparator" \
        "xff 0 q 0 0 vddd vddd qff sky130_fd_sc_hd__dfxtp_1" {} \
        ".control" \
        "set num_threads=1" \
        "save [join $saves]" \
        "tran [modelparameters::number $step] [modelparameters::number $stop][expr {$largest eq {} ? {} : " 0 [modelparameters::number $largest]"}]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.dat [join $saves]" \
        ".endc"
    set deck [modelparameters::write_deck $context $name $title [join $body \n]]
    spicedeck::run $deck
    return [waveform::read_table [file join [dict get $context folder] $name.dat]]
}

# OFFSET
# A staircase of the input difference, one level a cycle, in four passes of 5, 0.5, 0.1 and
# 0.01 mV. Each pass spans two steps of the pass before, from one of those steps below the last
# level that read low there. A pass that started just below that level read high from its first
# level at ss_cold, because a fresh run's flip can lie tens of microvolts from the last one's. The
# first cycle of a pass repeats its first level and is not read, because the first decision after
# the operating point starts from other internal node voltages. The passes read decisions and no
# edges, so they take a 1 ns largest step, as the code-offset search does.
proc modelparameters::offset {context} {
    variable period
    set vdd [dict get $context vdd]
    set start -27.5e-3
    set pass 0
    foreach step {5e-3 0.5e-3 0.1e-3 0.01e-3} count {12 23 13 23} next {5e-3 0.5e-3 0.1e-3 0} {
        incr pass
        set levels [lmap index [lsearch -all [lrepeat $count x] x] {expr {$start + $index * $step}}]
        set differences [linsert $levels 0 [lindex $levels 0]]
        set stop [expr {40e-9 + [llength $differences] * $period}]
        set table [modelparameters::comparator_deck $context offset$pass \
            "model parameters: comparator offset, pass $pass" $differences $stop 50e-12 {v(ckc) v(q)} 1e-9]
        set numbers [lrange [lsearch -all $differences *] 1 end]
        set decisions [adcmeasure::levels_after $table v(ckc) v(q) $vdd [lmap number $numbers {expr {$number + 1}}]]
        set flip [modelparameters::staircase_flip $decisions]
        set low [lindex $levels [expr {$flip - 1}]]
        set offset [expr {$low + $step / 2}]
        set start [expr {$low - $next}]
    }
    return $offset
}

# Index of the first level that reads high, with every level below it low and every one above it
# high. The level below must have been read, so a flip at the first level is an error.
proc modelparameters::staircase_flip {decisions} {
    set flip [lsearch -exact $decisions 1]
    if {$flip < 0} {
        error "the staircase never read high ($decisions)"
    }
    if {$flip == 0} {
        error "the staircase read high from its first level ($decisions), so it starts above the offset"
    }
    foreach value [lrange $decisions 0 [expr {$flip - 1}]] {
        if {$value != 0} {
            error "the staircase read $decisions, not lows and then highs"
        }
    }
    foreach value [lrange $decisions $flip end] {
        if {$value != 1} {
            error "the staircase read $decisions, not lows and then highs"
        }
    }
    return $flip
}

# CODE-DEPENDENT OFFSET
# Each CKC rise kicks the floating top plates in common mode. The kick reaches the bottom plates,
# whose drivers hold those at VREF more weakly than those at ground, and the two arrays hold
# complementary codes, so the decision offset moves with the trial code. The comparator and offset
# benches drive their inputs through 1 kOhm and cannot see it.
#
# The deck holds the converter's analog path, built as in the arrays deck, with its supplies through
# 1 Ohm as in the converter bench. Every code is searched on this one copy in turn, so that under
# mismatch all of them share one comparator. A frame samples at the sampling code and then makes
# two decisions at the converter's clock, the first at c + 2 and the second, which is read, at c.
# Between frames a current source moves the code's 1 nF search node by a halving step against the
# read decision, so the input difference closes in on the flip as a successive approximation about
# the ideal threshold. The first frame of each code samples for 100 ns longer, to settle the
# input's step from the code before, and is not read.
#
# A decision made 62.5 ns after another one sees less of the kick than one made after a long
# reset (8.2 mV instead of 10.7 mV at code 32 at tt), so the read decision must follow one at the
# converter's clock. Its outcome (low at c + 2) moves the flip by about 0.1 mV, and a third
# decision before them changes nothing.
proc modelparameters::code_offsets {context alpha gain_levels gains} {
    variable kick_codes
    variable kick_reach
    variable kick_decisions
    set vdd [dict get $context vdd]
    set vref [dict get $context vref]
    set folder [dict get $context folder]
    set common [expr {$vdd / 2}]
    foreach code $kick_codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 1021} {
            error "code '$code' must be a whole number from 0 to 1021, so that c + 2 is a code"
        }
    }

    # FRAME
    set frame 200e-9
    set sample_end 32e-9
    set code_on 34e-9
    set ckc_rise 80e-9
    set ckc_period 62.5e-9
    set ckc_high 31.25e-9
    set code_read [expr {$ckc_rise + $ckc_high + 0.2e-9}]
    set code_off [expr {$ckc_rise + $ckc_period + $ckc_high + 0.2e-9}]
    set move_start [expr {$code_off + 2e-9}]
    set move 2e-9
    set handover [expr {$move_start + 6e-9}]
    set settle 100e-9
    set edge 0.2e-9
    set per_code [expr {$kick_decisions + 1}]
    set frames [expr {$per_code * [llength $kick_codes]}]

    # Every event of a frame is placed from its origin, which the longer first frames push back.
    set starts {}
    set origins {}
    set start 0.0
    for {set index 0} {$index < $frames} {incr index} {
        lappend starts $start
        if {$index % $per_code == 0} {
            set start [expr {$start + $settle}]
        }
        lappend origins $start
        set start [expr {$start + $frame}]
    }
    set stop $start

    # FRAME SOURCES
    set sample_times {0}
    set sample_levels [list $vdd]
    set ckc_times {0}
    set ckc_levels {0}
    foreach origin $origins next [lrange $starts 1 end] {
        lappend sample_times [expr {$origin + $sample_end}]
        lappend sample_levels 0
        if {$next ne {}} {
            lappend sample_times $next
            lappend sample_levels $vdd
        }
        foreach rise [list $ckc_rise [expr {$ckc_rise + $ckc_period}]] {
            lappend ckc_times [expr {$origin + $rise}] [expr {$origin + $rise + $ckc_high - $edge}]
            lappend ckc_levels $vdd 0
        }
    }
    set body {}
    lappend body "* FRAME SOURCES" \
        [modelparameters::steps vsample_source sample_in $sample_times $sample_levels $edge] \
        [modelparameters::steps vckc_source ckc_in $ckc_times $ckc_levels $edge] \
        "xsample_buffer sample_in 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4" \
        "xckc_buffer ckc_in 0 0 vddd vddd ckc sky130_fd_sc_hd__buf_4" \
        "cwiresample sample 0 [dict get $context wire sample]" \
        "cwireckc ckc 0 [dict get $context wire ckc]" {}

    # DRIVE BITS
    # The N array's drive is the complement of the code, as in the SAR logic.
    foreach side {p n} {
        foreach bit {9 8 7 6 5 4 3 2 1 0} {
            set times {0}
            set levels [list [expr {$side eq "p" ? (512 >> $bit) & 1 : 1 - ((512 >> $bit) & 1)}]]
            set index 0
            foreach code $kick_codes {
                for {set count 0} {$count < $per_code} {incr count} {
                    foreach at [list $code_on $code_read $code_off] value [list [expr {$code + 2}] $code 512] {
                        set value [expr {($value >> $bit) & 1}]
                        lappend times [expr {[lindex $origins $index] + $at}]
                        lappend levels [expr {$side eq "n" ? 1 - $value : $value}]
                    }
                    incr index
                }
            }
            set levels [lmap level $levels {expr {$level * $vdd}}]
            lappend body [modelparameters::steps vd$side${bit}_source d$side${bit}_in $times $levels $edge] \
                "xd$side${bit}_buffer d$side${bit}_in 0 0 vddd vddd d$side$bit sky130_fd_sc_hd__buf_2"
        }
    }

    # SEARCHES
    # Each step source gives the size of its code's moves while they last. Moves of half the reach,
    # a quarter and so on reach every level within kick_reach of the ideal threshold. The ideal
    # source and the selectors hand the input over to the next code after its last move.
    set ideal_times {0}
    set ideal_levels [list [modelparameters::ideal_flip [lindex $kick_codes 0] $alpha $vref $gain_levels $gains]]
    set level ""
    set position 0
    foreach code $kick_codes {
        set first [expr {$position * $per_code}]
        if {$position > 0} {
            lappend ideal_times [expr {[lindex $origins [expr {$first - 1}]] + $handover}]
            lappend ideal_levels [modelparameters::ideal_flip $code $alpha $vref $gain_levels $gains]
        }
        set points "0 0"
        set size $kick_reach
        for {set index 1} {$index < $kick_decisions} {incr index} {
            set size [expr {$size / 2}]
            set start [expr {[lindex $origins [expr {$first + $index}]] + $move_start}]
            foreach at [list $start [expr {$start + $edge}] [expr {$start + $move - $edge}] [expr {$start + $move}]] \
                    value [list 0 $size $size 0] {
                append points " [modelparameters::number $at] [modelparameters::number $value]"
            }
        }
        set times {0}
        set levels [list [expr {$position == 0}]]
        if {$position > 0} {
            lappend times [expr {[lindex $origins [expr {$first - 1}]] + $handover}]
            lappend levels 1
        }
        if {$position < [llength $kick_codes] - 1} {
            lappend times [expr {[lindex $origins [expr {$first + $per_code - 1}]] + $handover}]
            lappend levels 0
        }
        lappend body "* CODE $code" \
            "vstep$code step$code 0 pwl($points)" \
            [modelparameters::steps vselect$code select$code $times $levels 2e-9] \
            "csearch$code search$code 0 1n" \
            "rsearch$code search$code 0 1e15" \
            "bsearch$code 0 search$code i = '-1n * v(step$code) / [modelparameters::number [expr {$move - $edge}]] * tanh((v(q) - [modelparameters::number $common]) / 0.05)'"
        append level " + v(select$code) * v(search$code)"
        incr position
    }
    lappend body [modelparameters::steps videal ideal $ideal_times $ideal_levels 2e-9] {}

    lappend body "* CONVERTER PATH" \
        "vdda vdda_pin 0 [modelparameters::number $vdd]" \
        "rdda vdda_pin vdda 1" \
        "vddd vddd_pin 0 [modelparameters::number $vdd]" \
        "rddd vddd_pin vddd 1" \
        "vref_source vref_pin 0 [modelparameters::number $vref]" \
        "rref vref_pin vref 1" \
        "binp inp_source 0 v = '[modelparameters::number $common] + (v(ideal)$level) / 2'" \
        "binn inn_source 0 v = '[modelparameters::number $common] - (v(ideal)$level) / 2'" \
        "rinp inp_source vinp 1k" \
        "rinn inn_source vinn 1k" \
        "xsamplep vinp topp sample vdda 0 sampler" \
        "xsamplen vinn topn sample vdda 0 sampler" \
        "xarrayp topp dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vref 0 cdac" \
        "xarrayn topn dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref 0 cdac" \
        "xcomparator topp topn ckc q qb vdda 0 comparator" \
        "xcmpload 0 q 0 0 vddd vddd q_sampled sky130_fd_sc_hd__dfxtp_1" \
        "cwiretopp topp 0 [dict get $context wire top]" \
        "cwiretopn topn 0 [dict get $context wire top]"

    # A longest step of 1 ns finds the flips of 0.05 ns steps within one search step, in a fifth
    # of the time.
    set vectors {v(ckc) v(q) v(inp_source) v(inn_source) v(topp) v(topn)}
    lappend body {} ".control" \
        "set num_threads=1" \
        "save [join $vectors]" \
        "tran 0.2n [modelparameters::number $stop] 0 1n" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata kick.dat [join $vectors]" \
        ".endc"
    set title "model parameters: decision offset against the trial code"
    set deck [modelparameters::write_deck $context kick $title [join $body \n]]
    spicedeck::run $deck
    set table [waveform::read_table [file join $folder kick.dat]]

    # READINGS
    set times [waveform::column $table time]
    set plus [waveform::column $table v(inp_source)]
    set minus [waveform::column $table v(inn_source)]
    set differences [lmap top_p [waveform::column $table v(topp)] top_n [waveform::column $table v(topn)] {
        expr {$top_p - $top_n}
    }]
    set pulses [adcmeasure::pulses $table v(ckc) $vdd]
    set resolution [expr {$kick_reach / 2 ** ($kick_decisions - 1)}]
    set pairs {}
    set position 0
    foreach code $kick_codes {
        set numbers [lmap index [lsearch -all [lrepeat $kick_decisions x] x] {
            expr {2 * ($position * $per_code + $index + 1) + 2}
        }]
        set decisions [adcmeasure::levels_after $table v(ckc) v(q) $vdd $numbers]
        set levels {}
        foreach number $numbers {
            set rise [lindex [adcmeasure::pulse $pulses $number] 0]
            lappend levels [expr {[waveform::value_at $times $plus $rise] - [waveform::value_at $times $minus $rise]}]
            set moved [expr {[waveform::value_at $times $differences [expr {$rise - 1e-9}]] - [waveform::value_at $times $differences [expr {$rise - 11e-9}]]}]
            if {abs($moved) > 0.05e-3} {
                error "TOPP - TOPN at code $code still moved by [format %.3g $moved] V in the 10 ns before CKC pulse $number"
            }
        }
        lassign [modelparameters::search_bracket $levels $decisions] low high
        if {$high - $low > 1.5 * $resolution} {
            error "the search at code $code ended between [format %.5g $low] V and [format %.5g $high] V, wider than [format %.3g $resolution] V"
        }
        set flip [expr {($low + $high) / 2}]
        set gain [modelparameters::gain_at $gain_levels $gains $flip]
        lappend pairs [list $code [modelparameters::code_offset $code $flip $alpha $gain $vref]]
        incr position
    }
    lassign [modelparameters::kick_line $pairs] offset_array kick
    return [dict create code_offsets $pairs offset_array_v $offset_array kick_v $kick]
}

# The highest level that read low and the lowest that read high, {low high}. Every low must lie
# below every high, so that a decision that contradicts the others is an error.
proc modelparameters::search_bracket {levels decisions} {
    if {[llength $levels] != [llength $decisions]} {
        error "[llength $levels] levels and [llength $decisions] decisions"
    }
    set lows {}
    set highs {}
    foreach level $levels decision $decisions {
        if {![modelparameters::is_number $level]} {
            error "search level '$level' is not a number"
        }
        if {$decision eq "1"} {
            lappend highs $level
        } elseif {$decision eq "0"} {
            lappend lows $level
        } else {
            error "decision '$decision' is neither 0 nor 1"
        }
    }
    if {$lows eq {} || $highs eq {}} {
        error "the search read [expr {$lows eq {} ? "only highs" : "only lows"}] ($decisions), so the flip lies outside its range"
    }
    set low [tcl::mathfunc::max {*}$lows]
    set high [tcl::mathfunc::min {*}$highs]
    if {$low >= $high} {
        error "a level of [format %.5g $low] V read low above one of [format %.5g $high] V that read high"
    }
    return [list $low $high]
}

# Input difference d at which code c would flip with no offset, from d g(d) = 2 alpha VREF
# (c - 512) / 1024 with g taken at the right-hand side. It only centres the search.
proc modelparameters::ideal_flip {code alpha vref gain_levels gains} {
    set held [expr {2 * $alpha * $vref * ($code - 512) / 1024.0}]
    return [expr {$held / [modelparameters::gain_at $gain_levels $gains $held]}]
}

# Offset of a decision at code c from the input difference at which it flips, by
# TOPP - TOPN = g (VINP - VINN) - 2 alpha VREF (c - 512) / 1024, with g the gain at the flip.
proc modelparameters::code_offset {code flip alpha gain vref} {
    foreach value [list $code $flip $alpha $gain $vref] {
        if {![modelparameters::is_number $value]} {
            error "the code-dependent offset needs numbers, not '$value'"
        }
    }
    if {$code < 0 || $code > 1023} {
        error "code $code lies outside 0 to 1023"
    }
    return [expr {$gain * $flip - 2.0 * $alpha * $vref * ($code - 512) / 1024.0}]
}

# Straight line offset(c) = offset_array + kick (c - 511.5) / 511.5 through {code offset} pairs,
# returned as {offset_array kick}.
proc modelparameters::kick_line {pairs} {
    set codes {}
    set offsets {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "'$pair' is not a pair of a code and an offset"
        }
        lassign $pair code offset
        if {![modelparameters::is_number $code] || ![modelparameters::is_number $offset]} {
            error "'$pair' is not a pair of numbers"
        }
        if {$code in $codes} {
            error "code $code is measured twice"
        }
        lappend codes $code
        lappend offsets $offset
    }
    if {[llength $codes] < 2} {
        error "the line needs two or more codes, not [llength $codes]"
    }
    set positions [lmap code $codes {expr {($code - 511.5) / 511.5}}]
    lassign [adcmeasure::fit $positions $offsets] kick offset_array
    return [list $offset_array $kick]
}

# DECISION TIME
# Levels of 10, 1 and 0.1 mV about the offset, alternating in sign so that every decision flips the
# latch. The first decision only presets it. A decision is timed from CKC at half supply until both
# latch outputs have crossed half supply, as in the comparator bench.
proc modelparameters::decision {context offset} {
    variable period
    variable decision_levels
    set vdd [dict get $context vdd]
    set signed {}
    foreach level $decision_levels {
        lappend signed $level [expr {-$level}]
    }
    set signed [linsert $signed 0 [expr {-[lindex $decision_levels 0]}]]
    set differences [lmap level $signed {expr {$offset + $level}}]
    set stop [expr {40e-9 + [llength $differences] * $period}]
    set table [modelparameters::comparator_deck $context decision "model parameters: comparator decision time" \
        $differences $stop 10e-12 {v(ckc) v(q) v(qb) v(xcomparator.fn) v(xcomparator.fp)}]

    set numbers [lrange [lmap index [lsearch -all $signed *] {expr {$index + 1}}] 1 end]
    set expected [lmap level [lrange $signed 1 end] {expr {$level > 0}}]
    set read [adcmeasure::levels_after $table v(ckc) v(q) $vdd $numbers]
    if {$read ne $expected} {
        error "the latch read $read, not $expected, at [join [lrange $signed 1 end] {, }] V about the offset"
    }
    set delays [adcmeasure::decision_times $table v(ckc) {v(q) v(qb)} $vdd $numbers]
    set v1 [lindex $decision_levels 0]
    lassign [modelparameters::regeneration_fit [lrange $signed 1 end] $delays $v1] t0 tau

    # INTEGRATION WINDOWS
    # At the smallest level both first-stage nodes fall together for longest. The first window
    # ends at 90% of their fall. The second runs on until they lie 50 mV apart, so it holds the
    # start of regeneration, while FN - FP still grows from the input. Each noise estimate holds
    # the nodes at their common mode read at the middle of equal slices of its window.
    set times [waveform::column $table time]
    set commons [lmap fn [waveform::column $table v(xcomparator.fn)] fp [waveform::column $table v(xcomparator.fp)] {
        expr {($fn + $fp) / 2}
    }]
    set spreads [lmap fn [waveform::column $table v(xcomparator.fn)] fp [waveform::column $table v(xcomparator.fp)] {
        expr {abs($fn - $fp)}
    }]
    set pulses [adcmeasure::pulses $table v(ckc) $vdd]
    set rises {}
    set integration 0.0
    set regeneration 0.0
    foreach number [lrange $numbers end-1 end] {
        lassign [adcmeasure::pulse $pulses $number] rise fall
        lappend rises $rise
        set integration [expr {$integration + [modelparameters::integration_time $times $commons $spreads $rise $fall $vdd] / 2}]
        set regeneration [expr {$regeneration + [modelparameters::parting_time $times $spreads $rise $fall] / 2}]
    }
    return [dict create decision_t0_s $t0 decision_tau_s $tau decision_v1_v $v1 \
        integration_s $integration noise_levels [modelparameters::window_levels $times $commons $rises $integration] \
        regeneration_s $regeneration regeneration_levels [modelparameters::window_levels $times $commons $rises $regeneration]]
}

# Common mode at the middle of each slice of a window, averaged over the windows from each rise.
proc modelparameters::window_levels {times commons rises window} {
    variable noise_slices
    set levels {}
    for {set slice 0} {$slice < $noise_slices} {incr slice} {
        set sum 0.0
        foreach rise $rises {
            set at [expr {$rise + ($slice + 0.5) * $window / $noise_slices}]
            set sum [expr {$sum + [waveform::value_at $times $commons $at] / [llength $rises]}]
        }
        lappend levels $sum
    }
    return $levels
}

# Time from the clock rise until FN and FP first lie 50 mV apart.
proc modelparameters::parting_time {times spreads rise fall} {
    set apart [lindex [waveform::cross $times $spreads 0.05 rise $rise] 0]
    if {$apart eq {} || $apart >= $fall} {
        error "FN and FP did not part by 50 mV in the clock pulse from [format %.4g $rise] s"
    }
    return [expr {$apart - $rise}]
}

# Integration time of the first stage: from the clock rise until the common mode of FN and FP has
# made 90% of its fall from the supply to the level at which the control pair holds it. That level
# is read where the two nodes first lie 50 mV apart. The first stage settles above vdd/2 at some
# corners (0.84 V at ss_hot), so the common mode cannot serve by crossing vdd/2.
proc modelparameters::integration_time {times commons spreads rise fall vdd} {
    set apart [lindex [waveform::cross $times $spreads 0.05 rise $rise] 0]
    if {$apart eq {} || $apart >= $fall} {
        error "FN and FP did not part by 50 mV in the clock pulse from [format %.4g $rise] s"
    }
    set settled [waveform::value_at $times $commons $apart]
    set level [expr {$settled + 0.1 * ($vdd - $settled)}]
    set crossing [lindex [waveform::cross $times $commons $level fall $rise] 0]
    if {$crossing eq {} || $crossing >= $apart} {
        error "the first-stage common mode did not fall to [format %.3f $level] V before FN and FP parted"
    }
    return [expr {$crossing - $rise}]
}

# Least-squares fit of t = t0 + tau ln(v1 / |v|).
proc modelparameters::regeneration_fit {levels delays v1} {
    if {[llength $levels] != [llength $delays]} {
        error "[llength $levels] levels and [llength $delays] decision times"
    }
    set logs {}
    foreach level $levels delay $delays {
        if {![modelparameters::is_number $level] || $level == 0} {
            error "decision level '$level' is not a nonzero number"
        }
        if {![modelparameters::is_number $delay] || $delay <= 0} {
            error "decision time '$delay' is not a positive number"
        }
        lappend logs [expr {log($v1 / abs($level))}]
    }
    lassign [adcmeasure::fit $logs $delays] tau t0
    if {$tau <= 0} {
        error "decision time does not grow as the input shrinks (tau [format %.3g $tau] s)"
    }
    return [list $t0 $tau]
}

# NOISE
# ngspice has no periodic noise analysis. A .noise at the free balance point (CKC high, inputs at
# vdd/2) is not used, because there the control pair and the switches leave the input pair a small
# part of the transconductance that it has while it integrates (four times the noise at tt), and at
# ss_hot and ff_hot that operating point falls to both nodes low. Instead FN and FP are held by
# sources at the levels that their common mode passes through during integration, and the
# difference of the currents in those sources is the output. Its density averaged over the levels,
# over the square of the mean transconductance, is the input-referred density of the integrator,
# which is weighted by its sinc^2 and summed. KLU breaks .noise, so the deck keeps the default
# solver.
proc modelparameters::noise {context name integration levels} {
    variable noise_band
    variable noise_method
    set vdd [dict get $context vdd]
    set common [expr {$vdd / 2}]
    set sweep "dec 50 [modelparameters::number [lindex $noise_band 0]] [modelparameters::number [lindex $noise_band 1]]"

    set body [list [modelparameters::held_comparator [dict get $context netlist]] {} \
        "* HELD FIRST STAGE" \
        "vdda vdda 0 [modelparameters::number $vdd]" \
        "vddd vddd 0 [modelparameters::number $vdd]" \
        "vckc ckc 0 [modelparameters::number $vdd]" \
        "vinp inp 0 dc [modelparameters::number $common] ac 1" \
        "vinn inn 0 [modelparameters::number $common]" \
        "xcomparator inp inn ckc q qb vdda 0 fn fp comparator_held" \
        "xff 0 q 0 0 vddd vddd qff sky130_fd_sc_hd__dfxtp_1" \
        "vfn fn 0 [modelparameters::number [lindex $levels 0]]" \
        "vfp fp 0 [modelparameters::number [lindex $levels 0]]" \
        "hfn out middle vfn 1" \
        "hfp middle 0 vfp -1" {} \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames"]
    set index 0
    foreach level $levels {
        incr index
        lappend body "alter vfn dc = [modelparameters::number $level]" \
            "alter vfp dc = [modelparameters::number $level]" \
            "noise v(out) vinp $sweep" \
            "setplot noise[expr {2 * $index - 1}]" \
            "wrdata $name$index.dat onoise_spectrum inoise_spectrum"
    }
    lappend body ".endc"
    set deck [modelparameters::write_deck $context $name "model parameters: comparator noise estimate" [join $body \n]]
    spicedeck::run $deck

    set spectra {}
    for {set index 1} {$index <= [llength $levels]} {incr index} {
        set table [waveform::read_table [file join [dict get $context folder] $name$index.dat]]
        lappend spectra [list [waveform::column $table frequency] [waveform::column $table onoise_spectrum] \
            [waveform::column $table inoise_spectrum]]
    }
    lassign [modelparameters::combine_spectra $spectra] frequencies densities
    set sigma [expr {sqrt([modelparameters::integrate_noise $frequencies $densities $integration])}]
    if {$sigma < 10e-6 || $sigma > 5e-3} {
        error "comparator noise of [format %.3g $sigma] V rms is not plausible"
    }
    return [dict create noise_v $sigma noise_psd_v2_hz [modelparameters::density_at $frequencies $densities 10e6] \
        noise_integration_s $integration noise_method $noise_method]
}

# The comparator again, with FN and FP brought out as ports so that a source can hold them.
proc modelparameters::held_comparator {netlist} {
    set text [modelparameters::read_text $netlist netlist]
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* [string trim $line]] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trim $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    set block {}
    set nets {}
    foreach line $lines {
        set words [modelparameters::words $line]
        if {$block eq {}} {
            if {[string tolower [lindex $words 0]] eq ".subckt" && [string tolower [lindex $words 1]] eq "comparator"} {
                set ports [lmap word [lrange $words 2 end] {string tolower $word}]
                if {"fn" in $ports || "fp" in $ports} {
                    error "the comparator already has FN or FP as a port"
                }
                lappend block ".subckt comparator_held [join [lrange $words 2 end]] fn fp"
            }
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".ends"} {
            lappend block ".ends comparator_held"
            break
        }
        lappend block $line
        foreach word [lrange $words 1 end] {
            dict set nets [string tolower $word] 1
        }
    }
    if {$block eq {} || [lindex $block end] ne ".ends comparator_held"} {
        error "netlist $netlist holds no whole .subckt comparator"
    }
    foreach net {fn fp} {
        if {![dict exists $nets $net]} {
            error "the comparator in $netlist has no net [string toupper $net]"
        }
    }
    return [join $block \n]
}

# Input-referred density of an integrator whose bias moves through the levels of spectra, one
# {frequencies output_density input_density} a level, with the output a current. The current
# densities add in power, and the transconductance of each level is the ratio of its two densities.
proc modelparameters::combine_spectra {spectra} {
    if {[llength $spectra] < 1} {
        error "no spectrum to combine"
    }
    set frequencies [lindex $spectra 0 0]
    set count [llength $spectra]
    set powers [lrepeat [llength $frequencies] 0.0]
    set gains [lrepeat [llength $frequencies] 0.0]
    foreach spectrum $spectra {
        lassign $spectrum own outputs inputs
        if {$own ne $frequencies || [llength $outputs] != [llength $own] || [llength $inputs] != [llength $own]} {
            error "the spectra do not share one set of frequencies"
        }
        set index 0
        foreach output $outputs input $inputs {
            if {![modelparameters::is_number $output] || ![modelparameters::is_number $input] || $output <= 0 || $input <= 0} {
                error "noise densities '$output' and '$input' are not positive numbers"
            }
            lset powers $index [expr {[lindex $powers $index] + $output * $output / $count}]
            lset gains $index [expr {[lindex $gains $index] + $output / $input / $count}]
            incr index
        }
    }
    set densities [lmap power $powers gain $gains {expr {$power / ($gain * $gain)}}]
    return [list $frequencies $densities]
}

# Density at one frequency, interpolated on log scales.
proc modelparameters::density_at {frequencies densities frequency} {
    modelparameters::check_spectrum $frequencies $densities
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "[format %.3g $frequency] Hz lies outside the spectrum"
    }
    set index 0
    while {[lindex $frequencies [expr {$index + 1}]] < $frequency} {
        incr index
    }
    return [modelparameters::interpolate $frequencies $densities $index $frequency]
}

proc modelparameters::interpolate {frequencies densities index frequency} {
    set f0 [lindex $frequencies $index]
    set f1 [lindex $frequencies [expr {$index + 1}]]
    set s0 [lindex $densities $index]
    set s1 [lindex $densities [expr {$index + 1}]]
    set share [expr {log($frequency / $f0) / log($f1 / $f0)}]
    return [expr {exp(log($s0) + $share * (log($s1) - log($s0)))}]
}

proc modelparameters::check_spectrum {frequencies densities} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "a spectrum needs two or more frequencies with one density each"
    }
    set previous 0
    foreach frequency $frequencies density $densities {
        if {![modelparameters::is_number $frequency] || ![modelparameters::is_number $density]} {
            error "spectrum point '$frequency $density' is not a pair of numbers"
        }
        if {$frequency <= $previous} {
            error "spectrum frequencies must rise from above zero"
        }
        if {$density <= 0} {
            error "spectrum density $density at $frequency Hz is not positive"
        }
        set previous $frequency
    }
}

# sigma^2 = integral of S(f) sinc^2(pi f T) df, whose noise bandwidth is 1/(2 T). The density is
# interpolated on log scales over the spectrum on a grid fine enough for the lobes of the sinc, and
# the part above the last frequency is taken at that density under the sinc's mean envelope.
proc modelparameters::integrate_noise {frequencies densities integration} {
    modelparameters::check_spectrum $frequencies $densities
    if {![modelparameters::is_number $integration] || $integration <= 0} {
        error "integration time '$integration' is not a positive number"
    }
    set pi [expr {acos(-1)}]
    set last [lindex $frequencies end]
    set frequency [lindex $frequencies 0]
    set index 0
    set sum 0.0
    set previous {}
    while {$frequency <= $last} {
        while {[lindex $frequencies [expr {$index + 1}]] < $frequency} {
            incr index
        }
        set x [expr {$pi * $frequency * $integration}]
        set weight [expr {$x == 0 ? 1.0 : (sin($x) / $x) ** 2}]
        set value [expr {$weight * [modelparameters::interpolate $frequencies $densities $index $frequency]}]
        if {$previous ne {}} {
            lassign $previous lastFrequency lastValue
            set sum [expr {$sum + 0.5 * ($value + $lastValue) * ($frequency - $lastFrequency)}]
        }
        set previous [list $frequency $value]
        if {$frequency == $last} {
            break
        }
        set frequency [expr {min($last, $frequency + min(0.01 * $frequency, 0.02 / $integration))}]
    }
    set tail [expr {[lindex $densities end] / (2 * $pi * $pi * $integration * $integration * $last)}]
    return [expr {$sum + $tail}]
}

# TRACKING DELAY AT THE SAMPLING EDGE
# Ten single-ended copies of the input path (1 kOhm, sampler, array at the sampling code, comparator
# in reset and its flip-flop load) track ramps of +slope and -slope through each of the five levels.
# SAMPLE falls as the co-simulated logic drives it after the clock edge, through the kit buffer and
# the wire load of the converter, and every ramp passes its level at that clock edge, because the
# model takes the input and its slope there. The held error against the level is then the
# switch's static error less tau(v) times the slope, so the fixed delay from the edge to the real
# opening falls into tau and the static part cancels between the two slopes.
namespace eval modelparameters {
    variable edge_slope 6.6e5
    variable edge_time 120e-9
    variable edge_read 25e-9
    variable logic_netlist [file normalize [file join [file dirname [info script]] .. common sar_logic_cosim.spice]]
}

# Delay from the clock's crossing to the start of SAMPLE's fall at the logic's bridge, and the
# bridge's fall time, {delay fall}, from the co-simulation netlist.
proc modelparameters::logic_edge {path} {
    set text [modelparameters::read_text $path]
    set found {}
    foreach {name pattern} {
        input {\.model\s+\S+\s+adc_bridge\(.*\mrise_delay\s*=\s*([^\s)]+)}
        logic {\.model\s+\S+\s+d_cosim\M.*\mdelay\s*=\s*([^\s)]+)}
        output {\.model\s+\S+\s+dac_bridge\(.*\mt_fall\s*=\s*([^\s)]+)}
    } {
        set matches [regexp -all -inline -line -nocase $pattern $text]
        if {[llength $matches] != 2} {
            error "$path holds [expr {[llength $matches] / 2}] $name models with a delay, not one"
        }
        dict set found $name [modelparameters::spice_value [lindex $matches 1]]
    }
    return [list [expr {[dict get $found input] + [dict get $found logic]}] [dict get $found output]]
}

# A SPICE number with its scale suffix.
proc modelparameters::spice_value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?$} $text -> number suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale [expr {$suffix eq {} ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$number * $scale}]
}

proc modelparameters::sampling_edge_deck {context} {
    variable level_offsets
    variable edge_slope
    variable edge_time
    variable edge_read
    variable logic_netlist
    set vdd [dict get $context vdd]
    set vref [dict get $context vref]
    set common [expr {$vdd / 2}]
    set stop [expr {$edge_time + $edge_read + 2e-9}]
    lassign [modelparameters::logic_edge $logic_netlist] delay fall
    set fall_start [expr {$edge_time + $delay}]

    set body {}
    lappend body "* SUPPLIES" \
        "vdda vdda 0 [modelparameters::number $vdd]" \
        "vddd vddd 0 [modelparameters::number $vdd]" \
        "vref_source vref_pin 0 [modelparameters::number $vref]" \
        "rref vref_pin vref 1" \
        "vcm vcm 0 [modelparameters::number $common]" {} \
        "* SAMPLE AND CKC" \
        [modelparameters::steps vsample_source sample_in [list 0 $fall_start] [list $vdd 0] $fall] \
        "vckc_source ckc_in 0 0" \
        "xckc_buffer ckc_in 0 0 vddd vddd ckc sky130_fd_sc_hd__buf_4" \
        "cwireckc ckc 0 [dict get $context wire ckc]" {}

    # Each level's two copies share one SAMPLE buffer and its wire load, as the P and N samplers
    # of the converter do, so that the edge is as slow as there.
    set drive "0 [lrepeat 9 vddd]"
    set vectors {}
    set index 0
    foreach offset $level_offsets {
        incr index
        set level [expr {$common + $offset}]
        lappend body "* SAMPLE, LEVEL $index" \
            "xsample_buffer$index sample_in 0 0 vddd vddd sample$index sky130_fd_sc_hd__buf_4" \
            "cwiresample$index sample$index 0 [dict get $context wire sample]"
        lappend vectors v(sample$index)
        foreach name {rise fall} sign {1 -1} {
            set copy edge_${name}$index
            set slope [expr {$sign * $edge_slope}]
            set start [expr {$level - $slope * $edge_time}]
            set end [expr {$level + $slope * ($stop - $edge_time)}]
            lappend body "* LEVEL $index, [string toupper $name]" \
                "v${copy}_source ${copy}_source 0 pwl(0 [modelparameters::number $start] [modelparameters::number $stop] [modelparameters::number $end])" \
                "r$copy ${copy}_source ${copy}_vin 1k" \
                "x${copy}_sampler ${copy}_vin ${copy}_top sample$index vdda 0 sampler" \
                "x${copy}_array ${copy}_top [join $drive] vref 0 cdac" \
                "x${copy}_comparator ${copy}_top vcm ckc ${copy}_q ${copy}_qb vdda 0 comparator" \
                "x${copy}_cmpload 0 ${copy}_q 0 0 vddd vddd ${copy}_q_sampled sky130_fd_sc_hd__dfxtp_1" \
                "c${copy}_wire ${copy}_top 0 [dict get $context wire top]"
            lappend vectors v(${copy}_top)
        }
    }
    lappend body {} ".control" \
        "save [join $vectors]" \
        "tran 0.1n [modelparameters::number $stop]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata sampling_edge.dat [join $vectors]" \
        ".endc"
    return [modelparameters::write_deck $context sampling_edge \
        "model parameters: tracking delay at the sampling edge" [join $body \n]]
}

proc modelparameters::sampling_edge {context} {
    variable level_offsets
    variable edge_slope
    variable edge_time
    variable edge_read
    set vdd [dict get $context vdd]
    set common [expr {$vdd / 2}]
    set table [waveform::read_table [file join [dict get $context folder] sampling_edge.dat]]
    set times [waveform::column $table time]

    set read [expr {$edge_time + $edge_read}]
    set levels {}
    set delays {}
    set statics {}
    set index 0
    foreach offset $level_offsets {
        incr index
        set level [expr {$common + $offset}]
        set falls [waveform::cross $times [waveform::column $table v(sample$index)] [expr {$vdd / 2}] fall]
        if {[llength $falls] != 1 || [lindex $falls 0] < $edge_time || [lindex $falls 0] > $edge_time + 2e-9} {
            error "SAMPLE of level $index did not fall once within 2 ns of the clock edge"
        }
        set held {}
        foreach name {rise fall} {
            set top [waveform::column $table v(edge_${name}${index}_top)]
            set value [waveform::value_at $times $top $read]
            set moved [expr {$value - [waveform::value_at $times $top [expr {$read - 10e-9}]]}]
            if {abs($moved) > 0.1e-3} {
                error "the held top plate at [format %.4g $level] V ($name) still moved by [format %.3g $moved] V in the 10 ns before its reading"
            }
            lappend held $value
        }
        lassign [modelparameters::edge_delay $level $edge_slope {*}$held] delay static
        lappend levels $level
        lappend delays $delay
        lappend statics $static
    }
    return [dict create tau_levels_v $levels tau_s $delays tau_static_v $statics]
}

# tau and the static error from the top plate held on a ramp of +slope and one of -slope, both at
# level when the model samples, by held = level + static - tau dv/dt, returned as {tau static}.
proc modelparameters::edge_delay {level slope rising falling} {
    foreach value [list $level $slope $rising $falling] {
        if {![modelparameters::is_number $value]} {
            error "the tracking delay needs numbers, not '$value'"
        }
    }
    if {$slope <= 0} {
        error "the ramps need a positive slope, not $slope"
    }
    set delay [expr {($falling - $rising) / (2.0 * $slope)}]
    set static [expr {($rising + $falling) / 2.0 - $level}]
    if {$delay <= 0 || $delay > 100e-9} {
        error "the held top plates give a tracking delay of [format %.3g $delay] s at [format %.4g $level] V, not 0 to 100 ns"
    }
    return [list $delay $static]
}
