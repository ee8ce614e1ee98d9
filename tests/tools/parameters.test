package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools adcmeasure.tcl]
source [file join $root bench model parameters.tcl]
set cases [file join $root tests cases parameters]

# CAPACITOR WEIGHTS
# Bit 9 has 4 units (one instance at m=3), bit 0 has 3 on a driver written source first, and the
# dummy is 2 units, so neither 512..1 nor a reversed bit order can pass.
test weights-uneven {units are counted on each driven bottom plate, m included} -body {
    set weights [modelparameters::weights [file join $cases cdac_uneven.spice]]
    list [dict get $weights weights_p] [dict get $weights weights_n] [dict get $weights dummy_units] \
        [dict get $weights unit_w_um] [dict get $weights unit_l_um]
} -result {{4 2 1 1 1 1 1 1 1 3} {4 2 1 1 1 1 1 1 1 3} 2 2.0 1.5}

# The extracted form: three units on bit 9, two on bit 8 and on bit 0, drivers in fingers, two ring
# units on VSS and wiring capacitors from TOP, none of which may count.
test weights-extracted {units are counted in the extracted netlist, ring and wiring left out} -body {
    set weights [modelparameters::weights [file join $cases cdac_extracted.spice]]
    list [dict get $weights weights_p] [dict get $weights dummy_units] [dict get $weights unit_w_um]
} -result {{3 2 1 1 1 1 1 1 1 2} 1 1.2}

test weights-undriven {a drive bit that gates no transistor is an error} -body {
    modelparameters::weights [file join $cases cdac_undriven.spice]
} -returnCodes error -match glob -result {*d\[5\] of cdac reaches 0 bottom-plate nets*}

test weights-mixed {units of two sizes are an error} -body {
    modelparameters::weights [file join $cases cdac_mixed_units.spice]
} -returnCodes error -match glob -result {*units differ in size*}

test weights-truncated {a cdac without its .ends is an error} -body {
    modelparameters::weights [file join $cases cdac_truncated.spice]
} -returnCodes error -match glob -result {*no whole .subckt cdac*}

test weights-missing {a netlist that is not there is an error} -body {
    modelparameters::weights [file join $cases absent.spice]
} -returnCodes error -match glob -result {*is missing*}

# ATTENUATION
# alpha 0.96 at VREF 1.2 V and 0.1 V in: 1.252 V at code 0, -1.04975 V at code 1023.
test attenuation-known {the two held differences give alpha back} -body {
    format %.4f [modelparameters::attenuation 0 1.252 1023 -1.04975 1.2]
} -result 0.9600

test attenuation-sign {differences that move the wrong way are an error} -body {
    modelparameters::attenuation 0 -1.04975 1023 1.252 1.2
} -returnCodes error -match glob -result {*outside 0.5 to 1*}

test attenuation-garbled {a reading that is not a number is an error} -body {
    modelparameters::attenuation 0 nan 1023 -1.04975 1.2
} -returnCodes error -match glob -result {*needs numbers*}

# CAPACITANCE
# The source gives 1 mA for 1 ns to a 0.1 V step: 10 pF.
set pulse_t {0 1e-9 1.001e-9 2e-9 2.001e-9 5e-9}
test capacitance-known {charge over step, with the source's sign} -body {
    format %.3g [modelparameters::capacitance $pulse_t {0 0 -1e-3 -1e-3 0 0} 0 5e-9 0.1]
} -result 1e-11

test capacitance-sign {a source that takes charge from a rising node is an error} -body {
    modelparameters::capacitance $pulse_t {0 0 1e-3 1e-3 0 0} 0 5e-9 0.1
} -returnCodes error -match glob -result {*not positive*}

# TRACKING DELAY AT THE SAMPLING EDGE
# At 0.9 V, with 6 ns of delay and 1 mV of static error, ramps of +-6.6e5 V/s hold
# 0.9 + 0.001 -+ 3.96 mV, as the model's tracked = vin - tau dv/dt.
test edge-delay-known {tau and the static error back from the two held values} -body {
    lmap value [modelparameters::edge_delay 0.9 6.6e5 0.89704 0.90496] {format %.4g $value}
} -result {6e-09 0.001}

