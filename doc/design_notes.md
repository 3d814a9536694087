# Design notes

Each entry is a failure met while building the first transistor cut: what failed, why, and what we changed. Figures are from the schematic at tt unless an entry says otherwise.

## Ramp control and steered source

**False second change at the end of the pause.** The fine ramp of a -0.25 V step ended 3 ns after the pause, 17 mV short. The complex gate that sets x2 had the x1d device at the top of its stack, so when x1d rose it shared the charge of the discharged inner nodes onto x2b, which dipped far enough to set x2 through its own feedback. The enable devices (ramp, x1d) now sit at the bottom of both stacks, under the data devices, so an enable edge cannot reach the output node while the data devices are off.

**Pause of the wrong polarity.** x1d came out inverted, so the fine branch never restarted after the first change. The two inverters after the slow node were swapped.

**Coarse source and sink 20% apart.** The NMOS sink gave 9.96 uA against 8.3 uA from the PMOS source, which moves the output common mode by far more than the common-mode feedback can take back. Two causes: drain-induced barrier lowering at L = 2 um over the 0.35 to 0.55 V drain range, and the narrow-width effect between a 1 um reference and a 4 um copy. Every source is now cascoded, with its reference built the same way, and each copy is made of fingers of the reference's own width. The halves now match within 0.2% at tt and 1.7% at ss_cold.

## Zero-crossing comparator

**Slow chain of gain stages.** A chain of L = 0.5 um gain stages, a mirror and an inverter took 4 to 5 ns at the fine slope, because each stage had only about 5e9 rad/s of gain-bandwidth and its output had to swing from a rail to the next threshold. The comparator is now one high-gain preamplifier with current-source loads, a transconductor, and a transimpedance stage.

**Threshold drift between a mirror and an inverter.** A mirror stage driving a plain inverter gave 1 mV of offset at ff_hot (5.0 ns of delay one way, 0.2 ns the other), because the mirror level (VDD minus Vsg) and the inverter threshold (near VDD/2) move apart over the corners. Each later stage now trips at a copy of the mirror diode against a matched sink.

**Kickback through a shared bias.** Toggling sinks on the same gate net as the 100 uA tail kicked 0.59 mV of common mode onto the summing nodes. The sinks now have their own bias net, and the kickback is 2 uV.

**Input capacitance.** A W = 32 um pair gave 175 fF at the input, because its Cgd of 0.43 fF/um is multiplied by the preamplifier gain. A W = 8 um pair with cascodes gives 29 fF at tt.

**Pair off at ss, 0.45 V common mode.** With fixed 45 uA load sources the narrower pair never toggled, because the tail fell to about 37 uA and the load diodes turned off. The load sources now follow a 1/8 replica of the pair.

**Ringing transimpedance loop.** A feedback device of L = 10 um made the loop ring (the hysteresis reading went negative). It is now L = 6 um.

## Switches and drivers

**Turn-on dragged a boost capacitor below ground.** The bottom plate's pull-down let go before the capacitor's charge reached the load, so the plate fell to -0.5 V. A device gated by phi now ties the plate to vcm from the phi edge.

**Crowbar from vcm to vss at turn-off.** Both integrator outputs dropped 75 mV at tick 6, just as the loads sampled them. Each boost driver pulled its bottom plate to vss while the device that ties it to vcm was still on, so vcm (50 Ohm from the bench) dipped by 30 to 50 mV for the length of the edge, and every capacitor referred to vcm followed. The pull-down now waits for a slow inverter (about 0.3 ns), by which time g has fallen, and integrator 1 carries 2 pF of vcm decoupling and 1 pF on each reference. The dip at turn-off is 3.5 mV at tt and 7 mV at ff_hot.

**Boost fraction short at ff, 125 C, 1.08 V.** With a 25 um capacitor the gate reached only vcm + 0.848 VDD, because of the low capacitor corner and the larger gate charge when hot. The capacitor is now 27 um square.

**Slow recharge and slow fall.** The top plate recharged with a 2 ns time constant and g fell in 0.48 ns at ss_cold. The recharge devices and the pull-down stack were widened.

**Bench drivers that were never off.** The transfer bench held its load-tracking driver high from t = 0, so its boost capacitor never charged and the load switches barely conducted; the transfer came out 50% short. Every driver in a bench now sees an off phase before it is used.

## Schedule

**Reference switches opened with the summing-node switch.** In the whole loop, integrator 1's differential output moved 10 mV at the end of the transfer. The reference switches opened on the same edge as the summing-node switch, and a little earlier because they have no boost stage, so their channel charge went through Cs1 into the summing node. The references now open half a tick after the summing-node switch (0.5) and the input switches close half a tick later (1.0).

**Integrator 2's bottom plates opened with its summing-node switches.** The transferring pair took its bottom plates to vcm through switches on the same gate as the summing-node switches, which has the same fault. The two bottom plates of the pair are now shorted together instead. Their switch's channel charge splits equally between the sides and moves only the common mode.

## Controller and co-simulation

