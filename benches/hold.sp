* Arkramp hold bench: droop of integrator 1's state between transfers

* One sample resets Cf1, samples u = +0.25 V and transfers it against VREFN (v = -1), so x1
* ends near 0.25 V. Every switch of the stage then stays open for eight sample periods while
* its loads keep tracking, as they do between transfers, and the loss of x1 is divided by
* eight. The budget is 0.006 of the state per sample at 1 MHz and 125 C.
.include design/integrator2.spice

.param tick = {1/(32*fs_mhz*1e6)}
.param warmup = 10n
.param t0 = {warmup+period}
.param holds = 8
.csparam holds = {holds}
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

* input through 1 kOhm and 1 pF
vinp inp0 0 0.675
vinn inn0 0 0.425
rinp inp0 inp 1k
cinp inp 0 1p
rinn inn0 inn 1k
cinn inn 0 1p

* one warm-up sample and one transfer, then nothing
vrst rst0 0 pwl(0 0 {warmup} 0 {warmup+edge} {vdd} {warmup+7.5*tick} {vdd} {warmup+7.5*tick+edge} 0
+ {t0} 0 {t0+edge} {vdd} {t0+7.5*tick} {vdd} {t0+7.5*tick+edge} 0)
vsamp samp0 0 pulse(0 {vdd} {warmup+1*tick} {edge} {edge} {5*tick-edge} {period} 2)
vsampe sampe0 0 pulse(0 {vdd} {warmup+0.5*tick} {edge} {edge} {5*tick-edge} {period} 2)
vxfer xfer0 0 pulse(0 {vdd} {warmup+9*tick} {edge} {edge} {23*tick-edge} {period} 2)
vramp ramp0 0 pulse(0 {vdd} {warmup+10*tick} {edge} {edge} {21*tick-edge} {period} 2)
vcto cto0 0 pulse(0 {vdd} {warmup+22*tick} {edge} {edge} {9*tick-edge} {period} 2)
rrst rst0 rst 50
rsamp samp0 samp 50
rsampe sampe0 samp_e 50
rxfer xfer0 xfer 50
rramp ramp0 ramp 50
rcto cto0 cto 50

* decision: +1 on the warm-up sample, -1 on the transfer
vrefhi refhi0 0 pwl(0 0 {warmup+8.5*tick} 0 {warmup+8.5*tick+edge} {vdd} {t0+0.5*tick} {vdd} {t0+0.5*tick+edge} 0)
vrefhib refhib0 0 pwl(0 {vdd} {warmup+8.5*tick} {vdd} {warmup+8.5*tick+edge} 0 {t0+0.5*tick} 0 {t0+0.5*tick+edge} {vdd})
vreflo reflo0 0 pwl(0 0 {t0+8.5*tick} 0 {t0+8.5*tick+edge} {vdd} {t0+32.5*tick} {vdd} {t0+32.5*tick+edge} 0)
vreflob reflob0 0 pwl(0 {vdd} {t0+8.5*tick} {vdd} {t0+8.5*tick+edge} 0 {t0+32.5*tick} 0 {t0+32.5*tick+edge} {vdd})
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
.tran 4n {t0+(1+holds)*period+tick} uic

.control
save v(x1p) v(x1n)
run
let xd = v(x1p) - v(x1n)
let tstart = t0 + 32.5*tick
let tend = t0 + (1 + holds)*32*tick
meas tran xstart find xd at=$&tstart
meas tran xend find xd at=$&tend
let hold_droop = (xstart - xend)/xstart/holds
echo "x1_after_transfer = $&xstart"
echo "hold_droop = $&hold_droop"
.endc
.end
