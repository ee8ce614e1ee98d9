set root [file normalize [file join [file dirname [info script]] ..]]

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set: the logic bench runs under signoff"
}
set folder $env(SIGNOFF_DIR)

# No analog corner bears on the logic, so the model runs on round typical figures of its own.
set parameters [file join $root tests cases logic parameters.txt]
set sources [lmap path {rtl/sar_logic.sv model/adc_core.sv model/miniwakeadc_model.sv} {file join $root $path}]

proc stop {message} {
    puts "logic: $message"
    exit 1
}

# TESTBENCHES
# Each must print its counts and its closing line. A bench that stops early has failed,
# whatever it printed before.
set failures 0
set unknown_outputs 0
foreach bench {tb_logic tb_reset} {
    set program [file join $folder $bench.vvp]
    set log [file join $folder $bench.log]
    if {[catch {exec iverilog -g2012 -Wall -I [file join $root bench logic] -s $bench -o $program {*}$sources [file join $root bench logic $bench.sv] 2>@1} message]} {
        puts $message
        stop "$bench does not compile"
    }
    if {$message ne ""} {
        puts $message
    }

    set status [catch {exec vvp -n $program +model_parameters=$parameters >$log 2>@1} message]
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel

    set closing ""
    set counts [dict create]
    foreach line $lines {
        if {[regexp {^\d+ passed, \d+ failed$} $line]} {
            set closing $line
        } elseif {[regexp {^(failures|unknown_outputs) = (\d+)$} $line -> name value]} {
            dict set counts $name $value
        } elseif {$line ne "" && ![string match {*$finish called*} $line]} {
            puts $line
        }
    }
    if {$status} {
        stop "$bench stopped: $message"
    }
    if {$closing eq ""} {
        stop "$bench printed no closing line"
    }
    puts "$bench: $closing"
    foreach name {failures unknown_outputs} {
        if {![dict exists $counts $name]} {
            stop "$bench printed no count of $name"
        }
        incr $name [dict get $counts $name]
    }
}

# FIGURES
puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