test edge-delay-swapped {held values of the wrong slopes are an error} -body {
    modelparameters::edge_delay 0.9 6.6e5 0.90496 0.89704
} -returnCodes error -match glob -result {*not 0 to 100 ns*}

test edge-delay-garbled {a held value that is not a number is an error} -body {
    modelparameters::edge_delay 0.9 6.6e5 0.89704 0.90496V
} -returnCodes error -match glob -result {*needs numbers*}

test logic-edge-known {clock bridge and logic delay, then the output bridge's fall} -body {
    lmap value [modelparameters::logic_edge [file join $cases logic_edge.spice]] {format %.3g $value}
} -result {1.2e-10 3e-10}

test spice-value-garbled {a number with an unknown suffix is an error} -body {
    modelparameters::spice_value 10x
} -returnCodes error -match glob -result {*not a SPICE number*}

test logic-edge-missing {a netlist without its output bridge is an error} -body {
    modelparameters::logic_edge [file join $cases logic_edge_no_output.spice]
} -returnCodes error -match glob -result {*0 output models*}

# STAIRCASE
test staircase-flip {the first high level after the lows} -body {
    modelparameters::staircase_flip {0 0 0 1 1}
} -result 3

test staircase-high-start {a staircase that starts high is an error} -body {
    modelparameters::staircase_flip {1 1 1}
} -returnCodes error -match glob -result {*from its first level*}

test staircase-never {a staircase that never reads high is an error} -body {
    modelparameters::staircase_flip {0 0 0}
} -returnCodes error -match glob -result {*never read high*}

test staircase-noisy {a low after a high is an error} -body {
    modelparameters::staircase_flip {0 1 0 1}
} -returnCodes error -match glob -result {*not lows and then highs*}

# SEARCH BRACKET
# A search about a flip at 10.1 mV: the last low below it and the first high above it bound it.
test search-known {the highest low and the lowest high} -body {
    lmap level [modelparameters::search_bracket {0.0 16e-3 8e-3 12e-3 10e-3 11e-3 10.5e-3} {0 1 0 1 0 1 1}] {
        format %.4g $level
    }
} -result {0.01 0.0105}

test search-all-low {a search that never reads high is an error} -body {
    modelparameters::search_bracket {0.0 16e-3 24e-3} {0 0 0}
} -returnCodes error -match glob -result {*only lows*outside its range}

test search-contradiction {a low above a high is an error} -body {
    modelparameters::search_bracket {0.0 16e-3 8e-3 12e-3} {0 1 1 0}
} -returnCodes error -match glob -result {*read low above one of*}

test search-garbled {a level that is not a number is an error} -body {
    modelparameters::search_bracket {0.0 nan 8e-3} {0 1 0}
} -returnCodes error -match glob -result {*not a number*}

test search-decision {a decision that is neither 0 nor 1 is an error} -body {
    modelparameters::search_bracket {0.0 16e-3 8e-3} {0 {} 1}
} -returnCodes error -match glob -result {*neither 0 nor 1}

test search-short {fewer decisions than levels is an error} -body {
    modelparameters::search_bracket {0.0 16e-3 8e-3} {0 1}
} -returnCodes error -match glob -result {*3 levels and 2 decisions*}

# SAMPLING GAIN TABLE
# A gain of 1.0147 at 0.1 V and 1.0118 at 1.1 V. At 0.3 V the pair holds 0.306 V and -0.300 V, so
# the odd part gives 1.01 where the plus side alone would give 1.02.
test gain-table-known {the odd part of the held differences over the input} -body {
    lmap gain [modelparameters::gain_table {0.1 0.3 1.1} {0.10147 0.306 1.11298} {-0.10147 -0.300 -1.11298}] {
        format %.4f $gain
    }
} -result {1.0147 1.0100 1.0118}

test gain-table-swapped {held differences of the wrong sign are an error} -body {
    modelparameters::gain_table {0.1 1.1} {-0.10147 -1.11298} {0.10147 1.11298}
} -returnCodes error -match glob -result {*held -0.1015 V and 0.1015 V of +-0.1 V}

