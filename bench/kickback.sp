comparator kickback left on floating array-sized inputs

* TIMING
* Five frames of ten clock periods. Each frame samples for three periods, then the comparator makes
* six decisions on the floating top plates. The first frame (-50 mV) only brings the comparator from
* the operating point to its periodic state and is not read. The others hold +1.2 mV, -1.2 mV,
* +50 mV and -50 mV, so the first decision of every frame flips the output latch.
.param dv_small = 1.2m
.param dv_large = 50m
.param period = 62.5n
.param frame = '10*period'
.param rise = '3.5*period'

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* SAMPLE AND CLOCK THROUGH KIT BUFFERS
* As in the converter, SAMPLE falls half a period before the first CKC rise and CKC stays low while
* the sampler tracks.
vsample sample_in 0 pulse({vdd} 0 {3*period} 0.2n 0.2n {7*period - 0.2n} {frame})
xbufs sample_in 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4
vclk clk 0 pwl(0 0
+ {rise - 0.1n} 0 {rise + 0.1n} {vdd} {rise + 31.1n} {vdd} {rise + 31.3n} 0
+ {rise + period - 0.1n} 0 {rise + period + 0.1n} {vdd} {rise + period + 31.1n} {vdd} {rise + period + 31.3n} 0
+ {rise + 2*period - 0.1n} 0 {rise + 2*period + 0.1n} {vdd} {rise + 2*period + 31.1n} {vdd} {rise + 2*period + 31.3n} 0
+ {rise + 3*period - 0.1n} 0 {rise + 3*period + 0.1n} {vdd} {rise + 3*period + 31.1n} {vdd} {rise + 3*period + 31.3n} 0
+ {rise + 4*period - 0.1n} 0 {rise + 4*period + 0.1n} {vdd} {rise + 4*period + 31.1n} {vdd} {rise + 4*period + 31.3n} 0
+ {rise + 5*period - 0.1n} 0 {rise + 5*period + 0.1n} {vdd} {rise + 5*period + 31.1n} {vdd} {rise + 5*period + 31.3n} 0
+ {frame} 0) r=0
xbufc clk 0 0 vddd vddd ckc sky130_fd_sc_hd__buf_4

* INPUT SOURCES
* The difference changes while the sampler tracks, at the start of each frame.
vp srcp 0 pwl(0 {vdd/2 - dv_large/2}
+ {frame} {vdd/2 - dv_large/2} {frame + 1n} {vdd/2 + dv_small/2}
+ {2*frame} {vdd/2 + dv_small/2} {2*frame + 1n} {vdd/2 - dv_small/2}
+ {3*frame} {vdd/2 - dv_small/2} {3*frame + 1n} {vdd/2 + dv_large/2}
+ {4*frame} {vdd/2 + dv_large/2} {4*frame + 1n} {vdd/2 - dv_large/2})
vn srcn 0 pwl(0 {vdd/2 + dv_large/2}
+ {frame} {vdd/2 + dv_large/2} {frame + 1n} {vdd/2 - dv_small/2}
+ {2*frame} {vdd/2 - dv_small/2} {2*frame + 1n} {vdd/2 + dv_small/2}
+ {3*frame} {vdd/2 + dv_small/2} {3*frame + 1n} {vdd/2 - dv_large/2}
+ {4*frame} {vdd/2 - dv_large/2} {4*frame + 1n} {vdd/2 + dv_large/2})
rp srcp vinp 1k
rn srcn vinn 1k

* SAMPLERS
xsp vinp inp sample vdda 0 sampler
xsn vinn inn sample vdda 0 sampler

* TOP PLATES
* Each side holds the array's 1024 unit capacitors of 1.2 um x 1.2 um, so area and perimeter
* follow the cap corner as in the array, plus the converter's 40 fF wire estimate. The drivers
* hold every bottom plate at VREF or ground, both AC ground here.
.subckt units4 top
xc1 top 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc2 top 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3 top 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4 top 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
.ends
.subckt units16 top
x1 top units4
x2 top units4
x3 top units4
x4 top units4
.ends
.subckt units64 top
x1 top units16
x2 top units16
x3 top units16
x4 top units16
.ends
.subckt units256 top
x1 top units64
x2 top units64
x3 top units64
x4 top units64
.ends
.subckt units1024 top
x1 top units256
x2 top units256
x3 top units256
x4 top units256
.ends
xarrayp inp units1024
xarrayn inn units1024
cwirep inp 0 40f
cwiren inn 0 40f

* DEVICE UNDER TEST
xdut inp inn ckc q qb vdda 0 comparator
xff 0 q 0 0 vddd vddd qff sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(ckc) v(sample) v(inp) v(inn) v(q)
tran 50p 3.125u
set wr_singlescale
set wr_vecnames
wrdata kickback.dat v(ckc) v(sample) v(inp) v(inn) v(q)
.endc

.end
