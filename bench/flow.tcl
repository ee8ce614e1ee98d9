set root [file normalize [file join [file dirname [info script]] ..]]

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set: the flow bench runs under signoff"
}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder
set start [clock seconds]

set liberty_folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set cell_models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sdc [file join $root flow sar_logic.sdc]

proc stop {message} {
    puts "flow: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One OpenSTA session on the routed netlist. Its script prints "result NAME VALUE" lines.
proc run_sta {name liberty body} {
    global folder results sdc
    set script [file join $folder sta_$name.tcl]
    set log [file join $folder sta_$name.log]
    write_text $script "[string map [list @LIBERTY@ $liberty @RESULTS@ $results @SDC@ $sdc] {
read_liberty @LIBERTY@
read_verilog @RESULTS@/6_final.v
link_design sar_logic
read_spef @RESULTS@/6_final.spef
set ::clock_tree_built 1
read_sdc @SDC@
set_propagated_clock [all_clocks]
}]$body"
    if {[catch {exec sta -no_splash -exit $script >& $log} message]} {
        stop "OpenSTA stopped in $script: $message (log in $log)"
    }
    set found [dict create]
    foreach line [split [read_text $log] \n] {
        if {[regexp {^Error} $line]} {
            stop "OpenSTA: $line (log in $log)"
        }
        if {[regexp {^result (\S+) (.*)$} $line -> key value]} {
            dict lappend found $key $value
        }
    }
    return $found
}

proc number {value what} {
    if {![string is double -strict $value] || abs($value) > 1e3} {
        stop "$what is not a finite number: '$value'"
    }
    return $value
}

# STOCK FLOW
set work [file join $folder orfs]
if {[catch {exec tclsh [file join $root flow flow.tcl] $work 2>@1} message]} {
    puts $message
    stop "the flow failed"
}
puts $message
set results [file join $work results sky130hd sar_logic base]
set reports [file join $work reports sky130hd sar_logic base]
set logs [file join $work logs sky130hd sar_logic base]
set flow_seconds [expr {[clock seconds] - $start}]

