namespace eval adcmodel {}

# PARAMETER FILE
# parameters: the dict of modelparameters::measure. The model reads one name a line and stops on a
# name it does not know.
proc adcmodel::write_parameters {parameters path temp vref {extra {}}} {
    foreach key {alpha gain_levels_v gains c_top_f offset_array_v kick_v noise_v decision_t0_s decision_tau_s decision_v1_v
                 tau_levels_v tau_s weights_p weights_n dummy_units} {
        if {![dict exists $parameters $key]} {
            error "model parameter $key was not measured"
        }
    }
    foreach {key count} {tau_levels_v 5 tau_s 5 gain_levels_v 6 gains 6} {
        if {[llength [dict get $parameters $key]] != $count} {
            error "model parameter $key needs $count values, has [llength [dict get $parameters $key]]"
        }
    }
    foreach key {weights_p weights_n} {
        if {[llength [dict get $parameters $key]] != 10} {
            error "model parameter $key needs 10 values, has [llength [dict get $parameters $key]]"
        }
    }
    set lines [list \
        "vref $vref" \
        "temp_c $temp" \
        "alpha [dict get $parameters alpha]" \
        "c_top [dict get $parameters c_top_f]" \
        "gain_level [dict get $parameters gain_levels_v]" \
        "gain [dict get $parameters gains]" \
        "offset [dict get $parameters offset_array_v]" \
        "kick [dict get $parameters kick_v]" \
        "noise [dict get $parameters noise_v]" \
        "t0 [dict get $parameters decision_t0_s]" \
        "tau_r [dict get $parameters decision_tau_s]" \
        "v1 [dict get $parameters decision_v1_v]" \
        "tau_level [dict get $parameters tau_levels_v]" \
        "tau [dict get $parameters tau_s]" \
        "units_p [dict get $parameters weights_p]" \
        "units_n [dict get $parameters weights_n]" \
        "dummy_p [dict get $parameters dummy_units]" \
        "dummy_n [dict get $parameters dummy_units]"]
    dict for {name value} $extra {
        lappend lines "$name $value"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# BUILD
proc adcmodel::build {folder root} {
    set sources [list \
        [file join $root rtl sar_logic.sv] \
        [file join $root model adc_core.sv] \
        [file join $root model miniwakeadc_model.sv] \
        [file join $root bench model tb_model.sv]]
    set program [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        error "the model does not compile: $message"
    }
    return $program
}

# CONVERSIONS
# Runs the model with a stimulus given as tb_model's plusargs and returns its codes in order.
proc adcmodel::convert {program parameterFile stimulus expected} {
    set folder [file dirname $program]
    set codesFile [file join $folder codes.txt]
    file delete $codesFile
    set arguments [list +model_parameters=$parameterFile +codes=$codesFile +conversions=$expected]
    dict for {name value} $stimulus {
        lappend arguments +$name=$value
    }
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} output]} {
        error "the model run failed: $output"
    }
    if {![regexp {conversions = (\d+)} $output -> count] || $count != $expected} {
        error "the model gave no closing count of $expected conversions: $output"
    }
    set channel [open $codesFile r]
    set codes [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $codes] != $expected} {
        error "expected $expected codes from the model, found [llength $codes]"
    }
    return [dict create codes $codes]
}
