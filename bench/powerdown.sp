* powerdown: miniwakeadc held in power-down with +1.1 V, then -1.1 V, at the input
.include bench/common/adc_bench.spice

* STIMULUS
vvd vd 0 pwl(0 1.1 2.5u 1.1 2.51u -1.1)
vpd pd 0 {vdd}

.tran 1n 5u
.save i(vdda_source) i(vref_source) v(vinp) v(vinn) v(xadc.xanalog.topp) v(xadc.xanalog.topn)

.control
set wr_singlescale
set wr_vecnames
run
wrdata powerdown.dat i(vdda_source) i(vref_source) v(vinp) v(vinn) v(xadc.xanalog.topp) v(xadc.xanalog.topn)
.endc
.end
