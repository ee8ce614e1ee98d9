comparator decision time at +-1.2 mV, both ends of the array common mode

* INPUT LEVELS
.param dv = 1.2m
.param cm_low = '(vdd - 0.04)/2 - 0.05'
.param cm_high = 'vdd/2 + 0.05'
.param period = 62.5n
.param first = 40n
.param hold = 'first + 32n'

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* CLOCK THROUGH A KIT BUFFER
vclk clk 0 pulse(0 {vdd} {first - 0.1n} 0.2n 0.2n 31n {period})
xbuf clk 0 0 vddd vddd ckc sky130_fd_sc_hd__buf_4

* INPUT SOURCES
* Each cycle's input is set while the comparator is in reset. Clock edges 1 to 3 decide at the low
* common mode and 4 to 6 at the high one, with the sign alternating, so every decision flips the
* output latch. Edges 1 and 4 only preset it.
vp srcp 0 pwl(0 {cm_low - dv/2}
+ {hold} {cm_low - dv/2} {hold + 1n} {cm_low + dv/2}
+ {hold + period} {cm_low + dv/2} {hold + period + 1n} {cm_low - dv/2}
+ {hold + 2*period} {cm_low - dv/2} {hold + 2*period + 1n} {cm_high + dv/2}
+ {hold + 3*period} {cm_high + dv/2} {hold + 3*period + 1n} {cm_high - dv/2}
+ {hold + 4*period} {cm_high - dv/2} {hold + 4*period + 1n} {cm_high + dv/2})
vn srcn 0 pwl(0 {cm_low + dv/2}
+ {hold} {cm_low + dv/2} {hold + 1n} {cm_low - dv/2}
+ {hold + period} {cm_low - dv/2} {hold + period + 1n} {cm_low + dv/2}
+ {hold + 2*period} {cm_low + dv/2} {hold + 2*period + 1n} {cm_high - dv/2}
+ {hold + 3*period} {cm_high - dv/2} {hold + 3*period + 1n} {cm_high + dv/2}
+ {hold + 4*period} {cm_high + dv/2} {hold + 4*period + 1n} {cm_high - dv/2})
rp srcp inp 1k
rn srcn inn 1k

* ARRAY LOAD, ABOUT 4 PF A SIDE
xcp1 inp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcp2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcp3 inp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcp4 inp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn3 inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn4 inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* DEVICE UNDER TEST
xdut inp inn ckc q qb vdda 0 comparator
xff 0 q 0 0 vddd vddd qff sky130_fd_sc_hd__dfxtp_1

.control
save v(ckc) v(q) v(qb) v(inp) v(inn) i(vdda)
tran 10p 400n
set wr_singlescale
set wr_vecnames
wrdata comparator.dat v(ckc) v(q) v(qb) v(inp) v(inn) i(vdda)
.endc

.end
