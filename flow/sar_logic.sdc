set period 62.5

# CLOCKS
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The comparator clock is the inverted clock gated by a register. It is made combinational so that
# the timer does not trace its latency through the enable register. CKC has no output delay of its
# own, because its delay is held by the CMP budget below.
create_generated_clock -name ckc -source [get_ports clk] -combinational -invert [get_ports ckc]

# DERATES
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# DRIVERS AND LOADS
# The load covers the MSB array driver's gate or the comparator's clock input, with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Host side: three tenths of the period for the host's own path and setup.
set_output_delay {*}$outside -max [expr {0.3 * $period}] [get_ports {dout[*] eoc}]
set_output_delay {*}$outside -min 0.0 [get_ports {dout[*] eoc}]

# The arrays settle in the half cycle before CKC rises, and their budget keeps 3 ns of it for the
# logic, so the trial code and SAMPLE must reach the pins within 3 ns of the clock edge.
set_output_delay {*}$outside -max [expr {$period - 3.0}] [get_ports {dp[*] dn[*] sample}]
set_output_delay {*}$outside -min 0.0 [get_ports {dp[*] dn[*] sample}]

# CKC rises with the falling clock edge and CMP is captured on the next rising edge. The comparator
# decides within 4 ns of CKC (the specification's limit), and we give CMP 5 ns from the CKC pin,
# which leaves 1 ns for the SR latch's load and the wire back. The logic keeps half a period less
# those 5 ns and the delay of CKC itself.
set_input_delay -clock ckc -max 5.0 [get_ports cmp]
set_input_delay -clock ckc -min 0.5 [get_ports cmp]

# ASYNCHRONOUS INPUTS
# PD and RST_N set the synchroniser and clear DOUT without a clock. Only their release is sampled,
# by the two synchroniser flops, so removal is not checked, and the input delay only gives the
# timer a start for the 5 ns bound on their paths to the flops. DOUT's reset is released
# unsynchronised, which is safe because the frame state stays cleared for two edges after RST_N
# rises, so DOUT's enable is off at that moment.
set asynchronous [get_ports {pd rst_n}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous -to [all_registers -async_pins]
set_false_path -hold -from $asynchronous
