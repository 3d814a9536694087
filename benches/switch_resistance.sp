Switch on-resistance on boosted gates

* switch widths, each about 10% inside its limit at ss_cold
.param wsum=5u wrefp=8u wrefn=3.4u wbot=1.4u wadd=1.7u win=0.4u
.param wfill={37.7u-2*(wsum+wbot+wadd)}

* supply, common mode and references, 50 Ohm each
vdd vdd 0 {vdd}
vvcm vcm_source 0 0.55
rvcm vcm_source vcm 50
vrefp refp_source 0 0.8
rrefp refp_source refp 50
vrefn refn_source 0 0.3
rrefn refn_source refn 50

* phases from standard-cell buffers
* On for 910 ns, off for one 4 MHz tick, then on again to check the recharge.
vclock clock_source 0 pwl(0 0 5n 0 5.1n {vdd} 915n {vdd} 915.1n 0 922.8n 0 922.9n {vdd} 940n {vdd} 940.1n 0)
rclock clock_source clock 50
xbuffer phi clock vdd 0 sg13g2_buf_2
xbuffer_light phi_light clock vdd 0 sg13g2_buf_2
xbuffer_input phi_input clock vdd 0 sg13g2_buf_2
* estimated wire loads, 100 to 200 ps edges over the corners
cphi phi 0 30f
cphi_light phi_light 0 30f
cphi_input phi_input 0 30f

* drivers
xdriver phi g vcm vdd 0 boost_driver
vload g g_load 0
xdriver_light phi_light g_light vcm vdd 0 boost_driver
xbootstrap phi_input in g_input vdd 0 input_bootstrap

* source and drain staircase, 0.3 to 0.8 V in 50 mV steps, VCM before and after
vsweep sweep 0 pwl(0n 0.55 20n 0.55 20.2n 0.30 30n 0.30 30.2n 0.35 40n 0.35 40.2n 0.40 50n 0.40 50.2n 0.45 60n 0.45 60.2n 0.50 70n 0.50 70.2n 0.55 80n 0.55 80.2n 0.60 90n 0.60 90.2n 0.65 100n 0.65 100.2n 0.70 110n 0.70 110.2n 0.75 120n 0.75 120.2n 0.80 130n 0.80 130.2n 0.55)
vinput input_source 0 pwl(0n 0.55 20n 0.55 20.2n 0.30 30n 0.30 30.2n 0.35 40n 0.35 40.2n 0.40 50n 0.40 50.2n 0.45 60n 0.45 60.2n 0.50 70n 0.50 70.2n 0.55 80n 0.55 80.2n 0.60 90n 0.60 90.2n 0.65 100n 0.65 100.2n 0.70 110n 0.70 110.2n 0.75 120n 0.75 120.2n 0.80 130n 0.80 130.2n 0.55)
* input source impedance
rinput input_source in 1k
cinput in 0 1p

* switches under test, 10 mV across each
xsumming sweep g_load summing_drop 0 sg13_lv_nmos w={wsum} l=0.13u as={wsum*0.3u} ad={wsum*0.3u} ps={2*(wsum+0.3u)} pd={2*(wsum+0.3u)}
vsumming sweep summing_drop 10m
xbottom sweep g_load bottom_drop 0 sg13_lv_nmos w={wbot} l=0.13u as={wbot*0.3u} ad={wbot*0.3u} ps={2*(wbot+0.3u)} pd={2*(wbot+0.3u)}
vbottom sweep bottom_drop 10m
xadder sweep g_load adder_drop 0 sg13_lv_nmos w={wadd} l=0.13u as={wadd*0.3u} ad={wadd*0.3u} ps={2*(wadd+0.3u)} pd={2*(wadd+0.3u)}
vadder sweep adder_drop 10m

* other half of each differential pair
xsumming_other vcm g_load vcm 0 sg13_lv_nmos w={wsum} l=0.13u as={wsum*0.3u} ad={wsum*0.3u} ps={2*(wsum+0.3u)} pd={2*(wsum+0.3u)}
xbottom_other vcm g_load vcm 0 sg13_lv_nmos w={wbot} l=0.13u as={wbot*0.3u} ad={wbot*0.3u} ps={2*(wbot+0.3u)} pd={2*(wbot+0.3u)}
xadder_other vcm g_load vcm 0 sg13_lv_nmos w={wadd} l=0.13u as={wadd*0.3u} ad={wadd*0.3u} ps={2*(wadd+0.3u)} pd={2*(wadd+0.3u)}

