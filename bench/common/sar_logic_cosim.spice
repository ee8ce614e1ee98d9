.subckt sar_logic_cosim CLK RST_N PD CMP SAMPLE CKC
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ EOC VDDD VSS

* INPUTS
* The band between in_low and in_high reads as unknown, and Icarus takes a step
* from 0 to x on clk as a rising edge, so both thresholds sit at mid-supply.
ainputs [CLK RST_N PD CMP] [clk_d rst_n_d pd_d cmp_d] sar_logic_in
.model sar_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* RTL
* Ports map in declaration order, vectors MSB first. The delay stands in for
* the clock-to-output time of the synthesised logic.
alogic [clk_d rst_n_d pd_d cmp_d]
+ [sample_d ckc_d
+  dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  eoc_d] sar_logic_rtl
.model sar_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic.vvp"] delay=100p

* OUTPUTS
aoutputs
+ [dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  eoc_d sample_d ckc_d]
+ [dp9_logic dp8_logic dp7_logic dp6_logic dp5_logic dp4_logic dp3_logic dp2_logic dp1_logic dp0_logic
+  dn9_logic dn8_logic dn7_logic dn6_logic dn5_logic dn4_logic dn3_logic dn2_logic dn1_logic dn0_logic
+  DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+  EOC sample_logic ckc_logic] sar_logic_out
.model sar_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* CLOCK AND SAMPLE DRIVERS
xckc_buffer ckc_logic VSS VSS VDDD VDDD CKC sky130_fd_sc_hd__buf_4
xsample_buffer sample_logic VSS VSS VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_4

* ARRAY DRIVE LINES
* Kit buffers give the array drivers the edge of a real gate, as the synthesised logic will.
xdp9_buffer dp9_logic VSS VSS VDDD VDDD DP9 sky130_fd_sc_hd__buf_2
xdp8_buffer dp8_logic VSS VSS VDDD VDDD DP8 sky130_fd_sc_hd__buf_2
xdp7_buffer dp7_logic VSS VSS VDDD VDDD DP7 sky130_fd_sc_hd__buf_2
xdp6_buffer dp6_logic VSS VSS VDDD VDDD DP6 sky130_fd_sc_hd__buf_2
xdp5_buffer dp5_logic VSS VSS VDDD VDDD DP5 sky130_fd_sc_hd__buf_2
xdp4_buffer dp4_logic VSS VSS VDDD VDDD DP4 sky130_fd_sc_hd__buf_2
xdp3_buffer dp3_logic VSS VSS VDDD VDDD DP3 sky130_fd_sc_hd__buf_2
xdp2_buffer dp2_logic VSS VSS VDDD VDDD DP2 sky130_fd_sc_hd__buf_2
xdp1_buffer dp1_logic VSS VSS VDDD VDDD DP1 sky130_fd_sc_hd__buf_2
xdp0_buffer dp0_logic VSS VSS VDDD VDDD DP0 sky130_fd_sc_hd__buf_2
xdn9_buffer dn9_logic VSS VSS VDDD VDDD DN9 sky130_fd_sc_hd__buf_2
xdn8_buffer dn8_logic VSS VSS VDDD VDDD DN8 sky130_fd_sc_hd__buf_2
xdn7_buffer dn7_logic VSS VSS VDDD VDDD DN7 sky130_fd_sc_hd__buf_2
xdn6_buffer dn6_logic VSS VSS VDDD VDDD DN6 sky130_fd_sc_hd__buf_2
xdn5_buffer dn5_logic VSS VSS VDDD VDDD DN5 sky130_fd_sc_hd__buf_2
xdn4_buffer dn4_logic VSS VSS VDDD VDDD DN4 sky130_fd_sc_hd__buf_2
xdn3_buffer dn3_logic VSS VSS VDDD VDDD DN3 sky130_fd_sc_hd__buf_2
xdn2_buffer dn2_logic VSS VSS VDDD VDDD DN2 sky130_fd_sc_hd__buf_2
xdn1_buffer dn1_logic VSS VSS VDDD VDDD DN1 sky130_fd_sc_hd__buf_2
xdn0_buffer dn0_logic VSS VSS VDDD VDDD DN0 sky130_fd_sc_hd__buf_2

.ends sar_logic_cosim
