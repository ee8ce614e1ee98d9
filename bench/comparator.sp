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
* Each cycle's input is set while the comparator is in reset. Each measured decision follows one of
* the other polarity, so the output latch always has to flip.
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

* ARRAY LOAD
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
set num_threads=1
save v(ckc) v(q) v(qb) v(inp) v(inn) v(vdda)
tran 10p 380n

let vh = v(vdda)[0]/2
let cmv = (v(inp) + v(inn))/2
let failed = 0

* MEASURED DECISIONS
* Clock edges 2 and 3 decide at the low common mode, 5 and 6 at the high one. A measure that fails
* leaves its sentinel, which stops the figure from being printed.
let worst = 0
foreach edge 2 3 5 6
  set name = low_rise
  if $edge = 3
    set name = low_fall
  end
  if $edge = 5
    set name = high_fall
  end
  if $edge = 6
    set name = high_rise
  end
  let tck = -1
  let tq = -1
  let tqb = -1
  meas tran tck when v(ckc)=$&vh rise=$edge
  meas tran tq when v(q)=$&vh cross=1 td=$&tck
  meas tran tqb when v(qb)=$&vh cross=1 td=$&tck
  if (tck < 0) | (tq < 0) | (tqb < 0)
    echo error: decision $name was not measured
    let failed = 1
  else
    let delay = (max(tq, tqb) - tck)*1e9
    echo decision_{$name}_ns = $&delay
    if delay > worst
      let worst = delay
    end
  end
end

* OUTPUT SIGN
meas tran qa find v(q) at=140n
meas tran qb find v(q) at=203n
meas tran qc find v(q) at=328n
meas tran qd find v(q) at=375n
if (qa < vh) | (qb > vh) | (qc > vh) | (qd < vh)
  echo error: a decision has the wrong sign
  let failed = 1
end

let cm_low_v = -1
let cm_high_v = -1
meas tran cm_low_v find cmv at=102n
meas tran cm_high_v find cmv at=289n
echo cm_low_v = $&cm_low_v
echo cm_high_v = $&cm_high_v

if failed = 0
  echo decision_ns = $&worst
end
.endc

.end
