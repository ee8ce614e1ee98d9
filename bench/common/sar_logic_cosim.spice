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
+ [DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+  DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+  DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+  EOC sample_logic ckc_logic] sar_logic_out
.model sar_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* CLOCK AND SAMPLE DRIVERS
xckc_buffer ckc_logic VSS VSS VDDD VDDD CKC sky130_fd_sc_hd__buf_4
xsample_buffer sample_logic VSS VSS VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_4

.ends sar_logic_cosim
