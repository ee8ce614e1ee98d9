* powerdown: miniwakeadc held in power-down with +1.1 V, then -1.1 V, at the input
.include bench/common/adc_bench.spice

* STIMULUS
* The converter starts active, so that the arrays hold real charge, and PD rises 4 ns after clock
* edge 12, in the middle of the first conversion.
vvd vd 0 pwl(0 1.1 3u 1.1 3.01u -1.1)
vpd pd 0 pwl(0 0 785n 0 785.2n {vdd})

.tran 1n 5.5u
.save i(vdda_source) i(vref_source) v(vinp) v(vinn) v(xadc.xanalog.topp) v(xadc.xanalog.topn) v(xadc.sample)

.control
set wr_singlescale
set wr_vecnames
run
wrdata powerdown.dat i(vdda_source) i(vref_source) v(vinp) v(vinn) v(xadc.xanalog.topp) v(xadc.xanalog.topn) v(xadc.sample)
.endc
.end
