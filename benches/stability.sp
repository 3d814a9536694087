* Arkramp stability bench: the comparators' transimpedance loops, broken at the operating point

* The loop runs from sum through xmtia to tia and back through xmfeedback, all inside the
* comparator, so it can't be opened from outside. The bench therefore runs a copy of the
* comparator, comparator_open_loop, whose only change is a break at the gate of xmtia, and
* measures the loop there by double injection (a 0 V series source and a 0 A shunt source,
* each driven in turn). Both sources carry no DC, so the operating point is the closed
* loop's own and no ideal element sets it. benches/stability.tcl writes the copy from the
* netlist under test, schematic or extracted, and runs this deck with it. The copy runs
* beside the design's comparator from its own bias, and any difference in their operating
* points or in their closed-loop response from the input to tia voids the figures.
.param modev = {fs_mhz > 2 ? vdd : 0}

* supplies, one per comparator so that each current is read alone, and the bias, one mirror
* for the design's comparators and one for the copies so that each draws its own output
vdd vdd 0 {vdd}
vsupply1 vdd1 0 {vdd}
vsupply2 vdd2 0 {vdd}
vsupply_open1 vdd_open1 0 {vdd}
vsupply_open2 vdd_open2 0 {vdd}
vcm vcm0 0 0.55
rcm vcm0 vcm 50
vmode mode0 0 {modev}
rmode mode0 mode 50
von on0 0 {vdd}
ron on0 on 50
ibias vdd ibias 5u
ribias ibias 0 10meg
ibias_copy vdd ibias_copy 5u
ribias_copy ibias_copy 0 10meg
xbias ibias mode c1 c2 r1 r2 vbnc vbpc vdd 0 bias_mirror
xbias_copy ibias_copy mode c1_copy c2_copy r1_copy r2_copy vbnc_copy vbpc_copy vdd 0 bias_mirror

* summing nodes: vcm with zero differential, through 1 kOhm onto about the island's 1 pF;
* the differential ac input is used only for the check of the copy
vdiff_p sp0 vcm dc 0 ac 0.5
vdiff_n sn0 vcm dc 0 ac -0.5
rsp sp0 sp 1k
rsn sn0 sn 1k
csp sp 0 1p
csn sn 0 1p

* integrator 1's comparator (c1) and integrator 2's (c2), each loaded by its ramp control
xdut1 sp sn cmp1 cmpb1 on c1 vdd1 0 zero_crossing_comparator
xrc1 cmp1 cmpb1 0 0 cu1 cub1 cd1 cdb1 ca1 cab1 fu1 fub1 fd1 fdb1 fa1 fab1 dir1 dirb1 vdd 0 ramp_control
xdut2 sp sn cmp2 cmpb2 on c2 vdd2 0 zero_crossing_comparator
xrc2 cmp2 cmpb2 0 0 cu2 cub2 cd2 cdb2 ca2 cab2 fu2 fub2 fd2 fdb2 fa2 fab2 dir2 dirb2 vdd 0 ramp_control

* the same with the loop broken
xopen1 sp sn ocmp1 ocmpb1 on c1_copy sum1 gate1 vdd_open1 0 comparator_open_loop
xorc1 ocmp1 ocmpb1 0 0 ocu1 ocub1 ocd1 ocdb1 oca1 ocab1 ofu1 ofub1 ofd1 ofdb1 ofa1 ofab1 odir1 odirb1 vdd 0 ramp_control
vbreak1 gate1 sum1 dc 0 ac 0
ibreak1 0 gate1 dc 0 ac 0
xopen2 sp sn ocmp2 ocmpb2 on c2_copy sum2 gate2 vdd_open2 0 comparator_open_loop
xorc2 ocmp2 ocmpb2 0 0 ocu2 ocub2 ocd2 ocdb2 oca2 ocab2 ofu2 ofub2 ofd2 ofdb2 ofa2 ofab2 odir2 odirb2 vdd 0 ramp_control
vbreak2 gate2 sum2 dc 0 ac 0
ibreak2 0 gate2 dc 0 ac 0

* A loop with a known return ratio, measured the same way as a check of the method:
* gm 2 mS into 10 kOhm and 1 pF, back through 20 kOhm onto 0.5 pF, which is
* T = 20/(1 + 25 ns s + (10 ns s)^2), unity gain at 67.5 MHz and 32.0 degrees of margin.
gknown known_a 0 known_b 0 2m
rknown_a known_a 0 10k
cknown_a known_a 0 1p
rknown_ab known_a known_p 20k
vbreak_known known_b known_p dc 0 ac 0
ibreak_known 0 known_b dc 0 ac 0
cknown_b known_b 0 0.5p


.control
op
* every comparator draws its tail (25 uA or more), none rests in the zero-current state
let supply1_ua = -1e6*i(vsupply1)
let supply2_ua = -1e6*i(vsupply2)
let supply_open1_ua = -1e6*i(vsupply_open1)
let supply_open2_ua = -1e6*i(vsupply_open2)
print supply1_ua supply2_ua supply_open1_ua supply_open2_ua
let bias_ok = (supply1_ua gt 10) and (supply2_ua gt 10) and (supply_open1_ua gt 10) and (supply_open2_ua gt 10)
let op_diff1 = abs(v(xdut1.tia) - v(xopen1.tia)) + abs(v(sum1) - v(xdut1.sum))
let op_diff2 = abs(v(xdut2.tia) - v(xopen2.tia)) + abs(v(sum2) - v(xdut2.sum))
let op_diff = op_diff1 + op_diff2
let tia1_v = v(xdut1.tia)
let tia2_v = v(xdut2.tia)
let sum1_v = v(xdut1.sum)
let sum2_v = v(xdut2.sum)
print tia1_v sum1_v tia2_v sum2_v op_diff

