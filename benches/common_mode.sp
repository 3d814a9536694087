* Arkramp common-mode bench: whole modulator, 24 samples from a 100 mV common-mode start

* The supply and IBIAS ramp up from zero with RST_N low, and RST_N rises 0.3 tick after the
* first clock edge past 1 us. The controller spends one sample resetting both integrators.
* At tick 9.75 of sample 0, with every capacitor of the first transfer already on the
* integrator outputs, a bench step on small coupling capacitors lifts both outputs of each
* integrator by 100 mV, just before the first ramp. The coupling capacitors are kit MIM units
* like the loads, so the lift does not move with the capacitor corner. Samples are counted
* from the first STROBE.
.include design/arkramp.spice
.include design/phase_controller_cosim.spice

.param tick = {1/(32*fs_mhz*1e6)}
.param edge = 100p
.param edges = {ceil(1u/tick)}
.param release = {(edges+0.3)*tick}
.param sample0 = {(edges+34)*tick}
.param modev = {fs_mhz > 2 ? vdd : 0}
.param u = 0
.param tstop = {sample0+(24*32+1)*tick}
* kick steps, calibrated on the drawn integrator 1: 1.25 and 0.69 V lifted the outputs by
* 104 to 106 mV (integrator 1) and 96 to 102 mV (integrator 2) by the ramp start, over the
* corners and both rates, on top of the -2.7 to -8.8 mV that the reset leaves; both were
* scaled to put the start nearest +100 mV at every corner
.param kick1 = 1.28
.param kick2 = 0.72
.csparam tick = {tick}
.csparam tstop = {tstop}
.csparam sample0 = {sample0}
.csparam half = {vdd/2}
.csparam vdd = {vdd}

* supply and bias ramped together, references
vdd vdd 0 pwl(0 0 100n {vdd})
vcm vcm0 0 0.55
rcm vcm0 vcm 50
vrefp vrefp0 0 0.8
rrefp vrefp0 vrefp 50
vrefn vrefn0 0 0.3
rrefn vrefn0 vrefn 50
ibias vdd ibias pwl(0 0 100n 5u)
ribias ibias 0 10meg

* input through 1 kOhm and 1 pF
vinp inp0 0 {0.55+u/2}
vinn inn0 0 {0.55-u/2}
rinp inp0 inp 1k
cinp inp 0 1p
rinn inn0 inn 1k
cinn inn 0 1p

* clock, reset and mode through 50 Ohm. The clock is a clipped sine with edges of about
* 170 ps at either rate. A pulse source would put two breakpoints on every edge, and those
* cost a quarter of the run's time points.
bclk clk0 0 v = {vdd/2}*(1 + tanh({48/fs_mhz}*sin(2*pi*time/{tick})))
rclk clk0 clk 50
vrst rstn0 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rrst rstn0 rst_n 50
vmode mode0 0 {modev}
rmode mode0 mode 50

* pin loads
cbit bit 0 2p
cstrobe strobe 0 2p

xdut vdd 0 inp inn vrefp vrefn vcm ibias clk rst_n mode bit strobe arkramp

* common-mode disturbance, 100 ps edges at tick 9.75 of sample 0
vkick1 kick1 0 pwl(0 0 {sample0+9.75*tick} 0 {sample0+9.75*tick+edge} {kick1})
vkick2 kick2 0 pwl(0 0 {sample0+9.75*tick} 0 {sample0+9.75*tick+edge} {kick2})
xkick1p kick1 xdut.x1p cap_cmim w=8u l=8u
xkick1n kick1 xdut.x1n cap_cmim w=8u l=8u
xkick2p kick2 xdut.x2p cap_cmim w=6u l=6u
xkick2n kick2 xdut.x2n cap_cmim w=6u l=6u

* The run starts from zero charge with the supplies off, like a power-up.
* Steps of at most 1/8 tick: 1 ns costs 31 points in every idle tick at 1 MHz.
.tran {tick/8} {tstop} uic

.control
save v(strobe) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.s1p) v(xdut.s1n)
+ v(xdut.s2p) v(xdut.s2n) v(xdut.g_rst) v(xdut.g_xfer) v(xdut.g_xfr_a) v(xdut.g_xfr_b)
+ v(xdut.g_trk_a) v(xdut.g_trk_b) v(xdut.g_samp_e) v(xdut.g_share)
run
* a run that stopped short voids its figures
let last = length(time) - 1
let tend = time[last]
if tend < 0.9999*tstop
  echo "error: the transient stopped at $&tend s, before $&tstop s"
