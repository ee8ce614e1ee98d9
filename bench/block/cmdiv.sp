cmdiv block bench: VCM, its wake time constant and the power-down current

* SUPPLY
* VDDA is measured through its own source.
vdd vdd 0 {vdd}

* PD held high, released at 2 us, asserted again at 6 us
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6u 0 6.001u {vdd})

xdut pd vcm vdd 0 cmdiv

* The input driver's common-mode pin, no DC load
cload vcm 0 2p

.control
set num_threads=1
save vcm vdd i(vdd) xdut.header_d
tran 1n 8u

* POWER-DOWN CURRENT
meas tran pd_supply avg i(vdd) from=1u to=2u
let pd_current_na = -pd_supply*1e9
print pd_current_na

* OPERATING POINT
meas tran vcm_v find v(vcm) at=5.9u
meas tran header_d find v(xdut.header_d) at=5.9u
meas tran on_supply avg i(vdd) from=5u to=5.9u
let header_drop_mv = (v(vdd)[0] - header_d)*1e3
let vcm_ratio = vcm_v/v(vdd)[0]
let active_current_ua = -on_supply*1e6
print vcm_v vcm_ratio header_drop_mv active_current_ua

* WAKE TIME CONSTANT
let level_63 = 0.632*vcm_v
meas tran t_63 when v(vcm)=$&level_63 rise=1
let tau_vcm_ns = (t_63 - 2u)*1e9
print tau_vcm_ns
.endc
.end
