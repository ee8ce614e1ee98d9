set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools adcmeasure.tcl]
source [file join $root tools spicedeck.tcl]
source [file join $root bench common converter.tcl]
source [file join $root bench model parameters.tcl]
source [file join $root bench model model.tcl]

# RUN UNDER SIGNOFF
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        error "$name is not set: [file tail $argv0] runs under signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vref $env(SIGNOFF_VREF)

# OPTIONS
# -name value pairs on the command line, each replacing a default of the bench.
proc command_options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![dict exists $defaults $key]} {
            error "unknown option $name"
        }
        dict set defaults $key $value
    }
    return $defaults
}
