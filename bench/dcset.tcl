source [file join [file dirname [info script]] common command.tcl]

# INPUTS
# Each new input is applied at edge 13 + 16 f, halfway through the conversion of the frame before,
# so it has settled long before its own sampling starts. Frame 0 repeats the first input and is
# not read, because it is the first after reset.
set inputs {-1.1 -0.733333 -0.366667 0.0 0.366667 0.733333 1.1}
set levels [linsert $inputs 0 [lindex $inputs 0]]

set source "vvd vd 0 pwl(0 [lindex $levels 0]"
for {set frame 1} {$frame < [llength $levels]} {incr frame} {
    set start [converter::edge_time [expr {13 + 16 * ($frame - 1)}]]
    append source " [format %.6e $start] [lindex $levels [expr {$frame - 1}]]"
    append source " [format %.6e [expr {$start + 10e-9}]] [lindex $levels $frame]"
}
append source ")"

# TRANSISTORS AND MODEL PARAMETERS
# A mismatch sample is judged on its transistor codes alone, and the model's parameter runs would
# double its run time, so the model is compared at the corners only. At a corner the parameter decks
# run beside the transistors, whose run is the longest and so goes first. The parameters come from
# block runs at this corner, made here; nothing is shared with other benches.
set mismatch [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]
set transistors [list converter::run $folder $root dcset "miniwakeadc on seven DC inputs" $source [llength $levels]]
if {$mismatch} {
    set conversions [{*}$transistors]
} else {
    set context [modelparameters::context $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd $vref $root]
    set results [spicedeck::graph [list transistors {} $transistors {*}[modelparameters::tasks $context]]]
    set conversions [dict get $results transistors]
    set parameters [modelparameters::collect $context $results]
}
set codes {}
set frame 0
foreach conversion [lrange $conversions 1 end] {
    lappend codes [lindex $conversion 1]
    puts "code_[incr frame] = [lindex $conversion 1]"
}

# FIGURES
dict for {name value} [adcmeasure::linearity $inputs $codes $vref] {
    puts "$name = [format %.4g $value]"
}

if {$mismatch} {
    puts "note: mismatch sample $env(SIGNOFF_SEED): the model is not run, because model_agreement is held at the corners only"
    exit 0
}

# THE MODEL ON THE SAME INPUTS
# The transistors here are noiseless, so the model runs with its comparator noise and kT/C off.
set model_folder [file join $folder model]
file mkdir $model_folder
set program [adcmodel::build $model_folder $root]
set parameter_file [file join $model_folder parameters.txt]
adcmodel::write_parameters $parameters $parameter_file $env(SIGNOFF_TEMP) $vref [dict create noise_off 1]
set levels_file [file join $model_folder levels.txt]
set channel [open $levels_file w]
puts $channel [join $inputs \n]
close $channel
set run [adcmodel::convert $program $parameter_file \
    [dict create kind levels levels $levels_file vcm [expr {$vdd / 2}]] [llength $inputs]]

set difference 0.0
set worst 0
set index 0
foreach code $codes model_code [dict get $run codes] input $inputs {
    set difference [expr {$difference + abs($model_code - $code)}]
    set worst [expr {max($worst, abs($model_code - $code))}]
    puts "model_code_[incr index] = $model_code"
}
puts "model_error_lsb = [format %.4g [expr {$difference / [llength $codes]}]]"
puts "model_max_difference_lsb = $worst"

# SLOPES
# The attenuation alone against the transistors' slope, and the model's whole slope, with its
# sampling gain and code-dependent offset, against the same.
set slope [lindex [adcmeasure::fit $inputs $codes] 0]
set model_slope [lindex [adcmeasure::fit $inputs [dict get $run codes]] 0]
set alpha [dict get $parameters alpha]
puts "alpha = [format %.5f $alpha]"
foreach level [dict get $parameters gain_levels_v] gain [dict get $parameters gains] {
    puts "gain_[format %.0f [expr {1e3 * $level}]]mv = [format %.5f $gain]"
}
puts "alpha_slope_error_pct = [format %.3f [expr {100.0 * ($alpha * $slope * $vref / 512.0 - 1.0)}]]"
puts "model_slope_error_pct = [format %.3f [expr {100.0 * ($model_slope / $slope - 1.0)}]]"

