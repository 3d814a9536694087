* Arkramp start-up bench: bias mirror with both comparators and both steered sources

* VDD, IBIAS, VCM and MODE rise together from 0 in ramp_ns. Each current is read where it is
* used: the supply current of each comparator, and the source and sink legs of each steered
* source, which are steered to outp and outn and held at VCM. The settling time is counted
* from the start of the supply ramp, and every current must stay within 2% of its value at
* the end of the run from then on.
.param ramp_ns = 100
.param ramp = {ramp_ns*1n}
.param tstop = {ramp+3u}
.param modev = {fs_mhz > 2 ? 1 : 0}
.param ibias_dc = 5u
.csparam tstop = {tstop}
.csparam ramp = {ramp}

* Lowest current of each load that counts as running: half of what the mirror ratios give.
* A bias that never started would otherwise settle at its leakage.
.csparam least_comparator1 = {0.5*20*(2.5u+2.5u*modev)}
.csparam least_comparator2 = {0.5*20*(1.25u+1.25u*modev)}
.csparam least_source1 = {0.5*4.15*(0.5u+1.5u*modev)}
.csparam least_source2 = {0.5*4.15*(0.19u+0.56u*modev)}

* supply, common mode and bias, ramped together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcm vcm0 0 pwl(0 0 {ramp} 0.55)
rcm vcm0 vcm 50
ibias 0 ibias pwl(0 0 {ramp} {ibias_dc})
ribias ibias 0 10meg
vmode mode0 0 pwl(0 0 {ramp} {modev*vdd})
rmode mode0 mode 50

xbias ibias mode c1 c2 r1 r2 vbnc vbpc vdd 0 bias_mirror

* comparators, enabled, 20 mV apart at their inputs so that their outputs rest at a rail
vin1p in1p0 0 pwl(0 0 {ramp} 0.56)
vin1n in1n0 0 pwl(0 0 {ramp} 0.54)
rin1p in1p0 in1p 1k
rin1n in1n0 in1n 1k
vsupply1 vdd vdd_cmp1 0
xcmp1 in1p in1n cmp1 cmp1b vdd c1 vdd_cmp1 0 zero_crossing_comparator
xrc1 cmp1 cmp1b 0 0 cu1 cub1 cd1 cdb1 ca1 cab1 fu1 fub1 fd1 fdb1 fa1 fab1 dir1 dir1b vdd 0 ramp_control
vin2p in2p0 0 pwl(0 0 {ramp} 0.54)
vin2n in2n0 0 pwl(0 0 {ramp} 0.56)
rin2p in2p0 in2p 1k
rin2n in2n0 in2n 1k
vsupply2 vdd vdd_cmp2 0
xcmp2 in2p in2n cmp2 cmp2b vdd c2 vdd_cmp2 0 zero_crossing_comparator
xrc2 cmp2 cmp2b 0 0 cu2 cub2 cd2 cdb2 ca2 cab2 fu2 fub2 fd2 fdb2 fa2 fab2 dir2 dir2b vdd 0 ramp_control

* Steering gates of both sources: every source leg into outp, every sink leg out of outn, the
* dump idle. The trim gates sit at vbn (cmc on r1, r2) and vbp (cmcp on p1, p2), where the
* common-mode feedback starts them.
vsteer_on on0 0 pwl(0 0 {ramp} {vdd})
rsteer_on on0 on 50
vsteer_off off0 0 0
rsteer_off off0 off 50

* steered source of integrator 1
vsource1 out1p vcm 0
vsink1 vcm out1n 0
xss1 out1p out1n vcm r1 vbnc vbpc r1 p1 p1 on off off on on off on off off on on off vdd 0 steered_source

* steered source of integrator 2
vsource2 out2p vcm 0
vsink2 vcm out2n 0
xss2 out2p out2n vcm r2 vbnc vbpc r2 p2 p2 on off off on on off on off off on on off vdd 0 steered_source

.tran 1n {tstop}

.control
save i(vsupply1) i(vsupply2) i(vsource1) i(vsink1) i(vsource2) i(vsink2) v(ibias)
save @n.xbias.xkick.nsg13_lv_nmos[ids]
run
let last = length(time) - 1
let tend = time[last]
if tend < 0.9999*tstop
  echo "error: the transient stopped at $&tend s, before $&tstop s"
else
  let tfinal = tstop - 100n
  let tdrift = tstop - 1u
  let settle = 0
  let drift = 0
  let stopped = 0

  * each current against its mean over the last 100 ns
  set figures = ( comparator1 comparator2 source1 sink1 source2 sink2 )
  set probes = ( vsupply1 vsupply2 vsource1 vsink1 vsource2 vsink2 )
  let least = vector(6)
  let least[0] = least_comparator1
  let least[1] = least_comparator2
  let least[2] = least_source1
  let least[3] = least_source1
  let least[4] = least_source2
  let least[5] = least_source2
  let k = 1
  foreach probe $probes
    set figure = $figures[$&k]
    let current = i($probe)
    meas tran final avg current from=$&tfinal to=$&tstop
    meas tran earlier find current at=$&tdrift
    let outside = abs(current - final) gt 0.02*abs(final)
    meas tran inside when outside=0.5 fall=last
    let final_ua = 1e6*final
    let inside_ns = 1e9*inside
    let drift_pct = 100*abs(earlier - final)/abs(final)
    echo "final_ua_$figure = $&final_ua"
    echo "settle_ns_$figure = $&inside_ns"
    if inside_ns gt settle
      let settle = inside_ns
    end
    if drift_pct gt drift
      let drift = drift_pct
    end
    if final lt least[k-1]
      let stopped = stopped + 1
    end
    let k = k + 1
  end

  * A current still moving in the last microsecond has no final value yet, and one far
  * below its mirror ratio never started.
  echo "final_drift_pct = $&drift"
  echo "stopped_currents = $&stopped"
  if drift gt 0.5
    echo "error: a current moved by $&drift % in the last microsecond"
  else
    if stopped gt 0
      echo "error: $&stopped currents did not start"
    else
      let settle_after_supply_ns = settle - 1e9*ramp
      echo "settle_ns = $&settle"
      echo "settle_after_supply_ns = $&settle_after_supply_ns"
    end
  end

  let kick = @n.xbias.xkick.nsg13_lv_nmos[ids]
  meas tran kick_final avg kick from=$&tfinal to=$&tstop
  let startup_current_na = 1e9*kick_final
  echo "startup_current_na = $&startup_current_na"
  meas tran peak max v(ibias)
  echo "ibias_peak_v = $&peak"
end
.endc
.end
