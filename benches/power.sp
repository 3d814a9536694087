* Arkramp power bench: whole modulator with the controller's gate netlist, 4 samples

* Two samples in reset: RST_N is held low for one and rises 0.3 tick after clock edge 32,
* and the controller then spends one resetting the integrators, so sample 0 starts at edge
* 66, 0.52 us after power-up at 4 MHz. Power is the mean supply current over samples 0 to 3,
* times VDD. IBIAS is drawn from VDD too, so it is counted. The input is 0, so the bitstream
* alternates; the power is mostly static, which makes four samples representative.
.include design/arkramp.spice
.include build/phase_controller_gates.spice

.param tick = {1/(32*fs_mhz*1e6)}
.param edge = 100p
.param release = {32.3*tick}
.param modev = {fs_mhz > 2 ? vdd : 0}
.param u = {0.5*input_fs}
.param tstop = {(66+4*32)*tick}
.csparam tick = {tick}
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

* clock, reset and mode through 50 Ohm. The clock drives the controller's flip-flops here,
* so it keeps sharp 100 ps edges and their breakpoints: a clipped sine let the solver step
* across an edge and stop at the flip-flops.
vclk clk0 0 pulse(0 {vdd} 0 {edge} {edge} {tick/2-edge} {tick})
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
save i(vdd)
run
* a run that stopped short voids its figures
let last = length(time) - 1
let tend = time[last]
if tend < 0.9999*tstop
  echo "error: the transient stopped at $&tend s, before $&tstop s"
else
  let from = 66*tick
  let to = tstop
  meas tran supply avg i(vdd) from=$&from to=$&to
  let power_mw = -1000*supply*2*half
  echo "power_mw = $&power_mw"
end
.endc
.end