test gain-table-order {levels that do not rise are an error} -body {
    modelparameters::gain_table {1.1 0.1} {1.11298 0.10147} {-1.11298 -0.10147}
} -returnCodes error -match glob -result {*must rise*}

test gain-table-garbled {a held difference that is not a number is an error} -body {
    modelparameters::gain_table {0.1 1.1} {0.10147 nan} {-0.10147 -1.11298}
} -returnCodes error -match glob -result {*needs numbers*}

test gain-table-missing {a level without its minus reading is an error} -body {
    modelparameters::gain_table {0.1 1.1} {0.10147 1.11298} {-0.10147}
} -returnCodes error -match glob -result {*held difference at each sign*}

# 1.02 at 0.1 V, 1.015 at 0.5 V, 1.012 at 1.1 V: 1.0175 at +-0.3 V and 1.0135 at 0.8 V, flat
# outside the table.
test gain-at-between {linear in |d| between levels, the same at both signs} -body {
    lmap difference {0.3 -0.3 0.8 -0.8} {format %.4f [modelparameters::gain_at {0.1 0.5 1.1} {1.02 1.015 1.012} $difference]}
} -result {1.0175 1.0175 1.0135 1.0135}

test gain-at-outside {flat below the first level and above the last} -body {
    lmap difference {0 0.05 -1.2 2.0} {format %.4f [modelparameters::gain_at {0.1 0.5 1.1} {1.02 1.015 1.012} $difference]}
} -result {1.0200 1.0200 1.0120 1.0120}

test gain-at-garbled {a difference that is not a number is an error} -body {
    modelparameters::gain_at {0.1 1.1} {1.02 1.012} inf
} -returnCodes error -match glob -result {*needs a number*}

test gain-at-short {a table with a gain missing is an error} -body {
    modelparameters::gain_at {0.1 1.1} {1.02} 0.5
} -returnCodes error -match glob -result {*one gain a level*}

# At code 32 with alpha 0.98 and VREF 1.2 V the held difference is -1.1025 V, and the gain there
# is 1.012, so the flip lies at -1.089427 V.
test ideal-flip {the input that holds the code's threshold} -body {
    format %.6f [modelparameters::ideal_flip 32 0.98 1.2 {0.1 0.5 1.1} {1.02 1.015 1.012}]
} -result -1.089427

# CODE-DEPENDENT OFFSET
# alpha 0.98, sampling gain 1.01 and VREF 1.2 V. An offset of +12.3 mV at code 32 flips at
# (2 alpha VREF (32 - 512) / 1024 + 12.3 mV) / 1.01 = -1.079405941 V, and -9.8 mV at code 992 at
# 1.081881188 V. A lost factor of 2, a swapped sign or a missing gain is off by more than 10 mV.
test code-offset-low {offset at code 32 from its flip} -body {
    format %.5f [modelparameters::code_offset 32 -1.079405941 0.98 1.01 1.2]
} -result 0.01230

test code-offset-high {offset at code 992 from its flip} -body {
    format %.5f [modelparameters::code_offset 992 1.081881188 0.98 1.01 1.2]
} -result -0.00980

test code-offset-garbled {a flip that is not a number is an error} -body {
    modelparameters::code_offset 32 {} 0.98 1.01 1.2
} -returnCodes error -match glob -result {*needs numbers*}

test code-offset-range {a code outside the array is an error} -body {
    modelparameters::code_offset 1024 1.1 0.98 1.01 1.2
} -returnCodes error -match glob -result {*outside 0 to 1023*}

# KICK LINE
# offset(c) = 0.2 mV - 10.8 mV (c - 511.5) / 511.5 at three codes and at the two end codes alone.
test kick-line-three {offset at mid-scale and kick back from three codes} -body {
    lmap value [modelparameters::kick_line {{32 0.01032434018} {992 -0.009945454545} {512 0.0001894428152}}] {
        format %.5f $value
    }
} -result {0.00020 -0.01080}

test kick-line-two {two codes fix the line} -body {
    lmap value [modelparameters::kick_line {{992 -0.009945454545} {32 0.01032434018}}] {format %.5f $value}
} -result {0.00020 -0.01080}

