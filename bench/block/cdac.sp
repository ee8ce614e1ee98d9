cdac block bench: one side's capacitance, the MSB step and the first real step

* SUPPLIES
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 1

* CAPACITANCE OF ONE SIDE
* The top plate is stepped by 0.1 V with every bottom plate held, so the charge counts all 1024 units.
vtop top_cap 0 pwl(0 0.6 50n 0.6 51n 0.7)
xcap top_cap vss vss vss vss vss vss vss vss vss vss vref 0 cdac
vss vss 0 0

* MSB STEP
* D[9] comes from a kit buffer on the logic supply, the other bits are held low (plates at VREF).
vd9 d9_in 0 pwl(0 0 100n 0 100.1n {vdd} 500n {vdd} 500.1n 0)
xbuf d9_in 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_4
xdac top d9 0 0 0 0 0 0 0 0 0 vref 0 cdac

* Top plate floats as it does during conversion. The comparator input and the
* wiring are an estimated 100 fF, and 10 GOhm only sets the operating point.
cload top 0 100f
rbias top top_bias 10g
vbias top_bias 0 {vdd/2}

* FIRST REAL STEP
* Bit 9 is reset as bit 8 is set, as after a first decision that goes low. Both lines come from
* the buf_2 that drives every line in the converter. This side has its own reference, so that it
* and the MSB step do not disturb each other.
vreset d9_reset_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vset d8_set_in 0 pwl(0 0 100n 0 100.1n {vdd})
xbuf_reset d9_reset_in 0 0 vdd vdd d9_reset sky130_fd_sc_hd__buf_2
xbuf_set d8_set_in 0 0 vdd vdd d8_set sky130_fd_sc_hd__buf_2
vref_step_source vref_step_source 0 {vref}
rref_step vref_step_source vref_step 1
xstep top_step d9_reset d8_set 0 0 0 0 0 0 0 0 vref_step 0 cdac
cload_step top_step 0 100f
rbias_step top_step top_bias 10g

.control
set num_threads=1
save top d9 top_step d8_set vdd i(vtop) i(vref_source)
tran 20p 900n

meas tran charge integ i(vtop) from=40n to=90n
let c_side_pf = -charge/0.1*1e12
print c_side_pf

let half = v(vdd)[0]/2
meas tran t_fall when v(d9)=$&half rise=1
meas tran t_rise when v(d9)=$&half fall=1
let check_fall = t_fall + 28.25n
let check_rise = t_rise + 28.25n
meas tran v_fall_check find v(top) at=$&check_fall
meas tran v_fall_final find v(top) at=450n
meas tran v_rise_check find v(top) at=$&check_rise
meas tran v_rise_final find v(top) at=850n
meas tran v_start find v(top) at=90n
let msb_step_v = v_start - v_fall_final

* The top plate undershoots while the other plates are pulled back, so the time constant is fitted
* to the tail alone: from 1 mV to 0.1 mV short of the level 60 ns after the edge, which is past the
* undershoot's recovery at every corner and far above the bias resistor's drift.
let tail_end = t_fall + 60n
meas tran v_tail_end find v(top) at=$&tail_end
let level_high = v_tail_end - 1m
let level_low = v_tail_end - 0.1m
meas tran t_tail_high when v(top)=$&level_high rise=1 from=$&t_fall
meas tran t_tail_low when v(top)=$&level_low rise=1 from=$&t_fall
let tau_msb_ns = (t_tail_low - t_tail_high)/ln(10)*1e9
let tail_start_ns = (t_tail_high - t_fall)*1e9
let residue_down_mv = abs(v_fall_check - v_fall_final)*1e3
let residue_up_mv = abs(v_rise_check - v_rise_final)*1e3
let residue_mv = max(residue_down_mv, residue_up_mv)
print msb_step_v tail_start_ns tau_msb_ns residue_down_mv residue_up_mv residue_mv

* The first real step ends about a quarter of VREF higher, but bit 8's plates fall faster than
* bit 9's rise, so the top plate first moves the other way.
meas tran t_step when v(d8_set)=$&half rise=1
let step_check = t_step + 28.25n
meas tran v_step_start find v(top_step) at=90n
meas tran v_step_check find v(top_step) at=$&step_check
meas tran v_step_final find v(top_step) at=450n
meas tran v_step_low min v(top_step) from=$&t_step to=$&step_check
let step_v = v_step_final - v_step_start
let step_wrong_way_v = v_step_start - v_step_low
let step_residue_mv = abs(v_step_check - v_step_final)*1e3
print step_v step_wrong_way_v step_residue_mv

* Static VREF current with D[9] high and the other bits low, the power-down state of this side
meas tran vref_current avg i(vref_source) from=400n to=450n
let vref_leak_na = abs(vref_current)*1e9
print vref_leak_na
.endc
.end
