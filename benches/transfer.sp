* Arkramp transfer bench: integrator 1 with its real loads, 16 transfers from reset

* Every sample resets Cf1 and the loads (rst from tick 3 to 7.5), samples the input, and makes
* one transfer against the reference that the decision picks. Steps alternate in sign and grow
* from 0.25 to 1 V differential. Four samples after power-up repeat the first step and are not
* counted, so the first counted transfer comes after the 1 us that the bias has to start.

* x is read across Cf1 (outputs less summing nodes) at tick 2.9 of the next sample, after the
* summing nodes have been tied to vcm (from tick 0.5) and before the reset. The next stages
* take x1 earlier: Cq1 and the tracking Cs2 pair let it go at tick 0 (the pair's top plates at
* 0.5), before the tie. At the end of the ramp the summing nodes still carry the overshoot
* cancellation's kick, which the tie takes back. x before the reference step (tick
* 8.4) is subtracted, because at ss_cold the reset leaves up to about 7 mV on Cf1. The step
* at 8.5 couples into the outputs through the array's wiring and belongs to the transfer.
.include design/integrator2.spice

.param tick = {1/(32*fs_mhz*1e6)}
.param warmup = 10n
.param t0 = {warmup+4*period}
.param period = {32*tick}
.param edge = 100p
.param modev = {fs_mhz > 2 ? vdd : 0}
.csparam tick = {tick}
.csparam t0 = {t0}
.csparam half = {vdd/2}

* supplies and references, 50 Ohm sources
vdd vdd 0 {vdd}
vcm vcm0 0 0.55
rcm vcm0 vcm 50
vrefp vrefp0 0 0.8
rrefp vrefp0 vrefp 50
vrefn vrefn0 0 0.3
rrefn vrefn0 vrefn 50
ibias 0 ibias 5u
ribias ibias 0 10meg
vmode mode0 0 {modev}
rmode mode0 mode 50

* input through 1 kOhm and 1 pF; u (differential) changes at the start of each sample
vinp inp0 0 pwl(0 0.425
+ {t0+0*period} 0.425 {t0+0*period+edge} 0.425 {t0+1*period} 0.425 {t0+1*period+edge} 0.675
+ {t0+2*period} 0.675 {t0+2*period+edge} 0.475 {t0+3*period} 0.475 {t0+3*period+edge} 0.625
+ {t0+4*period} 0.625 {t0+4*period+edge} 0.525 {t0+5*period} 0.525 {t0+5*period+edge} 0.575
+ {t0+6*period} 0.575 {t0+6*period+edge} 0.575 {t0+7*period} 0.575 {t0+7*period+edge} 0.525
+ {t0+8*period} 0.525 {t0+8*period+edge} 0.625 {t0+9*period} 0.625 {t0+9*period+edge} 0.475
+ {t0+10*period} 0.475 {t0+10*period+edge} 0.675 {t0+11*period} 0.675 {t0+11*period+edge} 0.425
+ {t0+12*period} 0.425 {t0+12*period+edge} 0.725 {t0+13*period} 0.725 {t0+13*period+edge} 0.375
+ {t0+14*period} 0.375 {t0+14*period+edge} 0.8 {t0+15*period} 0.8 {t0+15*period+edge} 0.3)
vinn inn0 0 pwl(0 0.675
+ {t0+0*period} 0.675 {t0+0*period+edge} 0.675 {t0+1*period} 0.675 {t0+1*period+edge} 0.425
+ {t0+2*period} 0.425 {t0+2*period+edge} 0.625 {t0+3*period} 0.625 {t0+3*period+edge} 0.475
+ {t0+4*period} 0.475 {t0+4*period+edge} 0.575 {t0+5*period} 0.575 {t0+5*period+edge} 0.525
+ {t0+6*period} 0.525 {t0+6*period+edge} 0.525 {t0+7*period} 0.525 {t0+7*period+edge} 0.575
+ {t0+8*period} 0.575 {t0+8*period+edge} 0.475 {t0+9*period} 0.475 {t0+9*period+edge} 0.625
+ {t0+10*period} 0.625 {t0+10*period+edge} 0.425 {t0+11*period} 0.425 {t0+11*period+edge} 0.675
+ {t0+12*period} 0.675 {t0+12*period+edge} 0.375 {t0+13*period} 0.375 {t0+13*period+edge} 0.725
+ {t0+14*period} 0.725 {t0+14*period+edge} 0.3 {t0+15*period} 0.3 {t0+15*period+edge} 0.8)
rinp inp0 inp 1k
cinp inp 0 1p
rinn inn0 inn 1k
cinn inn 0 1p