test kick-line-one {one code is an error} -body {
    modelparameters::kick_line {{32 0.01032434018}}
} -returnCodes error -match glob -result {*two or more codes, not 1}

test kick-line-twice {the same code twice is an error} -body {
    modelparameters::kick_line {{32 0.0103} {32 0.0101}}
} -returnCodes error -match glob -result {*code 32 is measured twice}

test kick-line-garbled {a pair without its offset is an error} -body {
    modelparameters::kick_line {{32 0.0103} {992}}
} -returnCodes error -match glob -result {*not a pair of a code and an offset}

test kick-line-nan {an offset that is not a number is an error} -body {
    modelparameters::kick_line {{32 0.0103} {992 nan}}
} -returnCodes error -match glob -result {*not a pair of numbers}

# REGENERATION LAW
# t = 1 ns + 0.1 ns ln(10 mV / |v|) at both signs.
set law_levels {10e-3 -10e-3 1e-3 -1e-3 0.1e-3 -0.1e-3}
set law_times [lmap v $law_levels {expr {1e-9 + 0.1e-9 * log(10e-3 / abs($v))}}]
test regeneration-known {t0 and tau back from an exact law} -body {
    lmap value [modelparameters::regeneration_fit $law_levels $law_times 10e-3] {format %.4g $value}
} -result {1e-09 1e-10}

test regeneration-v1 {t0 belongs to v1: at 1 mV it is the time at 1 mV} -body {
    format %.4g [lindex [modelparameters::regeneration_fit $law_levels $law_times 1e-3] 0]
} -result 1.23e-09

test regeneration-inverted {times that shrink with the input are an error} -body {
    modelparameters::regeneration_fit $law_levels [lreverse $law_times] 10e-3
} -returnCodes error -match glob -result {*does not grow*}

test regeneration-zero {a zero level is an error} -body {
    modelparameters::regeneration_fit {10e-3 0} {1e-9 2e-9} 10e-3
} -returnCodes error -match glob -result {*not a nonzero number*}

# INTEGRATION TIME
# The common mode falls from 1.8 V at 1 ns/V to 0.9 V and stays there, and the nodes part from
# 1.5 ns on, so 90% of the fall (0.99 V) is reached 0.81 ns after the rise.
set fall_t {0 1e-9 1.9e-9 2.5e-9 3e-9 9e-9}
set fall_cm {1.8 1.8 0.9 0.9 0.9 0.9}
set fall_spread {0 0 0 0 0.2 1.8}
test integration-known {from the rise to 90% of the fall} -body {
    format %.3g [modelparameters::integration_time $fall_t $fall_cm $fall_spread 1e-9 8e-9 1.8]
} -result 8.1e-10

test integration-no-parting {nodes that never part are an error} -body {
    modelparameters::integration_time $fall_t $fall_cm {0 0 0 0 0 0} 1e-9 8e-9 1.8
} -returnCodes error -match glob -result {*did not part by 50 mV*}

test integration-no-fall {a common mode that stays high is an error} -body {
    modelparameters::integration_time $fall_t {1.8 1.8 1.8 1.8 1.8 1.8} $fall_spread 1e-9 8e-9 1.8
} -returnCodes error -match glob -result {*did not fall*}

# The nodes of the fixture above lie 50 mV apart at 2.625 ns, 1.625 ns after the rise.
test parting-known {from the rise to 50 mV apart} -body {
    format %.4g [modelparameters::parting_time $fall_t $fall_spread 1e-9 8e-9]
} -result 1.625e-09

test parting-late {nodes that part only after the clock falls are an error} -body {
    modelparameters::parting_time $fall_t $fall_spread 1e-9 2.5e-9
} -returnCodes error -match glob -result {*did not part by 50 mV*}

