source [file join [file dirname [info script]] common command.tcl]

# TRIANGLE INPUT
# Every sample falls on a slope of +-6.6e5 V/s, the steepest of a -1 dBFS sine near fs/10, and the
# triangle's period is not a whole number of frames, so the samples spread over the range.
set options [command_options [dict create frames 13 slope 6.6e5 peak 1.0] $argv]
dict with options {}
set quarter [expr {$peak / $slope}]
set stop [expr {[converter::edge_time [expr {19 + 16 * $frames}]]}]
set points [list [list 0 0.0]]
set time $quarter
set value $peak
while {$time < $stop} {
    lappend points [list $time $value]
    set time [expr {$time + 2 * $quarter}]
    set value [expr {-$value}]
}
lappend points [list $time $value]
set source "vvd vd 0 pwl([join [lmap point $points {format {%.6e %.6f} {*}$point}]])"

# TRANSISTORS AND MODEL PARAMETERS
# The parameter decks run beside the transistors, whose run is the longest and so goes first.
set context [modelparameters::context $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd $vref $root]
set transistors [list converter::run $folder $root ramp "miniwakeadc on a triangle at the sine's largest slope" $source $frames]
set results [spicedeck::graph [list transistors {} $transistors {*}[modelparameters::tasks $context]]]
set codes [lmap conversion [lrange [dict get $results transistors] 1 end] {lindex $conversion 1}]
set parameters [modelparameters::collect $context $results]

# THE MODEL ON THE SAME INPUT
# Once with its tracking term and once with tau(v) set to zero, to show what the term carries, both
# with noise off as the transistors are.
set model_folder [file join $folder model]
file mkdir $model_folder
set program [adcmodel::build $model_folder $root]
set points_file [file join $model_folder points.txt]
set channel [open $points_file w]
puts $channel [join [lmap point $points {join $point}] \n]
close $channel
set stimulus [dict create kind pwl points $points_file vcm [expr {$vdd / 2}]]

set parameter_file [file join $model_folder parameters.txt]
adcmodel::write_parameters $parameters $parameter_file $env(SIGNOFF_TEMP) $vref [dict create noise_off 1]
set model_codes [lrange [dict get [adcmodel::convert $program $parameter_file $stimulus $frames] codes] 1 end]

set untracked_file [file join $model_folder parameters_untracked.txt]
dict set parameters tau_s {0 0 0 0 0}
adcmodel::write_parameters $parameters $untracked_file $env(SIGNOFF_TEMP) $vref [dict create noise_off 1]
set untracked_codes [lrange [dict get [adcmodel::convert $program $untracked_file $stimulus $frames] codes] 1 end]

# FIGURES
set frame 0
set worst 0; set sum 0; set worst_untracked 0
foreach code $codes model_code $model_codes untracked $untracked_codes {
    incr frame
    puts "code_$frame = $code"
    puts "model_code_$frame = $model_code"
    set worst [expr {max($worst, abs($model_code - $code))}]
    set sum [expr {$sum + abs($model_code - $code)}]
    set worst_untracked [expr {max($worst_untracked, abs($untracked - $code))}]
}
puts "max_difference_lsb = $worst"
puts "mean_difference_lsb = [format %.3f [expr {double($sum) / [llength $codes]}]]"
puts "max_difference_untracked_lsb = $worst_untracked"
