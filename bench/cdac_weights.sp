cdac bit weights on a floating top plate

* Every drive starts low, so every bottom plate starts at VREF. Each bit in turn is raised for
* 150 ns, which takes its plates to VSS, and the top plate's step is read 5 ns before the rise and
* 145 ns after it. The top plate has no load but the array's own.
.param slot = 200n
.param start = 200n
.param hold = 150n

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vref}
vss vss 0 0

* ARRAY
xdac top d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vss cdac
rbias top bias 1t
vbias bias 0 {vdd/2}

* DRIVES
vd9 d9 0 pulse(0 {vdd} {start + 0*slot} 0.2n 0.2n {hold} 10u)
vd8 d8 0 pulse(0 {vdd} {start + 1*slot} 0.2n 0.2n {hold} 10u)
vd7 d7 0 pulse(0 {vdd} {start + 2*slot} 0.2n 0.2n {hold} 10u)
vd6 d6 0 pulse(0 {vdd} {start + 3*slot} 0.2n 0.2n {hold} 10u)
vd5 d5 0 pulse(0 {vdd} {start + 4*slot} 0.2n 0.2n {hold} 10u)
vd4 d4 0 pulse(0 {vdd} {start + 5*slot} 0.2n 0.2n {hold} 10u)
vd3 d3 0 pulse(0 {vdd} {start + 6*slot} 0.2n 0.2n {hold} 10u)
vd2 d2 0 pulse(0 {vdd} {start + 7*slot} 0.2n 0.2n {hold} 10u)
vd1 d1 0 pulse(0 {vdd} {start + 8*slot} 0.2n 0.2n {hold} 10u)
vd0 d0 0 pulse(0 {vdd} {start + 9*slot} 0.2n 0.2n {hold} 10u)

* A step of 1 LSB is about 1 mV on 0.6 V, so the tolerances are tighter than the project's.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save top d9 d0
tran 0.1n 2.2u
wrdata cdac_weights.dat v(top) v(d9) v(d0)
.endc
.end