# Windows of 0.5 ns from rises at 1.0 ns and 1.1 ns on the fall above, in two slices: the middles
# lie 0.125 ns and 0.375 ns after each rise, at 1.675 V and 1.425 V from the first rise and 1.575 V
# and 1.325 V from the second.
test window-levels {common mode at each slice middle, averaged over the rises} -body {
    set modelparameters::noise_slices 2
    set levels [modelparameters::window_levels $fall_t $fall_cm {1e-9 1.1e-9} 0.5e-9]
    set modelparameters::noise_slices 5
    lmap level $levels {format %.3f $level}
} -result {1.625 1.375}

# NOISE SPECTRA
# Both levels give 2 pA/rtHz, at 1 mS and 0.5 mS: 4e-24 / (0.75 mS)^2 = 7.111e-18 V^2/Hz.
test combine-known {mean current power over the square of the mean transconductance} -body {
    lassign [modelparameters::combine_spectra {{{1e6 1e9} {2e-12 2e-12} {2e-9 2e-9}} {{1e6 1e9} {2e-12 2e-12} {4e-9 4e-9}}}] frequencies densities
    lmap density $densities {format %.4g $density}
} -result {7.111e-18 7.111e-18}

test combine-frequencies {spectra on different frequencies are an error} -body {
    modelparameters::combine_spectra {{{1e6 1e9} {2e-12 2e-12} {2e-9 2e-9}} {{1e6 2e9} {2e-12 2e-12} {4e-9 4e-9}}}
} -returnCodes error -match glob -result {*one set of frequencies*}

test density-log {a density halfway in log frequency is halfway in log density} -body {
    format %.4g [modelparameters::density_at {1e6 1e8} {1e-16 1e-14} 1e7]
} -result 1e-15

# White noise of 1e-16 V^2/Hz through a 1 ns integrator: 1e-16 / (2 ns) = 5e-8 V^2.
test integrate-white {a flat density gives S / (2 T)} -body {
    format %.3g [modelparameters::integrate_noise {1e3 1e12} {1e-16 1e-16} 1e-9]
} -result 5e-08

test integrate-time {twice the integration time halves the variance} -body {
    format %.3g [modelparameters::integrate_noise {1e3 1e12} {1e-16 1e-16} 2e-9]
} -result 2.5e-08

# The same density cut off at 1/T: the sinc^2 passes (1/pi) times the integral of sinc^2 from 0 to
# pi, 0.4514 / T, where a plain sinc would pass 0.5895 / T.
test integrate-band {only the lobe below 1/T counts when the density stops there} -body {
    format %.3g [modelparameters::integrate_noise {1e3 1e9 1.001e9 1e12} {1e-16 1e-16 1e-30 1e-30} 1e-9]
} -result 4.51e-08

test integrate-tail {a spectrum that ends at 1/T is completed by the sinc's mean envelope} -body {
    format %.2g [modelparameters::integrate_noise {1e3 1e9} {1e-16 1e-16} 1e-9]
} -result 5e-08

test integrate-nan {a density that is not a number is an error} -body {
    modelparameters::integrate_noise {1e3 1e6 1e12} {1e-16 nan 1e-16} 1e-9
} -returnCodes error -match glob -result {*not a pair of numbers*}

test integrate-order {frequencies that do not rise are an error} -body {
    modelparameters::integrate_noise {1e3 1e12 1e6} {1e-16 1e-16 1e-16} 1e-9
} -returnCodes error -match glob -result {*must rise*}

# HELD COMPARATOR
test held-ports {FN and FP become the last two ports of a copy} -body {
    set text [modelparameters::held_comparator [file join $cases comparator_nets.spice]]
    list [lindex [split $text \n] 0] [lindex [split $text \n] end]
} -result {{.subckt comparator_held INP INN CKC Q QB VDDA VSS fn fp} {.ends comparator_held}}

test held-missing-net {a comparator without a net FP is an error} -body {
    modelparameters::held_comparator [file join $cases comparator_renamed.spice]
} -returnCodes error -match glob -result {*has no net FP*}

test held-no-comparator {a netlist without the comparator is an error} -body {
    modelparameters::held_comparator [file join $cases cdac_uneven.spice]
} -returnCodes error -match glob -result {*no whole .subckt comparator*}