* phases, repeating every sample
vrst rst0 0 pulse(0 {vdd} {warmup+3*tick} {edge} {edge} {4.5*tick-edge} {period})
vsamp samp0 0 pulse(0 {vdd} {warmup+1*tick} {edge} {edge} {5*tick-edge} {period})
vsampe sampe0 0 pulse(0 {vdd} {warmup+0.5*tick} {edge} {edge} {5*tick-edge} {period})
vxfer xfer0 0 pulse(0 {vdd} {warmup+9*tick} {edge} {edge} {23*tick-edge} {period})
vramp ramp0 0 pulse(0 {vdd} {warmup+10*tick} {edge} {edge} {21*tick-edge} {period})
vcto cto0 0 pulse(0 {vdd} {warmup+22*tick} {edge} {edge} {9*tick-edge} {period})
rrst rst0 rst 50
rsamp samp0 samp 50
rsampe sampe0 samp_e 50
rxfer xfer0 xfer 50
rramp ramp0 ramp 50
rcto cto0 cto 50

* decision: -1 on even samples, +1 on odd ones, counted or not
vrefhi refhi0 0 pulse(0 {vdd} {warmup+40.5*tick} {edge} {edge} {24*tick-edge} {2*period})
vrefhib refhib0 0 pulse({vdd} 0 {warmup+40.5*tick} {edge} {edge} {24*tick-edge} {2*period})
vreflo reflo0 0 pulse(0 {vdd} {warmup+8.5*tick} {edge} {edge} {24*tick-edge} {2*period})
vreflob reflob0 0 pulse({vdd} 0 {warmup+8.5*tick} {edge} {edge} {24*tick-edge} {2*period})
rrefhi refhi0 ref_hi 50
rrefhib refhib0 ref_hi_b 50
rreflo reflo0 ref_lo 50
rreflob reflob0 ref_lo_b 50

* loads keep tracking and integrator 2 stays in reset, once their boost capacitors have
* charged in the first 5 ns
vhold hold0 0 pwl(0 0 5n 0 {5n+edge} {vdd})
rhold hold0 hold 50

* boosted gates
xbsp samp inp g_inp vdd 0 input_bootstrap
xbsn samp inn g_inn vdd 0 input_bootstrap
xgsampe samp_e g_samp_e vcm vdd 0 boost_driver
xgxfer xfer g_xfer vcm vdd 0 boost_driver
xgrst rst g_rst vcm vdd 0 boost_driver
xghold hold g_hold vcm vdd 0 boost_driver

* bias, integrator 1 and its loads
xbias ibias mode c1 c2 r1 r2 vbnc vbpc vdd 0 bias_mirror
xint1 inp inn vrefp vrefn vcm x1p x1n s1p s1n cmp1 g_inp g_inn g_samp_e g_xfer g_rst xfer ref_hi ref_hi_b ref_lo ref_lo_b ramp cto c1 r1 vbnc vbpc vdd 0 integrator1
xint2 x1p x1n vcm x2p x2n s2p s2n cmp2 g_hold 0 0 g_hold 0 0 g_hold 0 0 0 c2 r2 vbnc vbpc vdd 0 integrator2
xq inp inn x1p x1n x2p x2n vcm g_inp g_inn g_hold 0 0 dec vdd 0 quantizer

* The run starts from zero charge with the supplies on, like a power-up, because a
* switched-capacitor circuit has no unique operating point.
.tran 1n {t0+16*period+3*tick} uic

