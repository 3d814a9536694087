Zero-crossing comparator characterisation

.param vcm=0.55
.param ibias=5u
.param rsource=300
.param csum=0.6p

* supplies, one per instance so each current is read alone
vsupply vdd 0 {vdd}
vsupply_half vdd_half 0 {vdd}
vsupply_kick vdd_kick 0 {vdd}
vsupply_ac vdd_ac 0 {vdd}
vmirror vmirror 0 {vdd}
vcm cm 0 {vcm}

* reference currents, 10 MOhm beside each source as the bias mirror output
ibias_main vmirror bias_main {ibias}
rbias_main vmirror bias_main 10meg
ibias_half vmirror bias_half {ibias/2}
rbias_half vmirror bias_half 10meg
ibias_kick vmirror bias_kick {ibias}
rbias_kick vmirror bias_kick 10meg
ibias_ac vmirror bias_ac {ibias}
rbias_ac vmirror bias_ac 10meg

* main instance: fine ramps at 0.45 mV/ns, coarse recovery from 0.6 V at 12 mV/ns,
* then slow ramps at 0.03 mV/ns for the trip points
vdiff diff 0 pwl(0 -20m 20n -20m 108.889n 20m 130n 20m 218.889n -20m 240n -20m
+ 241n -0.6 251n -0.6 306n 60m 310n 60m 311n 0.6 321n 0.6 376n -60m 380n -60m
+ 381n -15m 400n -15m 1400n 15m 1420n 15m 2420n -15m)
bsource_p source_p 0 v=v(cm)+0.5*v(diff)
bsource_n source_n 0 v=v(cm)-0.5*v(diff)
rsource_p source_p inp {rsource}
rsource_n source_n inn {rsource}
csum_p inp 0 {csum}
csum_n inn 0 {csum}
xdut inp inn out outb vdd bias_main vdd 0 zero_crossing_comparator
* estimated ramp-control gate load
cload_p out 0 10f
cload_n outb 0 10f

* half bias: fine ramps at 0.11 mV/ns
vdiff_half diff_half 0 pwl(0 -15m 20n -15m 292.727n 15m 320n 15m 592.727n -15m)
bhalf_p half_source_p 0 v=v(cm)+0.5*v(diff_half)
bhalf_n half_source_n 0 v=v(cm)-0.5*v(diff_half)
rhalf_p half_source_p half_p {rsource}
rhalf_n half_source_n half_n {rsource}
chalf_p half_p 0 {csum}
chalf_n half_n 0 {csum}
xhalf half_p half_n half_out half_outb vdd_half bias_half vdd_half 0 zero_crossing_comparator
* estimated ramp-control gate load
chalf_out half_out 0 10f
chalf_outb half_outb 0 10f

* kickback instance with summing nodes floating on 0.6 pF, as at the end of a transfer
* A small coupling capacitor ramps them through zero and back at about 0.45 mV/ns.
vkick kick 0 pwl(0 0 10n 0 100n 1 190n 0)
bkick_p kick_source_p 0 v=v(cm)+0.23*v(kick)
bkick_n kick_source_n 0 v=v(cm)-0.23*v(kick)
vkick_p kick_dc_p 0 {vcm-10m}
vkick_n kick_dc_n 0 {vcm+10m}
rkick_p kick_dc_p kick_p 1g
rkick_n kick_dc_n kick_n 1g
ccouple_p kick_source_p kick_p 60f
ccouple_n kick_source_n kick_n 60f
ckick_p kick_p 0 {csum}
ckick_n kick_n 0 {csum}
xkick kick_p kick_n kick_out kick_outb vdd_kick bias_kick vdd_kick 0 zero_crossing_comparator
* estimated ramp-control gate load
ckick_out kick_out 0 10f
ckick_outb kick_outb 0 10f

* balanced instance for input capacitance and noise
vac_p ac_p 0 dc {vcm} ac 1
vac_n ac_n 0 dc {vcm}
xac ac_p ac_n ac_out ac_outb vdd_ac bias_ac vdd_ac 0 zero_crossing_comparator
* estimated ramp-control gate load
cac_out ac_out 0 10f
cac_outb ac_outb 0 10f

.control
* input capacitance of one side at the balance point
op
ac lin 1 10meg 10meg
let input_cap_ff = 1e15*abs(imag(i(vac_p)))/(2*pi*10e6)
print input_cap_ff

* input-referred noise at the balance point, an estimate from .noise
noise v(xac.tia) vac_p dec 10 1k 1g
setplot noise1
let noise_1mhz_nv = 1e9*inoise_spectrum[30]
print noise_1mhz_nv
setplot noise2
let noise_total_uv = 1e6*inoise_total
print noise_total_uv

save v(inp) v(inn) v(out) v(vdd) i(vsupply) v(half_p) v(half_n) v(half_out) i(vsupply_half)
+ v(kick_p) v(kick_n) v(kick_out)
tran 20p 2450n 0 50p

let vin = v(inp)-v(inn)
let level = v(out)/v(vdd)

