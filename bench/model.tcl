source [file join [file dirname [info script]] common command.tcl]

# STIMULUS
# A coherent sine of `cycles` periods in `conversions` conversions at 1 MS/s, its amplitude in dB
# of the converter's own full scale (alpha VREF), or a ramp that overdrives both ends for a
# histogram. unit_sigma draws every unit capacitor, `draws` times from mismatch_seed on. Every draw
# runs once for each noise seed (a comma-separated list) and, for a sine, once with noise off.
# noise_scale multiplies the comparator noise that the model runs with, to show the margin.
set options [command_options [dict create stimulus sine amplitude_dbfs -1 cycles 103 conversions 1024 \
    unit_sigma 0 mismatch_seed 1 draws 1 noise_seeds 1,2,3,4,5,6,7,8 noise_scale 1] $argv]
dict with options {}
if {![string is double -strict $noise_scale] || $noise_scale <= 0 || [regexp -nocase {nan|inf} $noise_scale]} {
    error "noise scale '$noise_scale' is not a positive number"
}
set sample_rate 1e6
set seeds [split $noise_seeds ,]
foreach seed $seeds {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "noise seed '$seed' is not a whole number from 1"
    }
}

# PARAMETERS FROM THE BLOCKS AT THIS CORNER
set parameters [modelparameters::measure $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd $vref $root]
dict set parameters noise_v [expr {$noise_scale * [dict get $parameters noise_v]}]
set alpha [dict get $parameters alpha]
set full_scale [expr {$alpha * $vref}]
# Every parameter is printed, so that a record shows what its model ran with.
puts "alpha = [format %.5f $alpha]"
foreach level [dict get $parameters gain_levels_v] gain [dict get $parameters gains] {
    puts "gain_[format %.0f [expr {1e3 * $level}]]mv = [format %.5f $gain]"
}
puts "c_top_pf = [format %.4f [expr {1e12 * [dict get $parameters c_top_f]}]]"
puts "array_offset_mv = [format %.4f [expr {1e3 * [dict get $parameters offset_array_v]}]]"
puts "kick_mv = [format %.4f [expr {1e3 * [dict get $parameters kick_v]}]]"
puts "noise_estimate_mv = [format %.4f [expr {1e3 * [dict get $parameters noise_estimate_v]}]]"
puts "noise_window_ns = [format %.3f [expr {1e9 * [dict get $parameters noise_integration_s]}]]"
puts "noise_estimate_regeneration_mv = [format %.4f [expr {1e3 * [dict get $parameters noise_regeneration_v]}]]"
puts "noise_regeneration_window_ns = [format %.3f [expr {1e9 * [dict get $parameters noise_regeneration_s]}]]"
puts "noise_used_mv = [format %.4f [expr {1e3 * [dict get $parameters noise_v]}]]"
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

# One run of the model, its figures as a dict.
proc model_run {program folder parameters stimulus_args conversions stimulus cycles tag extra} {
    global env vref
    set parameter_file [file join $folder parameters_$tag.txt]
    adcmodel::write_parameters $parameters $parameter_file $env(SIGNOFF_TEMP) $vref $extra
    set codes [dict get [adcmodel::convert $program $parameter_file $stimulus_args $conversions] codes]
    file copy -force [file join $folder codes.txt] [file join $folder codes_$tag.txt]
    if {$stimulus eq "sine"} {
        return [dict filter [adcmeasure::sndr $codes $cycles] key sndr_db]
    }
    return [dict filter [adcmeasure::histogram_linearity $codes] key dnl_lsb inl_lsb missing_codes]
}

set program [adcmodel::build $folder $root]
set results {}
for {set draw 0} {$draw < $draws} {incr draw} {
    set mismatch [expr {$mismatch_seed + $draw}]
    set runs {}
    foreach seed $seeds {
        set figures [model_run $program $folder $parameters $stimulus_args $conversions $stimulus $cycles \
            draw${mismatch}_seed$seed [dict create unit_sigma $unit_sigma mismatch_seed $mismatch noise_seed $seed]]
        lappend runs $figures
        dict for {name value} $figures {
            puts "${name}_draw${mismatch}_seed$seed = [format %.4g $value]"
        }
    }
    if {$stimulus eq "sine"} {
        set values [lmap figures $runs {dict get $figures sndr_db}]
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        set quiet [model_run $program $folder $parameters $stimulus_args $conversions $stimulus $cycles \
            draw${mismatch}_noise_off [dict create unit_sigma $unit_sigma mismatch_seed $mismatch noise_off 1]]
        set figures [dict create sndr_db $mean enob [expr {($mean - 1.76) / 6.02}] \
            sndr_min_db [tcl::mathfunc::min {*}$values] sndr_max_db [tcl::mathfunc::max {*}$values] \
            sndr_noise_off_db [dict get $quiet sndr_db]]
    } else {
        set figures {}
        foreach name [dict keys [lindex $runs 0]] {
            dict set figures $name [tcl::mathfunc::max {*}[lmap run $runs {dict get $run $name}]]
        }
    }
    lappend results $figures
    if {$draws > 1} {
        dict for {name value} $figures {
            puts "${name}_draw$mismatch = [format %.4g $value]"
        }
    }
}

# FIGURES
# A sine's SNDR is the mean over the noise seeds, printed with their lowest and highest and the
# noise-off figure. Linearity figures are the worst over the seeds. With several draws each figure
# is printed at its worst over them.
foreach name [dict keys [lindex $results 0]] {
    set values [lmap figures $results {dict get $figures $name}]
    set worst [expr {$name in {sndr_db enob sndr_min_db sndr_max_db sndr_noise_off_db} ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
    puts "$name = [format %.4g $worst]"
}