.control
save v(x1p) v(x1n) v(inp) v(inn) v(s1p) v(s1n) v(ref_hi) v(xint1.xrc.x1) v(xint1.xrc.x2)
+ v(xint1.ca) v(xint1.fa)
run
let xd = v(x1p) - v(x1n)
let ud = v(inp) - v(inn)
let sd = v(s1p) - v(s1n)
let xcf = xd - sd
* time spent before the first and before the second change of each ramp
let coarse_running = v(xint1.xrc.x1) lt half
let fine_running = v(xint1.xrc.x2) lt half
echo "transfers = 16"
echo "vref = 0.5"
let coarse_worst = 0
let fine_worst = 0
let coarse_count = 0
let fine_count = 0
let failed = 0
let unread = 0
let k = 0
while k < 16
  let tk = t0 + k*32*tick
  let tx = tk + 34.9*tick
  let ts = tk + 8.4*tick
  let tu = tk + 5.9*tick
  let tv = tk + 20*tick
  let tc = tk + 21.9*tick
  let tf = tk + 30.9*tick
  let x_end = 1e3
  let x_start = 1e3
  meas tran x_end find xcf at=$&tx
  meas tran x_start find xcf at=$&ts
  if (x_end > 1) or (x_start > 1)
    let unread = unread + 1
  end
  let xm = x_end - x_start
  meas tran um find ud at=$&tu
  meas tran vm find v(ref_hi) at=$&tv
  meas tran cm find v(xint1.xrc.x1) at=$&tc
  meas tran fm find v(xint1.xrc.x2) at=$&tf
  let tr = tk + 10*tick
  let te = tk + 31*tick
  meas tran coarse_s integ coarse_running from=$&tr to=$&te
  meas tran both_s integ fine_running from=$&tr to=$&te
  let coarse_ns = 1e9*coarse_s
  let fine_ns = 1e9*(both_s - coarse_s)
  let vbit = 2*(vm gt half) - 1
  let copen = cm lt half
  let fopen = fm lt half
  echo "x_$&k = $&xm"
  echo "u_$&k = $&um"
  echo "v_$&k = $&vbit"
  echo "coarse_open_$&k = $&copen"
  echo "fine_open_$&k = $&fopen"
  echo "coarse_ns_$&k = $&coarse_ns"
  echo "fine_ns_$&k = $&fine_ns"

  * Loop delays, from the summing-node crossing to the steering gate that dumps the branch:
  * ca for the coarse one, and for the fine one fa, whose second rise ends the pause and
  * whose second fall dumps the fine branch. A failed measure keeps its old value, so each
  * is preset to -1 and checked. A transfer that timed out has no crossing to measure from
  * and is left out.
  let coarse_cross = -1
  let coarse_dump = -1
  let fine_start = -1
  let fine_cross = -1
  let fine_dump = -1
  if copen = 0
    meas tran coarse_cross when sd=0 cross=1 from=$&tr to=$&te
    meas tran coarse_dump when v(xint1.ca)=$&half fall=1 from=$&tr to=$&te
    if (coarse_cross < 0) or (coarse_dump < coarse_cross)
      let failed = failed + 1
    else
      let delay = 1e9*(coarse_dump - coarse_cross)
      echo "coarse_delay_ns_$&k = $&delay"
      let coarse_worst = delay*(delay gt coarse_worst) + coarse_worst*(delay le coarse_worst)
      let coarse_count = coarse_count + 1
    end
  end
  if (copen = 0) and (fopen = 0)
    meas tran fine_start when v(xint1.fa)=$&half rise=2 from=$&tr to=$&te
    meas tran fine_dump when v(xint1.fa)=$&half fall=2 from=$&tr to=$&te
    if (fine_start > 0) and (fine_dump > fine_start)
      meas tran fine_cross when sd=0 cross=1 from=$&fine_start to=$&fine_dump
    end
    if (fine_cross < 0) or (fine_dump < fine_cross)
      let failed = failed + 1
    else
      let delay = 1e9*(fine_dump - fine_cross)
      echo "fine_delay_ns_$&k = $&delay"
      let fine_worst = delay*(delay gt fine_worst) + fine_worst*(delay le fine_worst)
      let fine_count = fine_count + 1
    end
  end
  let k = k + 1
end

if unread > 0
  echo "error: $&unread outputs could not be read"
end
if failed > 0
  echo "error: $&failed loop delays could not be measured"
else
  if coarse_count > 0
    echo "coarse_delay_ns = $&coarse_worst"
  else
    echo "error: no transfer without a coarse time-out"
  end
  if fine_count > 0
    echo "fine_delay_ns = $&fine_worst"
  else
    echo "error: no transfer without a time-out"
  end
end
.endc
.end