* fine crossings
meas tran zero_up when vin=0 rise=1 from=20n to=130n
meas tran trip_up when level=0.5 rise=1 from=20n to=130n
meas tran zero_down when vin=0 fall=1 from=130n to=240n
meas tran trip_down when level=0.5 fall=1 from=130n to=240n
let fine_up_ns = (trip_up-zero_up)*1e9
let fine_down_ns = (trip_down-zero_down)*1e9
let fine_delay_ns = fine_up_ns*(fine_up_ns ge fine_down_ns)+fine_down_ns*(fine_up_ns lt fine_down_ns)

* coarse crossings after 10 ns at 0.6 V
meas tran coarse_zero_up when vin=0 rise=1 from=251n to=310n
meas tran coarse_trip_up when level=0.5 rise=1 from=251n to=310n
meas tran coarse_zero_down when vin=0 fall=1 from=321n to=380n
meas tran coarse_trip_down when level=0.5 fall=1 from=321n to=380n
let coarse_up_ns = (coarse_trip_up-coarse_zero_up)*1e9
let coarse_down_ns = (coarse_trip_down-coarse_zero_down)*1e9
let coarse_delay_ns = coarse_up_ns*(coarse_up_ns ge coarse_down_ns)+coarse_down_ns*(coarse_up_ns lt coarse_down_ns)

* trip points of the slow ramps, each about 0.1 mV late from the ramp lag
meas tran slow_up when level=0.5 rise=1 from=400n to=1410n
meas tran slow_down when level=0.5 fall=1 from=1420n to=2440n
meas tran vin_up find vin at=slow_up
meas tran vin_down find vin at=slow_down
let offset_mv = 500*(vin_up+vin_down)
let hysteresis_mv = 1000*(vin_up-vin_down)

* supply over both fine crossings
meas tran supply_avg avg i(vsupply) from=20n to=240n
let supply_ua = -1e6*supply_avg

* half bias
let vin_half = v(half_p)-v(half_n)
let level_half = v(half_out)/v(vdd)
meas tran half_zero_up when vin_half=0 rise=1 from=20n to=320n
meas tran half_trip_up when level_half=0.5 rise=1 from=20n to=320n
meas tran half_zero_down when vin_half=0 fall=1 from=320n to=620n
meas tran half_trip_down when level_half=0.5 fall=1 from=320n to=620n
let half_up_ns = (half_trip_up-half_zero_up)*1e9
let half_down_ns = (half_trip_down-half_zero_down)*1e9
let fine_delay_half_ns = half_up_ns*(half_up_ns ge half_down_ns)+half_down_ns*(half_up_ns lt half_down_ns)
meas tran supply_half_avg avg i(vsupply_half) from=20n to=620n
let supply_half_ua = -1e6*supply_half_avg

* kickback as the step of each node at the toggle, against the ramp just before it
let level_kick = v(kick_out)/v(vdd)
meas tran kick_rise when level_kick=0.5 rise=1 from=16n to=100n
meas tran kick_fall when level_kick=0.5 fall=1 from=106n to=188n
let rise_before = kick_rise-6n
let rise_at = kick_rise-2n
let rise_after = kick_rise+2n
let fall_before = kick_fall-6n
let fall_at = kick_fall-2n
let fall_after = kick_fall+2n
meas tran p_rise_before find v(kick_p) at=rise_before
meas tran p_rise_at find v(kick_p) at=rise_at
meas tran p_rise_after find v(kick_p) at=rise_after
meas tran n_rise_before find v(kick_n) at=rise_before
meas tran n_rise_at find v(kick_n) at=rise_at
meas tran n_rise_after find v(kick_n) at=rise_after
meas tran p_fall_before find v(kick_p) at=fall_before
meas tran p_fall_at find v(kick_p) at=fall_at
meas tran p_fall_after find v(kick_p) at=fall_after
meas tran n_fall_before find v(kick_n) at=fall_before
meas tran n_fall_at find v(kick_n) at=fall_at
meas tran n_fall_after find v(kick_n) at=fall_after
let kick_p_rise = abs(p_rise_after-2*p_rise_at+p_rise_before)
let kick_n_rise = abs(n_rise_after-2*n_rise_at+n_rise_before)
let kick_p_fall = abs(p_fall_after-2*p_fall_at+p_fall_before)
let kick_n_fall = abs(n_fall_after-2*n_fall_at+n_fall_before)
let kick_rise_max = kick_p_rise*(kick_p_rise ge kick_n_rise)+kick_n_rise*(kick_p_rise lt kick_n_rise)
let kick_fall_max = kick_p_fall*(kick_p_fall ge kick_n_fall)+kick_n_fall*(kick_p_fall lt kick_n_fall)
let kickback_uv = 1e6*(kick_rise_max*(kick_rise_max ge kick_fall_max)+kick_fall_max*(kick_rise_max lt kick_fall_max))

print fine_delay_ns fine_up_ns fine_down_ns
print coarse_delay_ns coarse_up_ns coarse_down_ns
print offset_mv hysteresis_mv supply_ua
print fine_delay_half_ns half_up_ns half_down_ns supply_half_ua
print kickback_uv

.endc
.end