# ENTRY POINT
# Both inputs are checked before any deck is written.
test measure-missing {a netlist that is not there is an error} -body {
    modelparameters::measure [temporaryDirectory] [file join $cases comparator_nets.spice] \
        [file join $cases absent.spice] 1.8 1.2 $root
} -returnCodes error -match glob -result {*absent.spice is missing*}

test measure-garbled {a supply that is not a number is an error} -body {
    modelparameters::measure [temporaryDirectory] [file join $cases comparator_nets.spice] \
        [file join $cases cdac_uneven.spice] 1.8V 1.2 $root
} -returnCodes error -match glob -result {*vdd must be a positive number*}

# WIRE LOADS
test wire-loads {each deck's wire load comes from its own net in the analog core} -body {
    modelparameters::wire_loads [file join $cases core_wires.spice]
} -result {top 17f sample 23f ckc 29f}

test wire-loads-missing {a net without a wire load is an error} -body {
    modelparameters::wire_loads [file join $cases core_wires_no_ckc.spice]
} -returnCodes error -match glob -result {*no wire load on CKC}

# TASKS AND COLLECTION
test tasks-needs {each run waits for exactly the results that it reads} -body {
    set needs {}
    foreach {name need command} [modelparameters::tasks {}] {
        lappend needs $name $need
    }
    set needs
} -result {sampling {} arrays {} edge {} offset {} kick {sampling arrays} decision offset noise decision noise_regeneration decision}

# Results as the graph returns them, with the regeneration window's noise the larger.
set task_results [dict create \
    sampling {gain_levels_v {0.1 1.1} gains {1.01 1.02} c_top_f 4e-12 c_array_f 3.7e-12} \
    arrays {alpha 0.98} \
    edge {tau_levels_v {0.9} tau_s {5e-9} tau_static_v {1e-3}} \
    kick {code_offsets {{32 0.01} {992 -0.01}} offset_array_v 0.0 kick_v -0.01} \
    offset 0.2e-3 \
    decision {decision_t0_s 1e-9 decision_tau_s 1e-10 decision_v1_v 0.01 integration_s 3e-10 noise_levels {1 0.9} regeneration_s 8e-10 regeneration_levels {0.9 0.8}} \
    noise {noise_v 0.4e-3 noise_psd_v2_hz 1e-15 noise_integration_s 3e-10 noise_method m} \
    noise_regeneration {noise_v 0.5e-3 noise_psd_v2_hz 2e-15 noise_integration_s 8e-10 noise_method m}]

test collect-noise {the larger noise estimate is the model's, and both are kept} -body {
    set parameters [modelparameters::collect {weights {weights_p {1 1} dummy_units 1}} $task_results]
    lmap key {noise_v noise_estimate_v noise_regeneration_v noise_regeneration_s noise_integration_s alpha offset_v tau_s} {
        dict get $parameters $key
    }
} -result {0.0005 0.4e-3 0.5e-3 8e-10 3e-10 0.98 0.2e-3 5e-9}

test collect-internal {the decision's windows stay out of the parameters} -body {
    set parameters [modelparameters::collect {weights {}} $task_results]
    lmap key {integration_s noise_levels regeneration_s regeneration_levels weights_p} {dict exists $parameters $key}
} -result {0 0 0 0 0}

test collect-missing {a result that is not there is an error} -body {
    modelparameters::collect {weights {}} [dict remove $task_results arrays]
} -returnCodes error -match glob -result {*arrays*}

# SAMPLE EDGE
set edge_t {0 19e-9 20e-9 21e-9 50e-9}
test sample-fall {one fall before the reading passes} -body {
    modelparameters::sample_fall $edge_t {1.8 1.8 0.9 0 0} 1.8 45e-9
} -result {}

test sample-late {a fall after the reading is an error} -body {
    modelparameters::sample_fall $edge_t {1.8 1.8 0.9 0 0} 1.8 15e-9
} -returnCodes error -match glob -result {SAMPLE did not fall once before 1.5e-08 s}

test sample-twice {a SAMPLE that falls twice is an error} -body {
    modelparameters::sample_fall $edge_t {1.8 0 1.8 0 0} 1.8 45e-9
} -returnCodes error -match glob -result {SAMPLE did not fall once*}

cleanupTests
