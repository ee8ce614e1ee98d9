cdac block bench: one side's capacitance and the MSB step residue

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

.control
set num_threads=1
save top d9 vdd i(vtop) i(vref_source)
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

* The top plate undershoots while the other plates are pulled back, so the time
* constant is taken from the tail, between 1 ns and 3 ns after the edge.
let tail_early = t_fall + 1n
let tail_late = t_fall + 3n
meas tran v_tail_early find v(top) at=$&tail_early
meas tran v_tail_late find v(top) at=$&tail_late
let tau_msb_ns = 2/ln(abs((v_tail_early - v_fall_final)/(v_tail_late - v_fall_final)))
let residue_down_mv = abs(v_fall_check - v_fall_final)*1e3
let residue_up_mv = abs(v_rise_check - v_rise_final)*1e3
let residue_mv = max(residue_down_mv, residue_up_mv)
print msb_step_v tau_msb_ns residue_down_mv residue_up_mv residue_mv

* Static VREF current with D[9] high and the other bits low, the power-down state of this side
meas tran vref_current avg i(vref_source) from=400n to=450n
let vref_leak_na = abs(vref_current)*1e9
print vref_leak_na
.endc
.end
