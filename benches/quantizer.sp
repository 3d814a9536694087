* Arkramp quantizer bench: adder and StrongARM deciding +-0.2 mV within half a tick

* Three samples run on the controller's schedule: Cqu samples u in ticks 1 to 6, Cq1 and Cq2
* track x1 and x2 from tick 9 of the sample before, the adder shares from 6.5 to 8.5, sa_clk
* rises at 7.5 and the bit register takes dec at 8. Each path carries part of the sum, so
* (u + 6 x1 + 6 x2)/13 is -0.2, +0.2 and -0.2 mV in turn. The first sample only sets dec
* against the second. A decision counts when the register holds the right bit and dec
* crossed mid-rail within half a tick of the sa_clk edge.
.param tick = {1/(32*fs_mhz*1e6)}
.param period = {32*tick}
.param edge = 100p
.param warmup = 10n
.param t0 = {warmup+23*tick}
.param adder = 0.2m
.param u = {6.5*adder}
.param x = {13*adder/24}
.param tstop = {t0+2*period+9*tick}
.csparam tick = {tick}
.csparam t0 = {t0}
.csparam half = {vdd/2}
.csparam tstop = {tstop}

* supply and common mode
vdd vdd 0 {vdd}
vcm vcm0 0 0.55
rcm vcm0 vcm 50

* input through 1 kOhm and 1 pF, one value a sample
vinp inp0 0 pwl(0 {0.55-u/2} {t0+period} {0.55-u/2} {t0+period+edge} {0.55+u/2}
+ {t0+2*period} {0.55+u/2} {t0+2*period+edge} {0.55-u/2})
vinn inn0 0 pwl(0 {0.55+u/2} {t0+period} {0.55+u/2} {t0+period+edge} {0.55-u/2}
+ {t0+2*period} {0.55-u/2} {t0+2*period+edge} {0.55+u/2})
rinp inp0 inp 1k
cinp inp 0 1p
rinn inn0 inn 1k
cinn inn 0 1p

* integrator outputs through 1 kOhm, each value set at tick 8 of the sample before its own,
* while the load switches are open
.param tx1 = {t0+8*tick}
.param tx2 = {t0+period+8*tick}
vx1p x1p0 0 pwl(0 {0.55-x/2} {tx1} {0.55-x/2} {tx1+edge} {0.55+x/2} {tx2} {0.55+x/2} {tx2+edge} {0.55-x/2})
vx1n x1n0 0 pwl(0 {0.55+x/2} {tx1} {0.55+x/2} {tx1+edge} {0.55-x/2} {tx2} {0.55-x/2} {tx2+edge} {0.55+x/2})
vx2p x2p0 0 pwl(0 {0.55-x/2} {tx1} {0.55-x/2} {tx1+edge} {0.55+x/2} {tx2} {0.55+x/2} {tx2+edge} {0.55-x/2})
vx2n x2n0 0 pwl(0 {0.55+x/2} {tx1} {0.55+x/2} {tx1+edge} {0.55-x/2} {tx2} {0.55-x/2} {tx2+edge} {0.55+x/2})
rx1p x1p0 x1p 1k
rx1n x1n0 x1n 1k
rx2p x2p0 x2p 1k
rx2n x2n0 x2n 1k

* controller phases through 50 Ohm. xfer starts at tick 9 of the sample before the first,
* once its boost capacitor has charged in the warm-up.
vxfer xfer0 0 pulse(0 {vdd} {warmup} {edge} {edge} {23*tick-edge} {period})
vsamp samp0 0 pulse(0 {vdd} {t0+1*tick} {edge} {edge} {5*tick-edge} {period})
vshare share0 0 pulse(0 {vdd} {t0+6.5*tick} {edge} {edge} {2*tick-edge} {period})
vsaclk saclk0 0 pulse(0 {vdd} {t0+7.5*tick} {edge} {edge} {tick-edge} {period})
vclk clk0 0 pulse(0 {vdd} {t0+8*tick} {edge} {edge} {0.5*tick-edge} {period})
rxfer xfer0 xfer 50
rsamp samp0 samp 50
rshare share0 share 50
rsaclk saclk0 sa_clk 50
rclk clk0 clk 50

* drivers as in the top level
xdsamp samp_d samp vdd 0 sg13g2_buf_1
xdshare share_d share vdd 0 sg13g2_buf_1
xdsaclk sa_clk_d sa_clk vdd 0 sg13g2_buf_2
xdxfer xfer_d xfer vdd 0 sg13g2_buf_1
xbsp samp_d inp g_inp vdd 0 input_bootstrap
xbsn samp_d inn g_inn vdd 0 input_bootstrap
xgxfer xfer_d g_xfer vcm vdd 0 boost_driver
xgshare share_d g_share vcm vdd 0 boost_driver

xq inp inn x1p x1n x2p x2n vcm g_inp g_inn g_xfer g_share sa_clk_d dec vdd 0 quantizer

* the bit register that dec feeds
xbit bit clk dec vdd vdd 0 sg13g2_dfrbpq_1

.tran {tick/16} {tstop} uic

.control
save v(sa_clk) v(dec) v(bit) v(xq.sap) v(xq.san)
run
let last = length(time) - 1
let tend = time[last]
if tend < 0.9999*tstop
  echo "error: the transient stopped at $&tend s, before $&tstop s"
else
  let errors = 0
  let slowest = 0
  let adder_d = v(xq.sap) - v(xq.san)
  let adder_c = (v(xq.sap) + v(xq.san))/2

  * sample 0 sets dec low, samples 1 and 2 are counted
  let k = 0
  while k < 3
    let sign = 2*(k eq 1) - 1
    let ts = t0 + k*32*tick
    let tshare = ts + 7.4*tick
    let tbit = ts + 8.5*tick
    meas tran sum_k find adder_d at=$&tshare
    meas tran level_k find adder_c at=$&tshare
    meas tran bit_k find v(bit) at=$&tbit
    let sum_mv = 1000*sum_k
    let right = (bit_k gt half) eq (sign gt 0)
    echo "adder_mv_$&k = $&sum_mv"
    echo "adder_level_v_$&k = $&level_k"
    echo "bit_right_$&k = $&right"

    if k gt 0
      * A dec that never crosses leaves the sentinel, which counts as late.
      let tfrom = ts + 7*tick
      let tto = ts + 8.5*tick
      meas tran clock_k when v(sa_clk)=$&half rise=1 from=$&tfrom to=$&tto
      let decide_k = 1
      if sign gt 0
        meas tran decide_k when v(dec)=$&half rise=1 from=$&tfrom to=$&tto
      else
        meas tran decide_k when v(dec)=$&half fall=1 from=$&tfrom to=$&tto
      end
      let delay_ns = 1e9*(decide_k - clock_k)
      if decide_k eq 1
        let delay_ns = 1e9*tick
      end
      echo "decision_ns_$&k = $&delay_ns"
      if delay_ns gt slowest
        let slowest = delay_ns
      end
      if (right eq 0) or (delay_ns gt 1e9*tick/2)
        let errors = errors + 1
      end
    end
    let k = k + 1
  end

  echo "decision_errors = $&errors"
  echo "decision_ns = $&slowest"
end
.endc
.end