**Flip-flops with set.** Yosys mapped them to flip-flops with inverters on D and Q, which puts a gate after the register. They are mapped to flip-flops with reset and the inverted output instead.

**Pin order of the gate netlist.** Yosys's SPICE writer orders pins as the Liberty does and leaves out the supplies. A Tcl writer takes the order from the kit's SPICE file.

**Time reversal in the Icarus shim.** ngspice printed 'time reversal in Icarus Shim VPI' when it rejected a time point after the RTL had moved past it, and any such error voids a run. The RTL's time precision is now 1 ns, so a step back of less than 1 ns is not reported. The outputs then move on the RTL's 1 ns grid, within 1 ns of their clock edge.

**Double clock edges through the bridge.** With a 1 ns clock edge the counter ran at twice the rate. The input bridge had an unknown band between 0.4 and 0.6 VDD, and 0 to x and x to 1 are both rising edges in Verilog. Both thresholds are now at VDD/2.

## Simulation

**No operating point.** The whole circuit and the integrator benches stopped in the operating point (timestep too small), because a switched-capacitor circuit has floating nodes and no unique DC solution. Every transient starts from zero charge with the supplies on (uic), like a power-up, and the first sample is not counted.

**Timestep too small at node vcm.** Runs stopped at a comparator crossing with method=gear and default tolerances, and with trap, which rang at the corners of the ramps (2 of 60 offset samples and the 1 MHz power run in the first sign-off run, at reltol = 1e-4). Gear with reltol = 1e-4, abstol = 1e-11, vntol = 1e-5 and chgtol = 1e-15 has run through every bench of the sign-off runs since, with trtol = 1 in the common-mode bench (below).

**Looser tolerances stop the whole circuit.** reltol = 1e-3 would take a third off a whole-circuit run, but most long runs then stopped with 'timestep too small', many within 20 samples: with gear and trap, with abstol = 1e-12 and vntol = 1e-6, with chgtol = 1e-14, with cshunt = 1e-16, with gmin = 1e-10 and with trtol = 1 or 7. The failures fall on latch and ramp-control edges, after the solver had taken its largest steps up to them. The whole circuit keeps reltol = 1e-4.

**Cost of the clock.** A pulse clock put two breakpoints on every edge, which cost a quarter of the whole circuit's time points. The density and common-mode benches drive CLK with a clipped sine of the same rate, with edges of about 170 ps. The power bench keeps a pulse clock: it clocks the controller's flip-flops on transistors, and with the clipped sine the solver stepped across an edge and stopped at node clk.

**Idle points at 1 MHz.** A 1 ns step limit gave 31 points in every idle tick at 1 MHz, a quarter of a sample's points. The whole-circuit benches limit the step to 1/8 tick instead.

**Two threads a run.** ngspice evaluated the devices on two OpenMP threads, and the second spun a whole core. With eight decks at once, as the sign-off runs them, a run that took 72 s alone had not finished after 7 minutes, and the density runs of the first sign-off run reached the 30-minute limit. The configuration sets num_threads = 1; eight decks at once then take 100 s each.

**trtol cut to 1.** ngspice sets trtol to 1 in any deck with XSPICE devices, here the controller's bridges, which makes the density and common-mode runs take about twice as long as with ngspice's default of 7. With xtrtol = 7 the common-mode runs at ss_cold stopped at 1.6 and 2.6 us (timestep too small at vcm), and with trtol = 1 they ran past those points. The common-mode bench keeps trtol = 1; the density bench sets xtrtol = 7, and its 146-sample runs at tt ran through with it.

## Timed run

A 4-sample run of the whole circuit at tt, 4 MHz and +1/2 full scale, before the long benches were written, took 230 s of CPU for 198 ticks (2 samples in reset, then 4 samples), with 13,949 time points and 54,971 iterations: about 37 s a sample once the modulator runs, against the 13 s that the plan estimated. With the clipped-sine clock the same run took 180 s (11,549 time points), about 29 s a sample. Those runs used two threads. The circuit has 658 transistors without the controller; the controller's gate netlist adds 1084.

With one thread a run and eight to twelve runs at once, as in the sign-off, the costs were:

| Run (tt unless named, gear, reltol 1e-4) | Ticks | Time |
|---|---|---|
| common_mode, 24 samples, trtol 7, 4 MHz and 1 MHz | 838 | 15.3 and 16.1 min |
| common_mode, 24 samples, trtol 1, six corner and rate pairs, eight runs at once | 838 | 24 to 28 min |
| the same with ten runs at once | 838 | 37 to 41 min |
| density, 4 MHz, 146 samples, trtol 7 | 4678 | 108 and 111 min |
| density, 1 MHz, 146 samples, trtol 7 | 4678 | 117 and 119 min |
| power, 4 MHz, 40 samples with the controller's gates | 1346 | about 3.7 h, extrapolated from one minute of the run |

CI has two hours on eight cores, 16 core-hours. Eight density runs, two power runs and six common-mode runs need about 26, so CI stops the density and power runs at 15 minutes and lists their rows as pending, and `make long` runs them in full. The density figures in the README come from such a run (`signoff sim benches/long.toml density --corner tt`).
