.subckt logic CLK SAMPLE
ainputs [CLK] [clk_d] logic_in
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=10p)
alogic [clk_d] [sample_d] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=0.1n
aoutputs [sample_d] [SAMPLE] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1.8 t_rise=200p t_fall=0.3n)
.ends logic
