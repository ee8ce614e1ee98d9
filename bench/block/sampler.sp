sampler block bench: settling into the weak band and the tracking time constant

* SUPPLIES AND CONTROL
vdd vdd 0 {vdd}
vref vref 0 {vref}
vsample sample_in 0 {vdd}

* One input path as in the ADC: 1 kOhm source, SAMPLE from a kit buffer, the
* array on the top plate with the sampling code held, and an estimated 100 fF
* for the comparator input and the top-plate wiring.
.subckt track_case source top vdd vref sample_in
rsource source vin 1k
xbuffer sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_4
xsampler vin top sample vdd 0 sampler
xarray top 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vref 0 cdac
cload top 0 100f
.ends

* STEP CASES
* A 1.1 V step cannot end at 0.81 to 0.99 V without leaving the rails at 1.62 V,
* so it starts 1.1 V away where the rails allow and from the far rail otherwise.
.param large_081 = {0.81+1.1 <= vdd ? 0.81+1.1 : (0.81 >= vdd/2 ? 0 : vdd)}
.param large_090 = {0.90+1.1 <= vdd ? 0.90+1.1 : (0.90 >= vdd/2 ? 0 : vdd)}
.param large_099 = {0.99+1.1 <= vdd ? 0.99+1.1 : (0.99 >= vdd/2 ? 0 : vdd)}

vs081 s081 0 pwl(0 0.63 50n 0.63 50.1n 0.81)
vs090 s090 0 pwl(0 0.72 50n 0.72 50.1n 0.90)
vs099 s099 0 pwl(0 0.81 50n 0.81 50.1n 0.99)
vl081 l081 0 pwl(0 {large_081} 50n {large_081} 50.1n 0.81)
vl090 l090 0 pwl(0 {large_090} 50n {large_090} 50.1n 0.90)
vl099 l099 0 pwl(0 {large_099} 50n {large_099} 50.1n 0.99)
xs081 s081 top_s081 vdd vref sample_in track_case
xs090 s090 top_s090 vdd vref sample_in track_case
xs099 s099 top_s099 vdd vref sample_in track_case
xl081 l081 top_l081 vdd vref sample_in track_case
xl090 l090 top_l090 vdd vref sample_in track_case
xl099 l099 top_l099 vdd vref sample_in track_case

* TIME CONSTANT
* 10 mV steps into the mid input, +-0.55 V around it, and 0.9 V, the weakest input at 1.62 V.
vtlow tlow 0 pwl(0 {vdd/2-0.56} 50n {vdd/2-0.56} 50.01n {vdd/2-0.55})
vtmid tmid 0 pwl(0 {vdd/2-0.01} 50n {vdd/2-0.01} 50.01n {vdd/2})
vthigh thigh 0 pwl(0 {vdd/2+0.54} 50n {vdd/2+0.54} 50.01n {vdd/2+0.55})
xtlow tlow top_tlow vdd vref sample_in track_case
xtmid tmid top_tmid vdd vref sample_in track_case
xthigh thigh top_thigh vdd vref sample_in track_case
vtweak tweak 0 pwl(0 0.89 50n 0.89 50.01n 0.90)
xtweak tweak top_tweak vdd vref sample_in track_case

.control
set num_threads=1
save vdd s081 l081 top_s081 top_s090 top_s099 top_l081 top_l090 top_l099 top_tlow top_tmid top_thigh top_tweak
tran 0.1n 450n 0 0.2n

* ERROR AT 375 NS
meas tran large_081_start_v find v(l081) at=10n
meas tran v_s081 find v(top_s081) at=425n
meas tran v_s090 find v(top_s090) at=425n
meas tran v_s099 find v(top_s099) at=425n
meas tran v_l081 find v(top_l081) at=425n
meas tran v_l090 find v(top_l090) at=425n
meas tran v_l099 find v(top_l099) at=425n
let error_small_081_mv = abs(v_s081 - 0.81)*1e3
let error_small_090_mv = abs(v_s090 - 0.90)*1e3
let error_small_099_mv = abs(v_s099 - 0.99)*1e3
let error_large_081_mv = abs(v_l081 - 0.81)*1e3
let error_large_090_mv = abs(v_l090 - 0.90)*1e3
let error_large_099_mv = abs(v_l099 - 0.99)*1e3
let error_max_mv = max(max(max(error_small_081_mv, error_small_090_mv), max(error_small_099_mv, error_large_081_mv)), max(error_large_090_mv, error_large_099_mv))
print error_small_081_mv error_small_090_mv error_small_099_mv
print error_large_081_mv error_large_090_mv error_large_099_mv error_max_mv

* TRACKING TIME CONSTANT
* Time to 63.2% of the 10 mV step, source resistance and array included.
let half = v(vdd)[0]/2
let level_low = half - 0.55 - 0.01*0.368
let level_mid = half - 0.01*0.368
let level_high = half + 0.55 - 0.01*0.368
meas tran t_low when v(top_tlow)=$&level_low rise=1
meas tran t_mid when v(top_tmid)=$&level_mid rise=1
meas tran t_high when v(top_thigh)=$&level_high rise=1
meas tran t_weak when v(top_tweak)=0.89632 rise=1
let tau_low_ns = (t_low - 50n)*1e9
let tau_mid_ns = (t_mid - 50n)*1e9
let tau_high_ns = (t_high - 50n)*1e9
let tau_weak_ns = (t_weak - 50n)*1e9
let tau_spread_ns = max(abs(tau_low_ns - tau_mid_ns), abs(tau_high_ns - tau_mid_ns))
print tau_low_ns tau_mid_ns tau_high_ns tau_weak_ns tau_spread_ns
.endc
.end