* rest of the phase group
* The filler brings the gate load to 60 fF at tt, the most a driver carries.
xfill vcm g_load vcm 0 sg13_lv_nmos w={wfill} l=0.13u as={wfill*0.3u} ad={wfill*0.3u} ps={2*(wfill+0.3u)} pd={2*(wfill+0.3u)}
* estimated wire load
cwire g_load 0 4f

* light group, two bottom-plate switches, for the highest boost
xlight_p sweep g_light sweep 0 sg13_lv_nmos w={wbot} l=0.13u as={wbot*0.3u} ad={wbot*0.3u} ps={2*(wbot+0.3u)} pd={2*(wbot+0.3u)}
xlight_n sweep g_light sweep 0 sg13_lv_nmos w={wbot} l=0.13u as={wbot*0.3u} ad={wbot*0.3u} ps={2*(wbot+0.3u)} pd={2*(wbot+0.3u)}
* estimated wire load
cwire_light g_light 0 2f

* reference switches, plain gates
xreference_p refp 0 refp_drop vdd sg13_lv_pmos w={wrefp} l=0.13u as={wrefp*0.3u} ad={wrefp*0.3u} ps={2*(wrefp+0.3u)} pd={2*(wrefp+0.3u)}
vreference_p refp refp_drop 10m
xreference_n refn_drop vdd refn 0 sg13_lv_nmos w={wrefn} l=0.13u as={wrefn*0.3u} ad={wrefn*0.3u} ps={2*(wrefn+0.3u)} pd={2*(wrefn+0.3u)}
vreference_n refn_drop refn 10m

* input switches
* Cs1's switch is measured with 10 mV across it, so its capacitor is left off.
xinput in g_input input_drop 0 sg13_lv_nmos w={win} l=0.13u as={win*0.3u} ad={win*0.3u} ps={2*(win+0.3u)} pd={2*(win+0.3u)}
vinput_drop in input_drop 10m
xinput_quantizer in g_input cqu_top 0 sg13_lv_nmos w={win} l=0.13u as={win*0.3u} ad={win*0.3u} ps={2*(win+0.3u)} pd={2*(win+0.3u)}
xcqu cqu_top vcm cap_cmim w=5.7u l=5.7u
* Cqu floats while its switch is off, so the operating point needs a path.
rcqu cqu_top vcm 1g
* estimated wire load
cwire_input g_input 0 2f

* off summing switch, 0.2 V across
xoff off_drain 0 off_source 0 sg13_lv_nmos w={wsum} l=0.13u as={wsum*0.3u} ad={wsum*0.3u} ps={2*(wsum+0.3u)} pd={2*(wsum+0.3u)}
voff_drain off_drain 0 0.65
voff_source off_source 0 0.45

* Cs1 at this corner, from its charging current
xcs1 cs1_top 0 cap_cmim w=20u l=20u
vcs1 cs1_top 0 pwl(0 0 950n 0.95)

.control
save phi g g_load vcm sweep in g_input phi_input phi_light g_light vdd cqu_top
+ i(vsumming) i(vbottom) i(vadder) i(vreference_p) i(vreference_n) i(vinput_drop) i(voff_drain) i(vcs1) i(vload)
+ xdriver.phib xdriver.bot xdriver.top xdriver.x xdriver.mid
+ xdriver_light.phib xdriver_light.bot xdriver_light.top xdriver_light.x xdriver_light.mid
+ xbootstrap.phib xbootstrap.bot xbootstrap.top xbootstrap.x xbootstrap.mid
tran 10p 950n
linearize
let dt = 10p
let n_vcm = 15n/dt

