* Arkramp density bench: whole modulator, DC input, 16 settling samples and 128 counted

* RST_N rises 0.3 tick after the first clock edge past 1 us, the start-up time of the bias.
* The controller then spends one sample resetting the integrators, and samples are counted
* from the first STROBE. BIT is read half a tick after each STROBE rises, in the middle of
* the pulse.
.include design/arkramp.spice
.include design/phase_controller_cosim.spice

.param tick = {1/(32*fs_mhz*1e6)}
.param edge = 100p
.param edges = {ceil(1u/tick)}
.param release = {(edges+0.3)*tick}
.param modev = {fs_mhz > 2 ? vdd : 0}
.param u = {0.5*input_fs}
.param tstop = {(edges+34+144*32+4)*tick}
.csparam tick = {tick}
.csparam edges = {edges}
.csparam tstop = {tstop}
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
* trtol 3 in place of the 1 that the controller's XSPICE bridges impose: 1.3 times the points
* of ngspice's default of 7, 0.7 times those of 1. At 7 the ss_cold run stopped in its first
* sample.
set xtrtol=3
save v(bit) v(strobe)
* progress every 16 samples, for make; the run pauses at each mark and goes on
let mark = 0
let next = (edges + 34 + 16*32)*tick
stop when time > $&next
run
while mark < 8
  * A run that stopped short must end here: resume would start it again from zero.
  let tnow = time[length(time) - 1]
  if tnow < next
    break
  end
  let mark = mark + 1
  let done = 16*mark
  echo "progress: sample $&done of 144"
  delete all
  let next = (edges + 34 + 16*(mark + 1)*32)*tick
  if mark < 8
    stop when time > $&next
  end
  resume
end
* a run that stopped short voids its figures
let last = length(time) - 1
let tend = time[last]
if tend < 0.9999*tstop
  echo "error: the transient stopped at $&tend s, before $&tstop s"
else
  echo "progress: sample 144 of 144"
  let ones = 0
  let high = 0
  meas tran first when v(strobe)=$&half rise=1
  let k = 16
  while k < 144
    let tb = first + (32*k + 0.5)*tick
    meas tran bk find v(bit) at=$&tb
    meas tran sk find v(strobe) at=$&tb
    let ones = ones + (bk gt half)
    let high = high + (sk gt half)
    let k = k + 1
  end
  * a STROBE that is not high where expected voids the count
  echo "strobes_seen = $&high"
  if high = 128
    let density = ones/128
    echo "density = $&density"
  else
    echo "error: STROBE missed its expected time, no density"
  end
end
.endc
.end