# TIMING
# One corner a session, so that the forwarded clock's latency comes from that corner alone.
# check_setup may list CKC alone, which is a clock and has no output delay of its own.
set check {
sta::with_output_to_variable setup_report {check_setup -verbose}
foreach line [split $setup_report \n] {
    if {[regexp {^\s+(\S+)$} $line -> port] && $port ne "ckc"} {
        puts "result check_setup $line"
    } elseif {$line ne "" && ![regexp {^\s} $line]
              && ![regexp {^Warning: There (is|are) 1 (output port missing set_output_delay|unconstrained endpoint)\.$} $line]} {
        puts "result check_setup $line"
    }
}
}
foreach {corner liberty side} {slow ss_100C_1v60 max fast ff_n40C_1v95 min} {
    set found [run_sta $corner [file join $liberty_folder sky130_fd_sc_hd__$liberty.lib] "$check
report_checks -path_delay $side -group_path_count 5 -format full_clock_expanded > [file join $folder timing_$corner.rpt]
puts \"result slack \[worst_slack -$side\]\"
"]
    if {[dict exists $found check_setup]} {
        stop "check_setup at the $corner corner: [join [lrange [dict get $found check_setup] 0 3] {, }]"
    }
    if {![dict exists $found slack]} {
        stop "no worst slack from the $corner corner"
    }
    set slack($corner) [number [lindex [dict get $found slack] 0] "the $side slack at the $corner corner"]
}

# ROUTING VIOLATIONS
# The detailed router writes one "violation type:" record for each violation of the final route.
set drc_report [file join $reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    stop "the flow left no $drc_report"
}
set text [read_text $drc_report]
set violations [regexp -all -line {^\s*violation type:} $text]
if {$violations == 0 && [string trim $text] ne ""} {
    stop "$drc_report holds no violation records, yet is not empty"
}
set route_metrics [file join $logs 5_2_route.json]
if {[file exists $route_metrics]
    && [regexp {"detailedroute__route__drc_errors":\s*(\d+)} [read_text $route_metrics] -> counted]
    && $counted != $violations} {
    stop "$drc_report holds $violations violations, the router's metrics $counted"
}

# SWITCHING ACTIVITY
# OpenSTA matched only the ports of an RTL dump to the routed netlist, so the logic testbench runs
# on the routed netlist itself. The cell models are zero-delay, because with unit delays the
# testbench's edge-exact monitors failed on the gates' own lag. The sources and parameters are
# those of bench/logic.tcl, and must follow it.
set testbench_sources [lmap path {model/adc_core.sv model/miniwakeadc_model.sv bench/logic/tb_logic.sv} {
    file join $root $path
}]
set parameters [file join $root tests cases logic parameters.txt]
set program [file join $folder tb_logic_routed.vvp]
set vcd [file join $folder tb_logic_routed.vcd]
set log [file join $folder tb_logic_routed.log]

if {[catch {
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I [file join $root bench logic] -s tb_logic -o $program \
        [file join $cell_models primitives.v] [file join $cell_models sky130_fd_sc_hd.v] \
        [file join $results 6_final.v] {*}$testbench_sources >& [file join $folder iverilog.log]
} message]} {
    stop "the routed netlist does not compile with the logic testbench: $message"
}
file delete $vcd
if {[catch {exec vvp -n $program +model_parameters=$parameters +vcd=$vcd >& $log} message]} {
    stop "the logic testbench stopped on the routed netlist: $message (log in $log)"
}

set closing ""
set conversions ""
set simulated_ps ""
set unknown_outputs ""
foreach line [split [read_text $log] \n] {
    regexp {^(\d+) passed, (\d+) failed$} $line closing passed failed
    regexp {^conversions = (\d+)$} $line -> conversions
    regexp {^unknown_outputs = (\d+)$} $line -> unknown_outputs
    regexp {\$finish called at (\d+) \(1ps\)} $line -> simulated_ps
}
if {$closing eq "" || $unknown_outputs eq "" || $conversions eq "" || $simulated_ps eq ""} {
    stop "the logic testbench printed no closing line or counts on the routed netlist (log in $log)"
}
if {$failed != 0 || $unknown_outputs != 0} {
    stop "the logic testbench fails on the routed netlist: $closing, $unknown_outputs unknown outputs (log in $log)"
}
if {![file exists $vcd] || [file size $vcd] == 0} {
    stop "the logic testbench wrote no $vcd"
}

# The dump's scope is the deepest one that holds every port of sar_logic.
set ports {clk rst_n pd cmp sample ckc dp dn dout eoc}
set scope ""
set stack {}
set channel [open $vcd]
while {[gets $channel line] >= 0 && ![string match {*$enddefinitions*} $line]} {
    if {[regexp {^\s*\$scope\s+\S+\s+(\S+)} $line -> name]} {
        lappend stack $name
        set names([join $stack /]) {}
    } elseif {[regexp {^\s*\$upscope} $line]} {
        set stack [lrange $stack 0 end-1]
    } elseif {[regexp {^\s*\$var\s+\S+\s+\d+\s+\S+\s+(\S+)} $line -> name] && [llength $stack]} {
        lappend names([join $stack /]) $name
    }
}
close $channel
foreach path [array names names] {
    set complete 1
    foreach port $ports {
        if {$port ni $names($path)} {
            set complete 0
        }
    }
    if {$complete && [llength [split $path /]] > [llength [split $scope /]]} {
        set scope $path
    }
}
if {$scope eq ""} {
    stop "no scope in $vcd holds the ports of sar_logic"
}

# POWER
set found [run_sta power [file join $liberty_folder sky130_fd_sc_hd__tt_025C_1v80.lib] "
read_vcd -scope $scope $vcd
sta::with_output_to_variable annotation {report_activity_annotation}
if {\[regexp {unannotated\\s+(\\d+)} \$annotation -> count\]} {
    puts \"result unannotated \$count\"
}
report_power > [file join $folder power.rpt]
sta::with_output_to_variable power {report_power}
if {\[regexp -line {^Total\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)} \$power -> total\]} {
    puts \"result power_w \$total\"
}
"]
foreach key {unannotated power_w} {
    if {![dict exists $found $key]} {
        stop "OpenSTA gave no $key for the power step"
    }
}
if {[lindex [dict get $found unannotated] 0] != 0} {
    stop "[lindex [dict get $found unannotated] 0] pins of the routed netlist have no activity from $vcd"
}
set power_uw [expr {[number [lindex [dict get $found power_w] 0] "the logic power"] * 1e6}]

# BLOCK SIZE
set cells ""
set area ""
set die ""
set report_metrics [file join $logs 6_report.json]
if {[file exists $report_metrics]} {
    set text [read_text $report_metrics]
    regexp {"finish__design__instance__count__stdcell":\s*(\d+)} $text -> cells
    regexp {"finish__design__instance__area__stdcell":\s*([0-9.eE+-]+)} $text -> area
    regexp {"finish__design__die__area":\s*([0-9.eE+-]+)} $text -> die
}

# FIGURES
puts "setup_slack_ns = [format %.3f $slack(slow)]"
puts "hold_slack_ns = [format %.3f $slack(fast)]"
puts "route_violations = $violations"
puts "logic_power_uw = [format %.1f $power_uw]"

puts "note: slacks are OpenSTA's on the routed netlist with the flow's OpenRCX parasitics, one Liberty corner a session (ss_100C_1v60 for setup, ff_n40C_1v95 for hold) with the SDC's 5% derates"
puts "note: logic_power_uw is an estimate, at tt_025C_1v80 with the 16 MHz clock, from the activity of the routed netlist in the logic testbench ($conversions conversions in [format %.1f [expr {$simulated_ps * 1e-6}]] us, zero-delay cell models)"
if {$cells ne "" && $area ne "" && $die ne ""} {
    puts "note: routed block of $cells cells with taps, [format %.0f $area] um2 of cells in a die of [format %.0f $die] um2"
}
puts "note: the bench took [expr {[clock seconds] - $start}] s, of which the flow took $flow_seconds s"
