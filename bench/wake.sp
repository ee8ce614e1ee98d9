* wake: miniwakeadc from power-down to a valid code, +0.9 V held at the input
.include bench/common/adc_bench.spice

* STIMULUS
* PD is released 4 ns after clock edge 24 (1531.25 ns); the third frame after it is the reference.
vvd vd 0 0.9
vpd pd 0 pwl(0 {vdd} 1535n {vdd} 1535.2n 0)

.tran 0.5n 4.76u
.save v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(pd) v(vinp) v(vinn) v(xadc.xanalog.topp) v(xadc.xanalog.topn) v(xadc.sample)

.control
set wr_singlescale
set wr_vecnames
run
wrdata wake.dat v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(pd) v(vinp) v(vinn) v(xadc.xanalog.topp) v(xadc.xanalog.topn) v(xadc.sample)
.endc
.end