* check of the copy: closed loops, input to tia
ac dec 20 1k 100g
let copy_error1 = maximum(mag(v(xopen1.tia)/v(xdut1.tia) - 1))
let copy_error2 = maximum(mag(v(xopen2.tia)/v(xdut2.tia) - 1))
print copy_error1 copy_error2

* voltage injection
alter vdiff_p acmag=0
alter vdiff_n acmag=0
alter vbreak1 acmag=1
alter vbreak2 acmag=1
alter vbreak_known acmag=1
ac dec 20 1k 100g
let tv1 = -v(sum1)/v(gate1)
let tv2 = -v(sum2)/v(gate2)
let tv_known = -v(known_p)/v(known_b)

* current injection
alter vbreak1 acmag=0
alter vbreak2 acmag=0
alter vbreak_known acmag=0
alter ibreak1 acmag=1
alter ibreak2 acmag=1
alter ibreak_known acmag=1
ac dec 20 1k 100g
let ti1 = -i(vbreak1)/(i(vbreak1) - 1)
let ti2 = -i(vbreak2)/(i(vbreak2) - 1)
let ti_known = -i(vbreak_known)/(i(vbreak_known) - 1)

* return ratio from both, T = (Tv Ti - 1)/(Tv + Ti + 2)
let loop1 = (ac2.tv1*ti1 - 1)/(ac2.tv1 + ti1 + 2)
let loop2 = (ac2.tv2*ti2 - 1)/(ac2.tv2 + ti2 + 2)
let loop_known = (ac2.tv_known*ti_known - 1)/(ac2.tv_known + ti_known + 2)
let s = 2*pi*frequency*j(1)
let z_known = 10k/(1 + s*10k*1p)
let zc_known = 1/(s*0.5p)
let exact_known = 2m*z_known*zc_known/(z_known + 20k + zc_known)
let method_error = maximum(mag(loop_known/exact_known - 1))
let gain_known_db = db(loop_known)
let phase_known_deg = 180/pi*cph(loop_known)
let gain1_db = db(loop1)
let gain2_db = db(loop2)
let phase1_deg = 180/pi*cph(loop1)
let phase2_deg = 180/pi*cph(loop2)
let dc_gain1_db = gain1_db[0]
let dc_gain2_db = gain2_db[0]
let dc_phase_error = abs(phase1_deg[0]) + abs(phase2_deg[0])

* A failed measure keeps its old value, so each is preset and checked.
let unity1 = -1
let unity2 = -1
let unity_known = -1
let phase1_at_unity = 1
let phase2_at_unity = 1
let phase_known_at_unity = 1
meas ac unity1 when gain1_db=0 fall=last
meas ac unity2 when gain2_db=0 fall=last
meas ac unity_known when gain_known_db=0 fall=last
if (unity1 > 0) and (unity2 > 0) and (unity_known > 0)
  meas ac phase1_at_unity find phase1_deg at=unity1
  meas ac phase2_at_unity find phase2_deg at=unity2
  meas ac phase_known_at_unity find phase_known_deg at=unity_known
end
let margin_known = 180 + phase_known_at_unity
let known_off = (abs(margin_known - 32.0) gt 1) or (abs(unity_known/67.5e6 - 1) gt 0.02) or (method_error gt 1e-6)
print method_error margin_known unity_known
let margin1 = 180 + phase1_at_unity
let margin2 = 180 + phase2_at_unity
let worst = margin1*(margin1 le margin2) + margin2*(margin1 gt margin2)
let unity1_mhz = unity1/1e6
let unity2_mhz = unity2/1e6
let unity_worst_mhz = unity1_mhz*(margin1 le margin2) + unity2_mhz*(margin1 gt margin2)

if op1.bias_ok = 0
  echo "error: a comparator bias is not running"
else
  if (op1.op_diff > 1e-4) or (ac1.copy_error1 > 1e-3) or (ac1.copy_error2 > 1e-3)
    echo "error: the open-loop copy differs from the comparator"
  else
    if (dc_phase_error > 1) or (known_off > 0)
      echo "error: a loop is not negative feedback at low frequency, or the method check failed"
    else
      if (unity1 < 0) or (unity2 < 0) or (phase1_at_unity > 0) or (phase2_at_unity > 0)
        echo "error: no unity-gain crossing found"
      else
        echo "dc_gain1_db = $&dc_gain1_db"
        echo "dc_gain2_db = $&dc_gain2_db"
        echo "phase_margin1_deg = $&margin1"
        echo "phase_margin2_deg = $&margin2"
        echo "unity1_mhz = $&unity1_mhz"
        echo "unity2_mhz = $&unity2_mhz"
        echo "phase_margin_deg = $&worst"
        echo "unity_gain_mhz = $&unity_worst_mhz"
      end
    end
  end
end
.endc
.end