* worst on-resistance over the staircase
let ron_summing = 0
let ron_bottom = 0
let ron_adder = 0
let ron_input = 0
let k = 0
while k < 11
  let n = (28n + k*10n)/dt
  let r = 10m/(-i(vsumming)[n])
  let ron_summing = (ron_summing + r + abs(ron_summing - r))/2
  let r = 10m/(-i(vbottom)[n])
  let ron_bottom = (ron_bottom + r + abs(ron_bottom - r))/2
  let r = 10m/(-i(vadder)[n])
  let ron_adder = (ron_adder + r + abs(ron_adder - r))/2
  let r = 10m/(-i(vinput_drop)[n])
  let ron_input = (ron_input + r + abs(ron_input - r))/2
  let vgs = v(g_input)[n] - v(in)[n]
  echo "input_vgs_v = $&vgs"
  let k = k + 1
end
let ron_reference_p = 10m/(-i(vreference_p)[n_vcm])
let ron_reference_n = 10m/(-i(vreference_n)[n_vcm])
let ron_reference = (ron_reference_p + ron_reference_n + abs(ron_reference_p - ron_reference_n))/2
let ron_summing_path = ron_summing + ron_reference
echo "ron_summing_switch_ohm = $&ron_summing"
echo "ron_reference_p_ohm = $&ron_reference_p"
echo "ron_reference_n_ohm = $&ron_reference_n"
echo "ron_summing_path_ohm = $&ron_summing_path"
echo "ron_input_ohm = $&ron_input"
echo "ron_bottom_ohm = $&ron_bottom"
echo "ron_adder_ohm = $&ron_adder"

* track bandwidth of Cs1, alone and with its bottom-plate switch in series
let cs1 = -i(vcs1)[n_vcm]/1e6
let bandwidth_input = 1e-6/(2*pi*ron_input*cs1)
let bandwidth_sampling = 1e-6/(2*pi*(ron_input + ron_bottom)*cs1)
echo "cs1_pf = $&cs1"
echo "input_bandwidth_mhz = $&bandwidth_input"
echo "sampling_bandwidth_mhz = $&bandwidth_sampling"

* boosted level and load
let n_low = 4n/dt
let charge = integ(i(vload))
let gate_load = 1e15*(charge[n_vcm] - charge[n_low])/(v(g)[n_vcm] - v(g)[n_low])
let boost_v = v(g)[n_vcm]
let boost_fraction = (boost_v - v(vcm)[n_vcm])/v(vdd)[n_vcm]
let boost_light = v(g_light)[n_vcm]
let boost_repeat = v(g)[935n/dt]
let vgs_repeat = v(g_input)[935n/dt] - v(in)[935n/dt]
echo "gate_load_ff = $&gate_load"
echo "boost_v = $&boost_v"
echo "boost_fraction_of_vdd = $&boost_fraction"
echo "boost_light_v = $&boost_light"
echo "boost_repeat_v = $&boost_repeat"
echo "input_vgs_repeat_v = $&vgs_repeat"

* droop over 900 ns, source and drain back at VCM
let n_start = 10n/dt
let n_end = 910n/dt
let droop = 1000*(v(g)[n_start] - v(g)[n_end])
let droop_input = 1000*((v(g_input)[n_start] - v(in)[n_start]) - (v(g_input)[n_end] - v(in)[n_end]))
echo "droop_mv = $&droop"
echo "input_droop_mv = $&droop_input"

