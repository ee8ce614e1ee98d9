comparator with both inputs on one source, from each state of its output latch

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* CLOCK THROUGH A KIT BUFFER
vclk clk 0 pulse(0 {vdd} 39.9n 0.2n 0.2n 31n 62.5n)
xbuf clk 0 0 vddd vddd ckc sky130_fd_sc_hd__buf_4

* INPUTS
* One source feeds both inputs of both copies through equal paths, so the input difference is zero
* up to the simulator's rounding and every decision is as slow as the circuit allows.
vin src 0 {vdd/2}

* COPY A, OUTPUT LATCH STARTING LOW
ra_p src ina_p 1k
ra_n src ina_n 1k
xca_p1 ina_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xca_p2 ina_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xca_p3 ina_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xca_p4 ina_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xca_n1 ina_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xca_n2 ina_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xca_n3 ina_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xca_n4 ina_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xa ina_p ina_n ckc qa qba vdda 0 comparator
xffa 0 qa 0 0 vddd vddd qa_sampled sky130_fd_sc_hd__dfxtp_1

* COPY B, OUTPUT LATCH STARTING HIGH
rb_p src inb_p 1k
rb_n src inb_n 1k
xcb_p1 inb_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_p2 inb_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_p3 inb_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_p4 inb_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_n1 inb_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_n2 inb_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_n3 inb_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_n4 inb_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xb inb_p inb_n ckc qb qbb vdda 0 comparator
xffb 0 qb 0 0 vddd vddd qb_sampled sky130_fd_sc_hd__dfxtp_1

.ic v(qa)=0 v(qba)={vdd} v(qb)={vdd} v(qbb)=0

.control
set num_threads=1
save v(ckc) v(qa) v(qb) v(xa.op) v(xa.on) v(xb.op) v(xb.on) v(ina_p) v(ina_n) v(inb_p) v(inb_n)
tran 10p 240n
set wr_singlescale
set wr_vecnames
wrdata balanced.dat v(ckc) v(qa) v(qb) v(xa.op) v(xa.on) v(xb.op) v(xb.on) v(ina_p) v(ina_n) v(inb_p) v(inb_n)
.endc

.end
