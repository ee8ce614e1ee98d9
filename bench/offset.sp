comparator input-referred offset from a differential staircase at mid-supply

* STAIRCASE
* The difference INP - INN steps once a cycle, during reset. Three passes of 5, 0.5 and 0.1 mV
* steps each start one of their own steps below the last low level of the pass before, so that a
* tie at exactly that level cannot hide the flip. The first cycle of a pass repeats its first level
* and is not read, because the first decision after the operating point starts from other internal
* node voltages than the periodic state. The first pass spans ±42.5 mV, because a sample of a
* comparator with undersized switches lay beyond ±27.5 mV and gave no flip at all. The bench reads
* decisions and no edges, so a 1 ns largest step finds the same flips in a fifth of the time.
.param vstart = -42.5m
.param vstep = 5m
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
bp srcp 0 v = 'vdd/2 + 0.5*(vstart + vstep*max(0, floor((time + period - hold)/period) - 1))'
bn srcn 0 v = 'vdd/2 - 0.5*(vstart + vstep*max(0, floor((time + period - hold)/period) - 1))'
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
set num_threads=1
save v(q) v(vdda)
set start = -42.5e-3
set failed = 0

foreach stepv 5e-3 0.5e-3 0.1e-3
  if $failed = 0
    let levels = 12
    if $stepv = 5e-3
      let levels = 18
    end
    if $stepv = 0.1e-3
      let levels = 7
    end
    alterparam vstart = $start
    alterparam vstep = $stepv
    reset
    let tstop = 40e-9 + (levels + 1)*62.5e-9
    tran 50p $&tstop 0 1n

    let vh = v(vdda)[0]/2
    let flip = -1
    let k = 0
    while k < levels
      let tsample = 40e-9 + (k + 1)*62.5e-9 + 25e-9
      let qk = -1
      meas tran qk find v(q) at=$&tsample
      if qk < -0.5
        set failed = 1
      end
      if (qk > vh) & (flip < 0)
        let flip = k
      end
      let k = k + 1
    end
    if flip < 1
      echo error: no flip with steps of $stepv V from $start V
      set failed = 1
    else
      let base = $start + (flip - 1)*$stepv - 0.1e-3
      if $stepv = 5e-3
        let base = $start + (flip - 1)*$stepv - 0.5e-3
      end
      let offset_mv = ($start + (flip - 0.5)*$stepv)*1e3
      set start = "$&base"
    end
  end
end

if $failed = 0
  echo offset_mv = $&offset_mv
end
.endc

.end
