* Arkramp common-mode bench: whole modulator, 24 samples from a 100 mV common-mode start

* Both integrators are reset with VCM 100 mV high. RST_N rises 0.3 tick after clock edge 64,
* so sample 0 starts at edge 66, and VCM steps to 0.55 V at tick 1.5 of sample 0, once the
* reset and transfer switches that sample 0 inherits from reset have opened. Each stage then
* starts its first transfer with its outputs and summing nodes 100 mV above the common mode
* that its feedback aims at. Samples are counted from the first STROBE (tick 8), and the
* output common mode is read at the end of each transfer (tick 31.5).
.include design/arkramp.spice
.include design/phase_controller_cosim.spice

.param tick = {1/(32*fs_mhz*1e6)}
.param edge = 100p
.param release = {64.3*tick}
.param modev = {fs_mhz > 2 ? vdd : 0}
.param u = 0
.param tstop = {(66+24*32+4)*tick}
.csparam tick = {tick}
.csparam tstop = {tstop}
.csparam half = {vdd/2}

* supply, references and bias
vdd vdd 0 {vdd}
vcm vcm0 0 pwl(0 0.65 {67.5*tick} 0.65 {67.5*tick+edge} 0.55)
rcm vcm0 vcm 50
vrefp vrefp0 0 0.8
rrefp vrefp0 vrefp 50
vrefn vrefn0 0 0.3
rrefn vrefn0 vrefn 50
ibias vdd ibias 5u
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

* The run starts from zero charge with the supplies on, like a power-up, because a
* switched-capacitor circuit has no unique operating point.
* Steps of at most 1/8 tick: 1 ns costs 31 points in every idle tick at 1 MHz.
.tran {tick/8} {tstop} uic

.control
save v(strobe) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
* a run that stopped short voids its figures
let last = length(time) - 1
let tend = time[last]
if tend < 0.9999*tstop
  echo "error: the transient stopped at $&tend s, before $&tstop s"
else
  let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2 - 0.55
  let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2 - 0.55
  let worst1 = 0
  let worst2 = 0
  meas tran first when v(strobe)=$&half rise=1
  let tb = first + 0.5*tick
  meas tran c1b find cm1 at=$&tb
  meas tran c2b find cm2 at=$&tb
  let start1_mv = 1000*c1b
  let start2_mv = 1000*c2b
  let k = 0
  while k < 24
    let te = first + (32*k + 23.5)*tick
    meas tran c1k find cm1 at=$&te
    meas tran c2k find cm2 at=$&te
    if k ge 16
      let worst1 = max(worst1, abs(c1k))
      let worst2 = max(worst2, abs(c2k))
    end
    let k = k + 1
  end
  let integrator1_error_mv = 1000*worst1
  let integrator2_error_mv = 1000*worst2
  * common mode just before the first transfer, to show the disturbance
  echo "integrator1_start_mv = $&start1_mv"
  echo "integrator2_start_mv = $&start2_mv"
  echo "integrator1_error_mv = $&integrator1_error_mv"
  echo "integrator2_error_mv = $&integrator2_error_mv"
end
.endc
.end
