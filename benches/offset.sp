* Arkramp offset bench: integrator 1's comparator, slow crossings both ways

* The stage is frozen as at tick 9, before the ramp starts: the comparator is enabled, Cs1 sits
* between the references and the summing nodes, and the source dumps. The summing nodes are
* driven through their ports. The differential input sweeps -25 to +25 mV and back, 10 uV/ns,
* slow enough that the comparator delay moves each trip point by well under 0.1 mV.
.param modev = {fs_mhz > 2 ? vdd : 0}
.param sweep = 5u
.csparam sweep = {sweep}
.csparam half = {vdd/2}

* supply, references and bias
vdd vdd 0 {vdd}
vcm vcm0 0 0.55
rcm vcm0 vcm 50
vrefp vrefp0 0 0.8
rrefp vrefp0 vrefp 50
vrefn vrefn0 0 0.3
rrefn vrefn0 vrefn 50
ibias vdd ibias 5u
ribias ibias 0 10meg
vmode mode0 0 {modev}
rmode mode0 mode 50
xbias ibias mode c1 c2 r1 r2 vbnc vbpc vdd 0 bias_mirror

* summing nodes, common mode at vcm, through 1 kOhm
vsp sp0 0 pwl(0 0.5375 100n 0.5375 {100n+sweep} 0.5625 {100n+2*sweep} 0.5375)
vsn sn0 0 pwl(0 0.5625 100n 0.5625 {100n+sweep} 0.5375 {100n+2*sweep} 0.5625)
rsp sp0 s1p 1k
rsn sn0 s1n 1k

* inputs at vcm, switches open
vin in0 0 0.55
rinp in0 inp 1k
rinn in0 inn 1k
voff off0 0 0
roff off0 off 50
von on0 0 {vdd}
ron on0 on 50
vboost boost0 0 {0.55+0.9*vdd}
rboost boost0 boost 50

* The outputs and the fine-pair gates only hold charge while the stage transfers, so each gets
* a DC path for the operating point.
rholdp x1p vcm 10meg
rholdn x1n vcm 10meg
rcmc xint1.cmc r1 10meg
rcmcp xint1.cmcp xint1.vbp 10meg

xint1 inp inn vrefp vrefn vcm x1p x1n s1p s1n cmp1 off off off boost off on on off off on off off c1 r1 vbnc vbpc vdd 0 integrator1

.tran 2n {100n+2*sweep}

.control
op
let op_sump_v = v(s1p)
let op_sumn_v = v(s1n)
let op_lp_v = v(xint1.lp)
let op_rp_v = v(xint1.rp)
let op_outp_v = v(x1p)
let op_cmc_v = v(xint1.cmc)
foreach name op_sump_v op_sumn_v op_lp_v op_rp_v op_outp_v op_cmc_v
  let value = $name
  echo "$name = $&value"
end

save v(s1p) v(s1n) v(cmp1)
run
let vd = v(s1p) - v(s1n)
meas tran tup when v(cmp1)=$&half rise=1
meas tran tdown when v(cmp1)=$&half fall=1
meas tran vup find vd at=tup
meas tran vdown find vd at=tdown
let offset_mv = 500*(vup + vdown)
let hysteresis_mv = 1000*(vup - vdown)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
