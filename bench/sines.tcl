source [file join [file dirname [info script]] common command.tcl]

# STIMULUS
# A coherent sine of `cycles` periods in `conversions` conversions, its amplitude in dB of the
# converter's full scale (alpha VREF), on the whole converter and on the noise-off model. The
# transistor run is long, so its codes are kept in transistors.txt beside its log. With
# -transistors FILE the bench reads such a file instead of running the converter, and the model
# then runs on the amplitude and frequency that the file records.
set options [command_options [dict create cycles 7 conversions 64 amplitude_dbfs -1 transistors {}] $argv]
dict with options {}
set sample_rate 1e6
set frames [expr {$conversions + 1}]

# PARAMETERS FROM THE BLOCKS AT THIS CORNER
set parameters [modelparameters::measure $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd $vref $root]
set index 0
foreach delay [dict get $parameters tau_s] {
    puts "tau_[incr index]_ns = [format %.3f [expr {1e9 * $delay}]]"
}

# TRANSISTORS
# Frame 0 is the first after reset and is not read, so frame f samples at the model's frame f.
if {$transistors eq {}} {
    set amplitude [expr {[dict get $parameters alpha] * $vref * pow(10, $amplitude_dbfs / 20.0)}]
    set frequency [expr {$sample_rate * $cycles / $conversions}]
    set source "vvd vd 0 sin(0 [format %.6f $amplitude] [format %.6e $frequency] 0 0 0)"
    set run [converter::run $folder $root sine "miniwakeadc on a coherent sine" $source $frames]
    set codes [lmap conversion [lrange $run 1 end] {lindex $conversion 1}]
    set channel [open [file join $folder transistors.txt] w]
    puts $channel "corner $env(SIGNOFF_CORNER)"
    puts $channel "cycles $cycles"
    puts $channel "amplitude_v [format %.6f $amplitude]"
    puts $channel "frequency_hz [format %.6e $frequency]"
    puts $channel "codes [join $codes]"
    close $channel
} else {
    if {![file readable $transistors]} {
        error "transistor codes $transistors are missing"
    }
    set channel [open $transistors r]
    set kept [dict create]
    foreach line [split [string trim [read $channel]] \n] {
        dict set kept [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
    foreach key {corner cycles amplitude_v frequency_hz codes} {
        if {![dict exists $kept $key]} {
            error "$transistors holds no $key"
        }
    }
    if {[dict get $kept corner] ne $env(SIGNOFF_CORNER) || [dict get $kept cycles] != $cycles} {
        error "$transistors holds [dict get $kept cycles] cycles at [dict get $kept corner], not $cycles at $env(SIGNOFF_CORNER)"
    }
    set amplitude [dict get $kept amplitude_v]
    set frequency [dict get $kept frequency_hz]
    set codes [dict get $kept codes]
    if {[llength $codes] != $conversions} {
        error "$transistors holds [llength $codes] codes, not $conversions"
    }
    puts "note: transistor codes read from $transistors"
}

# THE MODEL ON THE SAME INPUT
# ngspice's sin() and the model's sine both start at phase 0 at time 0, and both clocks rise at
# T/2 + n T, so every frame samples the same point of the input.
set model_folder [file join $folder model]
file mkdir $model_folder
set program [adcmodel::build $model_folder $root]
set parameter_file [file join $model_folder parameters.txt]
adcmodel::write_parameters $parameters $parameter_file $env(SIGNOFF_TEMP) $vref [dict create noise_off 1]
set stimulus [dict create kind sine vcm [expr {$vdd / 2}] amplitude $amplitude frequency $frequency phase 0]
set model_codes [lrange [dict get [adcmodel::convert $program $parameter_file $stimulus $frames] codes] 1 end]

# FIGURES
set worst 0
foreach code $codes model_code $model_codes {
    set worst [expr {max($worst, abs($model_code - $code))}]
}
set sndr [dict get [adcmeasure::sndr $codes $cycles] sndr_db]
set model_sndr [dict get [adcmeasure::sndr $model_codes $cycles] sndr_db]
puts "amplitude_v = [format %.4f $amplitude]"
puts "frequency_khz = [format %.2f [expr {$frequency / 1e3}]]"
puts "sndr_db = [format %.2f $sndr]"
puts "model_sndr_db = [format %.2f $model_sndr]"
puts "model_sndr_difference_db = [format %.2f [expr {$model_sndr - $sndr}]]"
puts "max_difference_lsb = $worst"
