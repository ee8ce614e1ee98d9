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
# One corner a session, so that the forwarded clock's latency comes from that corner alone. Setup
# and hold are both timed at both corners.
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

# CLOCK TO OUTPUT
# Arrivals at the output buffers' pins from the CLK pin's rising edge, with the clock tree. OpenSTA
# keeps no arrival on a port itself, and the wire to the pin adds no delay worth giving.
set outputs {
foreach {name pattern} {dout {dout[*]} eoc eoc} {
    set latest 0.0
    set earliest 1e9
    foreach port [get_ports $pattern] {
        set driver [get_pins -of_objects [get_nets [get_full_name $port]] -filter "direction==output"]
        foreach edge {rise fall} {
            set latest [expr {max($latest, [get_property $driver arrival_max_$edge])}]
            set earliest [expr {min($earliest, [get_property $driver arrival_min_$edge])}]
        }
    }
    puts "result output_${name}_max $latest"
    puts "result output_${name}_min $earliest"
}
}

# COMPARATOR CLOCK GATE
# CKC is ~CLK AND the enable register, in whichever cell synthesis chose. The gate is found by
# walking back from the CKC pin through single-input cells. Its enable may change only while its
# clock input holds the output off: after that input's latest rising arrival, and before its
# earliest falling one, half a period later.
set gate {
set net [get_nets ckc]
set gate_cell ""
for {set step 0} {$step < 8 && $gate_cell eq ""} {incr step} {
    set driver [get_pins -of_objects $net -filter "direction==output"]
    if {[llength $driver] != 1} {
        break
    }
    set cell [get_cells -of_objects $driver]
    set inputs [get_pins -of_objects $cell -filter "direction==input"]
    if {[llength $inputs] == 1} {
        set net [get_nets -of_objects [lindex $inputs 0]]
    } else {
        set gate_cell $cell
    }
}
set clock_input ""
set enable_input ""
if {$gate_cell ne "" && [llength $inputs] == 2} {
    foreach input $inputs {
        set starts [lmap start [get_fanin -to $input -startpoints_only -flat] {get_full_name $start}]
        if {$starts eq "clk"} {
            set clock_input $input
        } else {
            set enable_input $input
        }
    }
}
if {$clock_input ne "" && $enable_input ne ""} {
    set enable_early [expr {min([get_property $enable_input arrival_min_rise], [get_property $enable_input arrival_min_fall])}]
    set enable_late [expr {max([get_property $enable_input arrival_max_rise], [get_property $enable_input arrival_max_fall])}]
    set clock_rise [get_property $clock_input arrival_max_rise]
    set clock_fall [get_property $clock_input arrival_min_fall]
    puts "result gate_cell [get_property $gate_cell ref_name]"
    puts "result gate_after_rise [expr {$enable_early - $clock_rise}]"
    puts "result gate_before_fall [expr {$clock_fall - $enable_late}]"
}
}

