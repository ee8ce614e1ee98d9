* active: miniwakeadc converting at 1 MS/s, supply current of VDDA and VREF
.include bench/common/adc_bench.spice

* STIMULUS
vvd vd 0 0.3
vpd pd 0 0

.tran 0.5n 3.25u
.save i(vdda_source) i(vref_source) v(eoc)

.control
set wr_singlescale
set wr_vecnames
run
wrdata active.dat i(vdda_source) i(vref_source) v(eoc)
.endc
.end