else
  let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2 - 0.55
  let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2 - 0.55
  let sum1 = (v(xdut.s1p) + v(xdut.s1n))/2 - 0.55
  let sum2 = (v(xdut.s2p) + v(xdut.s2n))/2 - 0.55
  meas tran first when v(strobe)=$&half rise=1
  * the first STROBE must come at tick 8 of sample 0
  let late = abs(first - sample0 - 8*tick)/tick
  if late > 0.5
    echo "error: first STROBE $&late ticks off tick 8 of sample 0"
  end

  * boost of each group in its first on phase: the reset sample for the reset, transfer and
  * tracking groups, sample 0 for sampling and sharing
  let t_reset = sample0 - 32*tick
  meas tran rst_peak max v(xdut.g_rst) from=$&t_reset to=$&sample0
  meas tran xfer_peak max v(xdut.g_xfer) from=$&t_reset to=$&sample0
  meas tran xfra_peak max v(xdut.g_xfr_a) from=$&t_reset to=$&sample0
  meas tran xfrb_peak max v(xdut.g_xfr_b) from=$&t_reset to=$&sample0
  meas tran trka_peak max v(xdut.g_trk_a) from=$&t_reset to=$&sample0
  meas tran trkb_peak max v(xdut.g_trk_b) from=$&t_reset to=$&sample0
  let t_one = sample0 + 16*tick
  meas tran sampe_peak max v(xdut.g_samp_e) from=$&sample0 to=$&t_one
  meas tran share_peak max v(xdut.g_share) from=$&sample0 to=$&t_one
  let lowest = min(min(min(rst_peak, xfer_peak), min(xfra_peak, xfrb_peak)), min(min(trka_peak, trkb_peak), min(sampe_peak, share_peak)))
  let first_boost_fraction = (lowest - 0.55)/vdd

  * common mode after the reset sample, and at the start of the first ramp
  let t_end_reset = sample0 + 1.9*tick
  let t_start = sample0 + 9.95*tick
  meas tran r1 find cm1 at=$&t_end_reset
  meas tran r2 find cm2 at=$&t_end_reset
  meas tran c1b find cm1 at=$&t_start
  meas tran c2b find cm2 at=$&t_start
  let reset1_mv = 1000*r1
  let reset2_mv = 1000*r2
  let start1_mv = 1000*c1b
  let start2_mv = 1000*c2b
  let start_error_mv = max(abs(start1_mv - 100), abs(start2_mv - 100))

  * Islands between transfers (tick 8.75) and at the ramp start (tick 9.9), samples 1 to 23,
  * and the output common mode at the end of each transfer (tick 31.5), samples 16 to 23.
  let worst1 = 0
  let worst2 = 0
  let hold_sum = 0
  let ramp_sum = 0
  let hold_out = 0
  let ramp_out = 0
  let k = 0
  while k < 24
    let te = sample0 + (32*k + 31.5)*tick
    meas tran c1k find cm1 at=$&te
    meas tran c2k find cm2 at=$&te
    if k ge 16
      let worst1 = max(worst1, abs(c1k))
      let worst2 = max(worst2, abs(c2k))
    end
    if k ge 1
      let th = sample0 + (32*k + 8.75)*tick
      let tr = sample0 + (32*k + 9.9)*tick
      meas tran sh1 find sum1 at=$&th
      meas tran sh2 find sum2 at=$&th
      meas tran sr1 find sum1 at=$&tr
      meas tran sr2 find sum2 at=$&tr
      meas tran oh1 find cm1 at=$&th
      meas tran oh2 find cm2 at=$&th
      meas tran or1 find cm1 at=$&tr
      meas tran or2 find cm2 at=$&tr
      let hold_sum = max(hold_sum, max(abs(sh1), abs(sh2)))
      let ramp_sum = max(ramp_sum, max(abs(sr1), abs(sr2)))
      let hold_out = max(hold_out, max(abs(oh1), abs(oh2)))
      let ramp_out = max(ramp_out, max(abs(or1), abs(or2)))
    end
    let k = k + 1
  end
  let integrator1_error_mv = 1000*worst1
  let integrator2_error_mv = 1000*worst2
  let summing_hold_mv = 1000*hold_sum
  let summing_ramp_mv = 1000*ramp_sum
  let output_hold_mv = 1000*hold_out
  let output_ramp_mv = 1000*ramp_out
  echo "first_boost_fraction = $&first_boost_fraction"
  echo "integrator1_reset_mv = $&reset1_mv"
  echo "integrator2_reset_mv = $&reset2_mv"
  echo "integrator1_start_mv = $&start1_mv"
  echo "integrator2_start_mv = $&start2_mv"
  echo "start_error_mv = $&start_error_mv"
  echo "summing_hold_mv = $&summing_hold_mv"
  echo "summing_ramp_mv = $&summing_ramp_mv"
  echo "output_hold_mv = $&output_hold_mv"
  echo "output_ramp_mv = $&output_ramp_mv"
  echo "integrator1_error_mv = $&integrator1_error_mv"
  echo "integrator2_error_mv = $&integrator2_error_mv"
end
.endc
.end
