namespace eval spicedeck {}

# INLINE THE PROJECT'S INCLUDES
# Reads a SPICE file and returns its text with every .include of a project file replaced by that
# file's text, recursively. A path is taken from the including file's folder if the file is there,
# else from the project root. Files outside the root (the kit's) stay as .include lines. $ROOT
# becomes the project root.
proc spicedeck::expand {path root {seen {}}} {
    set path [file normalize $path]
    if {![file readable $path]} {
        error "SPICE file $path is missing"
    }
    if {$path in $seen} {
        error "SPICE file $path includes itself"
    }
    set channel [open $path r]
    set text [string map [list {$ROOT} $root] [read $channel]]
    close $channel

    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.inc\w*\s+["']?([^"'\s]+)} $line -> name]} {
            set beside [file join [file dirname $path] $name]
            set other [expr {[file exists $beside] ? $beside : [file join $root $name]}]
            set other [file normalize $other]
            if {[string first "[file normalize $root]/" $other] == 0} {
                lappend result "* from $name" [spicedeck::expand $other $root [linsert $seen end $path]]
                continue
            }
        }
        lappend result $line
    }
    return [join $result \n]
}

# LINK CO-SIMULATION FILES
# ngspice lowers the case of a path in a d_cosim sim_args, so each file is linked into the run
# folder under a plain name and the deck names the link.
proc spicedeck::link_cosim {text folder} {
    set count 0
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.model.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> head file tail]} {
            if {![file readable $file]} {
                error "co-simulation file $file is missing"
            }
            set link [file join $folder cosim[incr count]]
            file delete $link
            file link -symbolic $link [file normalize $file]
            set line "$head./cosim$count$tail"
        }
        lappend result $line
    }
    return [join $result \n]
}

# RUN NGSPICE
# Runs the deck in its own folder and returns the log. Any error line, a non-zero exit or a missing
# analysis is fatal, because a figure from a broken run is no figure.
proc spicedeck::run {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {exec -ignorestderr ngspice -b [file tail $deck] >& $log << ""} message]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|can't find|unable to open} $line]} {
            error "ngspice on $deck: [string trim $line] (see $log)"
        }
    }
    if {![regexp {Doing analysis at TEMP} $text]} {
        error "ngspice ran no analysis on $deck (see $log)"
    }
    return $text
}
