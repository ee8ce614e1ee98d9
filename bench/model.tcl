source [file join [file dirname [info script]] common command.tcl]

# STIMULUS
# A coherent sine of `cycles` periods in `conversions` conversions at 1 MS/s, its amplitude in dB
# of the converter's own full scale (alpha VREF), or a ramp that overdrives both ends for a
# histogram. unit_sigma draws every unit capacitor, `draws` times from mismatch_seed on.
set options [command_options [dict create stimulus sine amplitude_dbfs -1 cycles 103 conversions 1024 \
    unit_sigma 0 mismatch_seed 1 draws 1 noise_seed 1] $argv]
dict with options {}
set sample_rate 1e6

# PARAMETERS FROM THE BLOCKS AT THIS CORNER
set parameters [modelparameters::measure $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd $vref $root]
set alpha [dict get $parameters alpha]
set full_scale [expr {$alpha * $vref}]
# Every parameter is printed, so that a record shows what its model ran with.
puts "alpha = [format %.5f $alpha]"
puts "sampling_gain = [format %.5f [dict get $parameters sampling_gain]]"
puts "c_top_pf = [format %.4f [expr {1e12 * [dict get $parameters c_top_f]}]]"
puts "array_offset_mv = [format %.4f [expr {1e3 * [dict get $parameters offset_array_v]}]]"
puts "kick_mv = [format %.4f [expr {1e3 * [dict get $parameters kick_v]}]]"
puts "comparator_noise_mv = [format %.4f [expr {1e3 * [dict get $parameters noise_v]}]]"
puts "decision_t0_ns = [format %.4f [expr {1e9 * [dict get $parameters decision_t0_s]}]]"
puts "decision_tau_ps = [format %.2f [expr {1e12 * [dict get $parameters decision_tau_s]}]]"
set index 0
foreach delay [dict get $parameters tau_s] {
    puts "tau_[incr index]_ns = [format %.3f [expr {1e9 * $delay}]]"
}
puts "tau_spread_ns = [format %.3f [expr {1e9 * ([tcl::mathfunc::max {*}[dict get $parameters tau_s]] - [tcl::mathfunc::min {*}[dict get $parameters tau_s]])}]]"

# CONVERSIONS
switch -- $stimulus {
    sine {
        set stimulus_args [dict create kind sine vcm [expr {$vdd / 2}] \
            amplitude [expr {$full_scale * pow(10, $amplitude_dbfs / 20.0)}] \
            frequency [expr {$sample_rate * $cycles / $conversions}]]
    }
    ramp {
        # 2% past each end, so both end codes collect hits
        set span [expr {2.04 * $full_scale}]
        set stimulus_args [dict create kind ramp vcm [expr {$vdd / 2}] \
            ramp_start [expr {-1.02 * $full_scale}] ramp_slope [expr {$span * $sample_rate / $conversions}]]
    }
    default {
        error "unknown stimulus $stimulus"
    }
}

set program [adcmodel::build $folder $root]
set results {}
for {set draw 0} {$draw < $draws} {incr draw} {
    set seed [expr {$mismatch_seed + $draw}]
    set parameter_file [file join $folder parameters_$seed.txt]
    adcmodel::write_parameters $parameters $parameter_file $env(SIGNOFF_TEMP) $vref \
        [dict create unit_sigma $unit_sigma mismatch_seed $seed noise_seed $noise_seed]
    set run [adcmodel::convert $program $parameter_file $stimulus_args $conversions]
    set codes [dict get $run codes]
    file copy -force [file join $folder codes.txt] [file join $folder codes_$seed.txt]
    if {$stimulus eq "sine"} {
        set figures [adcmeasure::sndr $codes $cycles]
        set figures [dict filter $figures key sndr_db enob]
    } else {
        set figures [dict filter [adcmeasure::histogram_linearity $codes] key dnl_lsb inl_lsb missing_codes]
    }
    dict set figures late_decisions [dict get $run late_decisions]
    lappend results $figures
    if {$draws > 1} {
        dict for {name value} $figures {
            puts "${name}_draw$seed = [format %.4g $value]"
        }
    }
}

# FIGURES
# With several draws each figure is printed at its worst over them.
foreach name [dict keys [lindex $results 0]] {
    set values [lmap figures $results {dict get $figures $name}]
    set worst [expr {$name in {sndr_db enob} ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
    puts "$name = [format %.4g $worst]"
}
