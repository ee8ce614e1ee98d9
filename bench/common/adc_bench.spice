* Bench around one miniwakeadc: supplies through 1 Ohm, 16 MHz clock with 200 ps edges, reset,
* input driver. The including deck drives PD and VD and picks the analysis.

.include bench/common/miniwakeadc.spice
.include bench/common/input_driver.spice

.param tclk = 62.5n

* SUPPLIES
vdda_source vdda_pin 0 {vdd}
rdda vdda_pin vdda 1
vref_source vref_pin 0 {vref}
rref vref_pin vref 1
vddd_source vddd_pin 0 {vdd}
rddd vddd_pin vddd 1

* CLOCK AND RESET
* Rising edges at tclk/2 + n tclk; reset is released just after the first one.
vclk clk 0 pulse(0 {vdd} {tclk/2 - 100p} 200p 200p {tclk/2 - 200p} {tclk})
vreset rst_n 0 pwl(0 0 40n 0 40.2n {vdd})

* CONVERTER AND DRIVER
xadc vinp vinn vcm vref vdda vddd 0 clk rst_n pd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc miniwakeadc
xdriver vd vcm vinp vinn 0 input_driver