* edges, counted in samples of the uniform grid
let half = v(vdd)[0]/2
let w1 = 4n/dt
let w2 = 9n/dt
let t_10 = mean(v(phi)[w1,w2] lt 0.2*half)*length(v(phi)[w1,w2])
let t_90 = mean(v(phi)[w1,w2] lt 1.8*half)*length(v(phi)[w1,w2])
let phi_rise = (t_90 - t_10)*dt*1e12
let t_phi = mean(v(phi)[w1,w2] lt half)*length(v(phi)[w1,w2])
let t_50 = mean(v(g)[w1,w2] lt 0.5*boost_v)*length(v(g)[w1,w2])
let t_90 = mean(v(g)[w1,w2] lt 0.9*boost_v)*length(v(g)[w1,w2])
let rise_delay = (t_50 - t_phi)*dt*1e9
let rise = (t_90 - t_phi)*dt*1e9
let vgs_input = v(g_input)[n_vcm] - v(in)[n_vcm]
let t_phi = mean(v(phi_input)[w1,w2] lt half)*length(v(phi_input)[w1,w2])
let t_90 = mean((v(g_input)[w1,w2] - v(in)[w1,w2]) lt 0.9*vgs_input)*length(v(g_input)[w1,w2])
let rise_input = (t_90 - t_phi)*dt*1e9
let w1 = 914n/dt
let w2 = 920n/dt
let t_phi = mean(v(phi)[w1,w2] gt half)*length(v(phi)[w1,w2])
let t_50 = mean(v(g)[w1,w2] gt 0.5*boost_v)*length(v(g)[w1,w2])
let t_10 = mean(v(g)[w1,w2] gt 0.1*boost_v)*length(v(g)[w1,w2])
let fall_delay = (t_50 - t_phi)*dt*1e9
let fall = (t_10 - t_phi)*dt*1e9
let t_phi = mean(v(phi_input)[w1,w2] gt half)*length(v(phi_input)[w1,w2])
let t_10 = mean(v(g_input)[w1,w2] gt 0.1*v(g_input)[n_vcm])*length(v(g_input)[w1,w2])
let fall_input = (t_10 - t_phi)*dt*1e9
echo "phi_rise_ps = $&phi_rise"
echo "g_rise_delay_ns = $&rise_delay"
echo "g_rise_ns = $&rise"
echo "g_fall_delay_ns = $&fall_delay"
echo "g_fall_ns = $&fall"
echo "input_g_rise_ns = $&rise_input"
echo "input_g_fall_ns = $&fall_input"

* off summing switch
let off_leakage = abs(i(voff_drain)[n_vcm])*1e12
echo "off_leakage_pa = $&off_leakage"

* largest voltage between two non-bulk terminals of any driver device
set drivers = ( xdriver xdriver_light xbootstrap )
set phases = ( phi phi_light phi_input )
set gates = ( g g_light g_input )
set sources = ( vcm vcm in )
let stress = 0
let d = v(vdd)
foreach k 1 2 3
  let p = v($phases[$k])
  let gg = v($gates[$k])
  let s = v($sources[$k])
  let pb = v($drivers[$k].phib)
  let bot = v($drivers[$k].bot)
  let top = v($drivers[$k].top)
  let x = v($drivers[$k].x)
  let mid = v($drivers[$k].mid)
  let each = vector(25)
  let each[0] = vecmax(abs(pb - p))
  let each[1] = vecmax(abs(p - d))
  let each[2] = vecmax(abs(pb - d))
  let each[3] = vecmax(abs(p))
  let each[4] = vecmax(abs(pb))
  let each[5] = vecmax(abs(bot - pb))
  let each[6] = vecmax(abs(bot))
  let each[7] = vecmax(abs(bot - gg))
  let each[8] = vecmax(abs(gg - s))
  let each[9] = vecmax(abs(bot - s))
  let each[10] = vecmax(abs(bot - p))
  let each[11] = vecmax(abs(p - s))
  let each[12] = vecmax(abs(top - gg))
  let each[13] = vecmax(abs(gg - d))
  let each[14] = vecmax(abs(top - d))
  let each[15] = vecmax(abs(top - bot))
  let each[16] = vecmax(abs(gg - x))
  let each[17] = vecmax(abs(x - top))
  let each[18] = vecmax(abs(x - p))
  let each[19] = vecmax(abs(x - d))
  let each[20] = vecmax(abs(x - bot))
  let each[21] = vecmax(abs(d - mid))
  let each[22] = vecmax(abs(gg - mid))
  let each[23] = vecmax(abs(mid - pb))
  let each[24] = vecmax(abs(mid))
  let m = vecmax(each)
  let stress = (stress + m + abs(stress - m))/2
end
echo "max_stress_v = $&stress"

* gate to channel of the switches while their gates are boosted
let each = vector(4)
let each[0] = vecmax(abs(v(g_load) - v(sweep)))
let each[1] = vecmax(abs(v(g_light) - v(sweep)))
let each[2] = vecmax(abs(v(g_input) - v(in)))
let each[3] = vecmax(abs(v(g_input) - v(cqu_top)))
let switch_stress = vecmax(each)
echo "switch_stress_v = $&switch_stress"
.endc
.end