foreach {corner liberty} {slow ss_100C_1v60 fast ff_n40C_1v95} {
    set found [run_sta $corner [file join $liberty_folder sky130_fd_sc_hd__$liberty.lib] "$check
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded > [file join $folder timing_$corner.rpt]
puts \"result setup \[worst_slack -max\]\"
puts \"result hold \[worst_slack -min\]\"
$outputs
$gate
"]
    if {[dict exists $found check_setup]} {
        stop "check_setup at the $corner corner: [join [lrange [dict get $found check_setup] 0 3] {, }]"
    }
    foreach key {setup hold output_dout_max output_dout_min output_eoc_max output_eoc_min gate_cell
                 gate_after_rise gate_before_fall} {
        if {![dict exists $found $key]} {
            stop "OpenSTA gave no $key at the $corner corner"
        }
    }
    foreach key {setup hold output_dout_max output_dout_min output_eoc_max output_eoc_min gate_after_rise
                 gate_before_fall} {
        set timing($corner,$key) [number [lindex [dict get $found $key] 0] "$key at the $corner corner"]
    }
    set gate_cell($corner) [lindex [dict get $found gate_cell] 0]
    set timing($corner,gate) [expr {min($timing($corner,gate_after_rise), $timing($corner,gate_before_fall))}]
}

# RELEASE SYNCHRONISER
# Timing treats PD and RST_N as synchronous, so it cannot see a missing synchroniser. On the routed
# netlist, every frame register's set or reset must come from the second synchroniser flop alone,
# that flop's D from the first, and PD and RST_N must reach the set pins of both. The DOUT register
# is cleared by RST_N alone, by design.
set found [run_sta structure [file join $liberty_folder sky130_fd_sc_hd__tt_025C_1v80.lib] {
proc starts {pin} {
    lsort [lmap start [get_fanin -to $pin -startpoints_only -flat] {get_full_name $start}]
}
proc flop {prefix} {
    set found {}
    foreach cell [all_registers -cells] {
        if {[string first $prefix [get_full_name $cell]] == 0} {
            lappend found [get_full_name $cell]
        }
    }
    if {[llength $found] != 1} {
        puts "result structure_fault [llength $found] registers named $prefix"
        return ""
    }
    return [lindex $found 0]
}
set first [flop {sleep_sync[0]}]
set second [flop {sleep_sync[1]}]
set frame 0
foreach cell [all_registers -cells] {
    set name [get_full_name $cell]
    if {$name in [list $first $second] || [string match {dout\[*} $name]} {
        continue
    }
    incr frame
    set async [get_pins -quiet -of_objects $cell -filter "name==RESET_B || name==SET_B"]
    if {[llength $async] != 1} {
        puts "result structure_fault $name has no single set or reset pin"
    } elseif {$second eq "" || [starts $async] ne [list $second/CLK]} {
        puts "result structure_fault $name is set or reset from [join [starts $async] {, }]"
    }
}
puts "result frame_registers $frame"
if {$first ne "" && $second ne ""} {
    if {[starts [get_pins $second/D]] ne [list $first/CLK]} {
        puts "result structure_fault $second/D comes from [join [starts [get_pins $second/D]] {, }]"
    }
    foreach flop [list $first $second] {
        set async [get_pins -quiet -of_objects [get_cells $flop] -filter "name==SET_B"]
        if {[llength $async] != 1 || [starts $async] ne {pd rst_n}} {
            puts "result structure_fault $flop is not set by PD and RST_N"
        }
    }
}
}]
if {![dict exists $found frame_registers]} {
    stop "OpenSTA gave no count of frame registers"
}
set frame_registers [lindex [dict get $found frame_registers] 0]
set structure_faults {}
if {[dict exists $found structure_fault]} {
    set structure_faults [dict get $found structure_fault]
}
if {$frame_registers == 0} {
    lappend structure_faults "no frame register"
}

# ANTENNAS
# The detailed router's own antenna check, from its metrics.
set route_metrics [file join $logs 5_2_route.json]
if {![file exists $route_metrics]} {
    stop "the flow left no $route_metrics"
}
set text [read_text $route_metrics]
foreach key {nets pins} {
    if {![regexp "\"detailedroute__antenna__violating__$key\":\\s*(\\d+)" $text -> antenna($key)]} {
        stop "$route_metrics holds no count of antenna-violating $key"
    }
}

# KLAYOUT DRC OF THE ROUTED GDS
# The kit's own deck, front and back end, on one thread.
set drc_report [file join $folder klayout_drc.lyrdb]
set drc_log [file join $folder klayout_drc.log]
file delete $drc_report
set deck [file join $env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
if {[catch {
    exec klayout -b -r $deck -rd input=[file join $results 6_final.gds] -rd top_cell=sar_logic \
        -rd report=$drc_report -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 >& $drc_log
} message]} {
    stop "KLayout DRC stopped: $message (log in $drc_log)"
}
if {![file exists $drc_report]} {
    stop "KLayout DRC wrote no $drc_report (log in $drc_log)"
}
set text [read_text $drc_report]
if {[regexp -all {<category>} $text] == 0} {
    stop "$drc_report lists no rule categories, so no rule ran"
}
set klayout_errors [regexp -all {<item>} $text]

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
puts "setup_slack_ns = [format %.3f $timing(slow,setup)]"
puts "hold_slack_ns = [format %.3f $timing(fast,hold)]"
puts "setup_slack_fast_ns = [format %.3f $timing(fast,setup)]"
puts "hold_slack_slow_ns = [format %.3f $timing(slow,hold)]"
puts "route_violations = $violations"
puts "antenna_violations = [expr {$antenna(nets) + $antenna(pins)}]"
puts "klayout_drc_errors = $klayout_errors"
puts "synchroniser_faults = [llength $structure_faults]"
puts "ckc_enable_margin_slow_ns = [format %.3f $timing(slow,gate)]"
puts "ckc_enable_margin_fast_ns = [format %.3f $timing(fast,gate)]"
foreach corner {slow fast} {
    foreach name {dout eoc} {
        puts "clock_to_${name}_max_${corner}_ns = [format %.3f $timing($corner,output_${name}_max)]"
        puts "clock_to_${name}_min_${corner}_ns = [format %.3f $timing($corner,output_${name}_min)]"
    }
}
puts "logic_power_uw = [format %.1f $power_uw]"

puts "note: slacks are OpenSTA's on the routed netlist with the flow's OpenRCX parasitics, one Liberty corner a session (slow ss_100C_1v60, fast ff_n40C_1v95) with the SDC's 5% derates"
puts "note: synchroniser_faults counts the frame registers ($frame_registers found) not set or reset from the second synchroniser flop alone, and breaks in the synchroniser itself"
foreach fault $structure_faults {
    puts "note: synchroniser fault: $fault"
}
puts "note: the CKC gate is $gate_cell(slow) (slow) and $gate_cell(fast) (fast); ckc_enable_margin is the smaller of the enable's margin after the gate's clock input rises ([format %.3f $timing(slow,gate_after_rise)] and [format %.3f $timing(fast,gate_after_rise)] ns) and before it falls"
puts "note: antenna_violations adds the detailed router's violating nets ($antenna(nets)) and pins ($antenna(pins)); klayout_drc_errors is the kit's deck (sky130A_mr.drc, front and back end, off-grid) on 6_final.gds"
puts "note: clock_to_* are the latest and earliest pin arrivals from the CLK pin's rising edge, clock tree and output buffers included, with the 5% derates and the SDC's 0.05 pF pin load"
puts "note: logic_power_uw is an estimate, at tt_025C_1v80 with the 16 MHz clock, from the activity of the routed netlist in the logic testbench ($conversions conversions in [format %.1f [expr {$simulated_ps * 1e-6}]] us, zero-delay cell models)"
if {$cells ne "" && $area ne "" && $die ne ""} {
    puts "note: routed block of $cells cells with taps, [format %.0f $area] um2 of cells in a die of [format %.0f $die] um2"
}
puts "note: the bench took [expr {[clock seconds] - $start}] s, of which the flow took $flow_seconds s"
