* miniwakeadc macro for the whole-converter benches: analog core, SAR logic in co-simulation,
* and the logic input that loads the comparator

.include spice/adc_analog.spice
.include bench/common/sar_logic_cosim.spice

.subckt miniwakeadc VINP VINN VCM VREF VDDA VDDD VSS CLK RST_N PD
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC
xanalog VINP VINN VCM VREF VDDA VSS PD SAMPLE CKC
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CMP CMPB adc_analog
xlogic CLK RST_N PD CMP SAMPLE CKC
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC VDDD VSS sar_logic_cosim

* COMPARATOR OUTPUT LOAD
xcmpload CLK CMP VSS VSS VDDD VDDD CMP_SAMPLED sky130_fd_sc_hd__dfxtp_1
.ends miniwakeadc
