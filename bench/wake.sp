* wake: miniwakeadc from power-down to a valid code, +0.9 V held at the input
.include bench/common/adc_bench.spice

* STIMULUS
* The converter runs one frame, PD rises mid-conversion 4 ns after clock edge 28 and is released
* 4 ns after edge 56 (3531.25 ns). The third frame after release is the reference.
vvd vd 0 0.9
vpd pd 0 pwl(0 0 1785n 0 1785.2n {vdd} 3535n {vdd} 3535.2n 0)

.tran 0.5n 6.8u
.save v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(pd) v(vcm) v(vinp) v(vinn) v(xadc.xanalog.topp) v(xadc.xanalog.topn) v(xadc.sample)

.control
set wr_singlescale
set wr_vecnames
run
wrdata wake.dat v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(pd) v(vcm) v(vinp) v(vinn) v(xadc.xanalog.topp) v(xadc.xanalog.topn) v(xadc.sample)
.endc
.end
