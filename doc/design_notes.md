# Design notes

Each entry is a failure met while building and revising the transistor cut: what failed, why, and what we changed. Figures are from the schematic at tt unless an entry says otherwise, and the runs named are single benches outside CI unless the entry says CI.

## Ramp control and steered source

**False second change at the end of the pause.** The fine ramp of a -0.25 V step ended 3 ns after the pause, 17 mV short. The complex gate that sets x2 had the x1d device at the top of its stack, so when x1d rose it shared the charge of the discharged inner nodes onto x2b, which dipped far enough to set x2 through its own feedback. The enable devices (ramp, x1d) now sit at the bottom of both stacks, under the data devices, so an enable edge cannot reach the output node while the data devices are off.

**Pause of the wrong polarity.** x1d came out inverted, so the fine branch never restarted after the first change. The two inverters after the slow node were swapped.

**Coarse source and sink 20% apart.** The NMOS sink gave 9.96 uA against 8.3 uA from the PMOS source, which moves the output common mode by far more than the common-mode feedback can take back. Two causes: drain-induced barrier lowering at L = 2 um over the 0.35 to 0.55 V drain range, and the narrow-width effect between a 1 um reference and a 4 um copy. Every source is now cascoded, with its reference built the same way, and each copy is made of fingers of the reference's own width. The halves now match within 0.2% at tt and 1.7% at ss_cold.

## Bias

**Bias resting at zero current.** At ss_cold the bias never started for about 650 ns after power-up: vbnc stayed near zero, so the input cascode stayed off, IBIAS had nowhere to go and its pin climbed to 5.78 V. A kick device from vdd into vbnc, gated by the IBIAS pin, now lifts vbnc and starts the mirror. Once the bias runs, the pin sits 0.15 to 0.22 V below vbnc, so the kick is off (0.45 fA at ss_cold, 8 pA at ff_hot). The startup bench reads every bias current at its load: all are within 2% in 257 to 386 ns at every corner and both rates.

**First kick leaked.** The first kick, a diode from the IBIAS pin into vbnc, rested at Vgs = 0 once running and leaked 0.76 nA at ff_hot. Its drain now sits on vdd.

**The old mirror passed the settle time.** With no kick the ss_cold settle time read 854 ns, under the 1 us limit, because the bench counts from power-up. Only the IBIAS pin's 5.78 V peak showed the fault, so the pin peak is a project row too.

## Zero-crossing comparator

**Slow chain of gain stages.** A chain of L = 0.5 um gain stages, a mirror and an inverter took 4 to 5 ns at the fine slope, because each stage had only about 5e9 rad/s of gain-bandwidth and its output had to swing from a rail to the next threshold. The comparator is now one high-gain preamplifier with current-source loads, a transconductor, and a transimpedance stage.

**Threshold drift between a mirror and an inverter.** A mirror stage driving a plain inverter gave 1 mV of offset at ff_hot (5.0 ns of delay one way, 0.2 ns the other), because the mirror level (VDD minus Vsg) and the inverter threshold (near VDD/2) move apart over the corners. Each later stage now trips at a copy of the mirror diode against a matched sink.

**Kickback through a shared bias.** Toggling sinks on the same gate net as the 100 uA tail kicked 0.59 mV of common mode onto the summing nodes. The sinks now have their own bias net, and the kickback is 2 uV.

**Input capacitance.** A W = 32 um pair gave 175 fF at the input, because its Cgd of 0.43 fF/um is multiplied by the preamplifier gain. A W = 8 um pair with cascodes gives 29 fF at tt.

**Pair off at ss, 0.45 V common mode.** With fixed 45 uA load sources the narrower pair never toggled, because the tail fell to about 37 uA and the load diodes turned off. The load sources now follow a 1/8 replica of the pair.

**Ringing transimpedance loop.** A feedback device of L = 10 um made the loop ring (the hysteresis reading went negative). It is now L = 6 um. The stability bench measures each loop with Middlebrook's double injection on a copy of the comparator with the loop broken at xmtia's gate: the worst margin on the schematic is 54 degrees, at ss_cold.

**Idle comparators at their threshold.** Between transfers both summing nodes of an integrator sit at the same level, so each comparator rested at its threshold and its output wandered through mid-rail, drawing crowbar current in the ramp control. The whole circuit stopped there with 'timestep too small' (0.543 us at tt with reltol 1e-3). The comparator now has an enable: while the transfer phase is low, a small PMOS holds the decision node at vdd and the output low, and the preamplifier and transimpedance stage stay biased. The enable rises with the transfer phase, one tick before the ramp. The same run now passes that point.

**Fine overshoot at -40 C.** The fine loop takes 2.8 ns at tt and 4.1 ns at ss_cold, 2.4 ns of it in the comparator, whose transimpedance node must cross its linear range at the fine slope. The overshoot followed the direction (about 2 mV at tt and ff_hot, 3.9 mV at ss_cold) and was read as transfer error. Cutting the delay below 3 ns at every corner would have needed much more comparator current. Instead the first direction d1 kicks integrator 1's summing nodes by about 1.5 mV toward the fine crossing through two pairs of MIM capacitors that differ by 1.45 fF, so the comparator trips that much early. The kick tracks the islands' capacitors because both are MIM, and it scales with vdd. It is sized for 4 MHz, so 1 MHz is over-compensated by about 0.4 mV at tt.

**A kick from the fine steering left the comparator on its threshold.** The first version kicked from the fine steering gates, which fall when the fine branch dumps, so after each fine ramp the summing nodes settled exactly at the threshold and cmp sat at mid-rail for about 80 ns at ss_cold. d1 is held to the ramp's end, and while its latch is open the kick reinforces the comparator's state.

## Switches and drivers

**Turn-on dragged a boost capacitor below ground.** The bottom plate's pull-down let go before the capacitor's charge reached the load, so the plate fell to -0.5 V. A device gated by phi now ties the plate to vcm from the phi edge.

**Crowbar from vcm to vss at turn-off.** Both integrator outputs dropped 75 mV at tick 6, just as the loads sampled them. Each boost driver pulled its bottom plate to vss while the device that ties it to vcm was still on, so vcm (50 Ohm from the bench) dipped by 30 to 50 mV for the length of the edge, and every capacitor referred to vcm followed. The pull-down now waits for a slow inverter (about 0.3 ns), by which time g has fallen, and integrator 1 carries 2 pF of vcm decoupling and 1 pF on each reference. The dip at turn-off is 3.5 mV at tt and 7 mV at ff_hot.

**Boost fraction short at ff, 125 C, 1.08 V.** With a 25 um capacitor the gate reached only vcm + 0.848 VDD, because of the low capacitor corner and the larger gate charge when hot. The capacitor is now 27 um square.

**Switches short of their resistance with fast capacitors.** At ss devices with bcs capacitors (1.08 V, -40 C), one of the crossings, the boost reached only vcm + 0.888 VDD, and ron_bottom and ron_adder read 5,598 and 4,361 Ohm against 5,000 and 4,000. The boost loses about 11% to the gate load and the top plate's parasitics, and the loss grows as the MIM capacitance falls. The boost capacitor is now 30 um square (1.35 pF), which lifted the boost at ss_cold from 1.529 to 1.547 V (ron_bottom 3,871 against 4,558 Ohm). The crossings record gives the figures after the change.

**Slow recharge and slow fall.** The top plate recharged with a 2 ns time constant and g fell in 0.48 ns at ss_cold. The recharge devices and the pull-down stack were widened.

**Bench drivers that were never off.** The transfer bench held its load-tracking driver high from t = 0, so its boost capacitor never charged and the load switches barely conducted; the transfer came out 50% short. Every driver in a bench now sees an off phase before it is used.

## Integrators between transfers

**Islands drop at the transfer edge.** When the boosted transfer gate falls, both integrators' summing nodes and outputs, which then float with only parasitic capacitance to ground, drop by 150 to 190 mV in common mode, and rise again when the gate rises one tick before the ramp. Both summing nodes are now tied to vcm while integrator 1 samples (0.5 to 5.5), which holds them within 3.6 mV of vcm in hold at tt.

**Common-mode feedback too slow for a real disturbance.** With the disturbance of the common-mode bench made real (+100 mV on both outputs of each integrator at the first ramp), the output common mode at the end of the 17th to 24th transfers read 16 to 18 mV at tt and 4 MHz, against the 10 mV row; the error fell by only about 0.93 a sample. The first cut's 1 to 4 mV came from a start that never had the disturbance on it (design review F7). Three attempts, each with the common-mode bench:

| Attempt | Change | Result |
|---|---|---|
| 1 | summing-node tie removed | 15 to 20 mV at both rates, falling as slowly: the tie is not the cause, and it stays |
| 2 | a second switched-capacitor feedback, referred to vbp, drives the fine source's gate (cmcp), so both halves of the fine pair trim | 7.6 and 7.2 mV at tt, 4 MHz, but 8.4 to 14.9 mV at 1 MHz and at ff_hot: the error still fell by only about 0.91 a sample |
| 3 | one of the four fingers of each coarse half moves onto the trim gates (cmc for the sink, cmcp for the source) | at most 1.1 mV (integrator 1) and 5.4 mV (integrator 2) at every corner and both rates |

The fine pair carries too little charge to correct much: its current is 0.15 of the reference, and it runs only while it takes back the coarse overshoot. A trim finger in the coarse halves acts through the coarse ramp, which holds most of the charge, and since cmc and cmcp follow the output common mode through the sense capacitors the whole time, the correction is continuous within the ramp rather than a step a sample. The common-mode feedback's charge sets the level it settles to. The transfer error stays at 0.07 to 0.23 mV over the corners with the trim fingers.

## Quantizer

**StrongARM repeats its last decision.** It decided against +3 mV at tt. Its outputs drove the latch gates directly, and the side the latch held saw more capacitance, so it always lost. Equal inverters now sit on both outputs ahead of a NOR latch. The quantizer bench decides +-0.2 mV at the adder in 0.47 to 1.42 ns over the corners, against half a tick (3.9 ns at 4 MHz).

**Adder memory.** sap and san kept the StrongARM's kickback after each share and passed about 0.1 mV of it to the next one (+0.288 and -0.092 mV read for +-0.2 mV). They are reset to vcm while the transfer gate is on.

## Schedule

**Reference switches opened with the summing-node switch.** In the whole loop, integrator 1's differential output moved 10 mV at the end of the transfer. The reference switches opened on the same edge as the summing-node switch, and a little earlier because they have no boost stage, so their channel charge went through Cs1 into the summing node. The references now open half a tick after the summing-node switch (0.5) and the input switches close half a tick later (1.0).

**Integrator 2's bottom plates opened with its summing-node switches.** The transferring pair took its bottom plates to vcm through switches on the same gate as the summing-node switches, which has the same fault. The two bottom plates of the pair are now shorted together instead. Their switch's channel charge splits equally between the sides and moves only the common mode.

## Controller and co-simulation

**Flip-flops with set.** Yosys mapped them to flip-flops with inverters on D and Q, which puts a gate after the register. They are mapped to flip-flops with reset and the inverted output instead.

**Pin order of the gate netlist.** Yosys's SPICE writer orders pins as the Liberty does and leaves out the supplies. A Tcl writer takes the order from the kit's SPICE file.

**Time reversal in the Icarus shim.** ngspice printed 'time reversal in Icarus Shim VPI' when it rejected a time point after the RTL had moved past it, and any such error voids a run. The RTL's time precision is now 1 ns, so a step back of less than 1 ns is not reported. The outputs then move on the RTL's 1 ns grid, within 1 ns of their clock edge.

**Double clock edges through the bridge.** With a 1 ns clock edge the counter ran at twice the rate. The input bridge had an unknown band between 0.4 and 0.6 VDD, and 0 to x and x to 1 are both rising edges in Verilog. Both thresholds are now at VDD/2.

**Boosted gates that were never off.** In reset the controller held the reset, transfer and tracking groups on from power-up, so their boost capacitors never charged when the supply came up with RST_N low, and the boosted reset gate reached full swing only because the bridge outputs happen to start low. RST_N now opens every switch, and after its release the controller spends one sample resetting the integrators (Cf reset from 1.0 to 29.0, transfer gates 1.0 to 30.0, tracking gates 0.5 to 30.5) before sample 0, so every group has been off before it first turns on. With the supply ramped from zero and RST_N low, the lowest boost in a group's first on phase is 0.949 VDD above vcm at tt (common-mode bench).

**STROBE late at ss_cold.** The first STROBE came 0.67 tick after tick 8 at ss_cold, 4 MHz (0.43 tick at tt). A buf_2 drove the pin's 2 pF. BIT and STROBE now have buf_8 drivers, and the first STROBE comes 0.19 tick after tick 8 at every corner (common-mode bench).

## Simulation

**No operating point.** The whole circuit and the integrator benches stopped in the operating point (timestep too small), because a switched-capacitor circuit has floating nodes and no unique DC solution. Every transient starts from zero charge with the supplies on (uic), like a power-up, and the first sample is not counted.

**Timestep too small at node vcm.** Runs stopped at a comparator crossing with method=gear and default tolerances, and with trap, which rang at the corners of the ramps (2 of 60 offset samples and the 1 MHz power run in the first sign-off run, at reltol = 1e-4). Gear with reltol = 1e-4, abstol = 1e-11, vntol = 1e-5 and chgtol = 1e-15 has run through every bench of the sign-off runs since, with trtol = 1 in the common-mode bench (below).

**Looser tolerances stop the whole circuit.** reltol = 1e-3 would take a third off a whole-circuit run, but most long runs then stopped with 'timestep too small', many within 20 samples: with gear and trap, with abstol = 1e-12 and vntol = 1e-6, with chgtol = 1e-14, with cshunt = 1e-16, with gmin = 1e-10 and with trtol = 1 or 7. The failures fall on latch and ramp-control edges, after the solver had taken its largest steps up to them. The whole circuit keeps reltol = 1e-4.

**What stops a run.** 'Timestep too small ... trouble with node vcm' names vcm only because it is the first free node of every deck: after the stop, `show all` prints nan for the current of every capacitor in the circuit. The whole solution has become nan. One Newton iteration diverges at a fast, high-gain transition (a comparator's decision node leaving its rail, or the pause inverter of the ramp control) taken with a large step, and a PSP device evaluated at that iterate returns nan. ngspice then cuts the step by 8 and tries again. Its built-in devices begin that attempt from voltages predicted from their stored states, but its OSDI interface evaluates every PSP device at the solver's last iterate, so each attempt starts where the failed one ended and returns nan again, however small the step. We read this in ngspice's public source (the transient loop and the OSDI load function); the same source raises any Newton limit under 100 to 100, which is why itl4 = 100 changed nothing. So the stop is deterministic, but any change moves it: a rerun of the same deck stops at the same time, while a step limit, a tolerance or an unrelated device moves it or removes it. We checked that it is not the co-simulation (the controller as XSPICE gates stops the same way, and the transfer bench, which has no XSPICE device, stops too), not the Newton iteration limit (itl4 = 100 gives the same stop to the last digit, as it must), not the linear solver (KLU stops too), not gmin, and not the PSP model's induced-gate-noise node (swign = 0 in a copy of the models gives the same stop). The comparator alone, and the comparator with the ramp control, run clean through hundreds of crossings at the loosest tolerances; only the closed integrator loop stops. At the tolerances below the long runs mostly pass, but the 146-sample density run at ss_cold, 4 MHz, +1/2 full scale stopped at 23.68 us (sample 89), and on the present circuit the same run stopped at 1.643 us (below). Looser tolerances stop most long runs (timed run, below).

**Cost of the clock.** A pulse clock put two breakpoints on every edge, which cost a quarter of the whole circuit's time points. The density and common-mode benches drive CLK with a clipped sine of the same rate, with edges of about 170 ps. The power bench keeps a pulse clock: it clocks the controller's flip-flops on transistors, and with the clipped sine the solver stepped across an edge and stopped at node clk.

**Idle points at 1 MHz.** A 1 ns step limit gave 31 points in every idle tick at 1 MHz, a quarter of a sample's points. The whole-circuit benches limit the step to 1/8 tick instead.

**Two threads a run.** ngspice evaluated the devices on two OpenMP threads, and the second spun a whole core. With eight decks at once, as the sign-off runs them, a run that took 72 s alone had not finished after 7 minutes, and the density runs of the first sign-off run reached the 30-minute limit. The configuration sets num_threads = 1; eight decks at once then take 100 s each.

**trtol cut to 1.** ngspice sets trtol to 1 in any deck with XSPICE devices, here the controller's bridges, which makes the density and common-mode runs take about twice as long as with ngspice's default of 7. With xtrtol = 7 the common-mode runs at ss_cold stopped at 1.6 and 2.6 us (timestep too small at vcm), and with trtol = 1 they ran past those points. The common-mode bench keeps trtol = 1. The density bench ran at xtrtol = 7 until the ss_cold run at +1/2 full scale stopped at 1.643 us on the present circuit, in its first sample, as integrator 1's pause inverter turned (x1d rose from 0.03 to 0.37 V over the last three points, at steps of 0.27 ns). The same deck ran to 3 us at trtol = 3 and at trtol = 1. Over the sample before the stop (1.25 to 1.5 us) trtol = 7, 3 and 1 took 1,944, 2,551 and 3,573 points, and the later samples took about 2,700 at 3 and 3,800 at 1. The density bench now sets xtrtol = 3.

**A stopped run started again.** The density deck pauses every 16 samples to print its progress, then resumes. When the ss_cold run stopped, resume began a new transient from zero, whose controller co-simulation could not restart, and the deck printed progress that had not been made. The loop now ends when the run stopped short of its mark, and the deck reports where it stopped.

## Timed run

The whole circuit cost about 31 s of CPU a sample at tt, 4 MHz, against a budget of 6 s, before the common-mode trim; the present circuit took 39 s beside one other run (last rows of the table). Each sample has about 2,000 accepted time points, 27% more are rejected, and each point takes 3.5 Newton iterations. 90% of the time is the evaluation of 664 PSP devices (about 3 ms an iteration). The points go to the 14 distinct controller edges of a sample, which cost 80 to 160 points each: an edge runs through the bridge, a stdcell buffer and a boost driver, six to eight logic stages one after another, and at reltol 1e-4 each stage's transition takes 10 to 15 points. The ramps and idle ticks take about 200 points.

Every run below is the density deck at +1/2 full scale and 4 MHz, one ngspice thread, with four to eight runs on the machine at once. CPU a sample is taken over the counted samples, and a run that stopped says where.

| Run | Tolerances, step limit | Points a sample | Rejected | Iterations a point | CPU a sample | Result |
|---|---|---|---|---|---|---|
| first cut, tt, 5 samples | reltol 1e-4, abstol 1e-11, vntol 1e-5, chgtol 1e-15, tick/8, trtol 7 | 2,000 | 26% | 3.5 | 20 to 30 s | as the review measured it |
| tt, 24 samples | the same | 2,001 | 27% | 3.5 | 31 s | ran through |
| ff_hot, 146 samples | the same | 1,931 | 27% | 3.5 | 34 s | ran through, density 0.75 |
| ss_cold, 146 samples | the same | | | | | stopped at sample 89 |
| tt, 24 samples | the same, trtol 20 | | | | | stopped in sample 13 |
| tt, 24 samples | reltol 1e-4, abstol 1e-10, vntol 1e-4, chgtol 1e-14 | | | | | stopped in sample 7 |
| tt, 24 samples | reltol 3e-4, the rest tight | | | | | stopped in sample 9 |
| tt, 24 samples | reltol 1e-3, the rest tight | | | | | stopped in sample 0 |
| tt, 8.6 samples | reltol 1e-3, abstol 1e-10, vntol 1e-4, chgtol 1e-14, tick/16 | 796 | 9% | 4.1 | about 11 s | ran through |
| tt, ss_cold, ff_hot, 146 samples | the same | | | | | stopped in samples 34, 9 and 0 |
| tt, 24 samples, after the common-mode trim, 1.35 pF boost capacitors and buf_8 pin drivers | signoff tolerances, tick/8, trtol 7 | 2,052 | 28% | 3.5 | 54 s of ngspice analysis time, with nine runs on eight cores | ran through |
| the same run, repeated beside one other run | the same | 2,052 | 28% | 3.5 | 39 s | ran through, the same points and iterations |
| the same circuit, tt, 24 samples, the density bench's present trtol | signoff tolerances, tick/8, trtol 3 | 2,674 | 28% | 3.3 | 61 s with ten runs on eight cores | ran through; 1.23 times the iterations at trtol 7 |
| schematic before integrator 1 was drawn (estimated wire loads), tt, 24 samples, over the whole run of 29.2 samples | signoff tolerances, tick/8, trtol 3 | 2,292 | 28% | 3.3 | 87 s, beside a sign-off run (13 runs on eight cores) | ran through; 303,820 iterations, 2,545 s |
| the same deck with integrator 1 extracted, run beside it | the same | 2,336 | 27% | 3.2 | 103 s, the same load for all but its last 7 minutes | ran through; 302,673 iterations, 3,009 s: 18% more time for the same iterations |

Integrator 1's extracted netlist adds 2,168 wiring capacitors. The solver takes about the same steps and iterations with it, and each iteration costs about 18% more (last two rows).

The present circuit has 40 more devices (6%) and takes 2.5% more points a sample than the one timed at 31 s. Its time an iteration was 5.4 ms beside eight other whole-circuit runs and 4.0 ms beside one, against about 3 ms before; it was not timed alone. The budget is missed by six to seven times.

The looser sets would meet the budget, but they stop most runs, and the stops are the ones described under Simulation. So the whole-circuit benches keep the signoff tolerances. Three attempts are recorded above: looser tolerances, a larger trtol, and a smaller step limit with loose tolerances. At trtol = 3, which the ss_cold run needed (Simulation, above), a 146-sample density run takes one and a half to two hours of CPU at 4 MHz, and eight of them cannot run in CI beside the rest, so CI does not judge the density rows. A failed Newton solve can happen wherever a large step meets a fast, high-gain edge. What turns it into a stop is ngspice's OSDI interface, which restarts the step from the failed iterate (Simulation, above). Smaller steps make failed solves rarer, and no circuit change of ours has removed them.

The power bench, with the controller's gate netlist on transistors, costs about 5,800 points and 330 s of CPU a sample, because every clock edge switches the flip-flops' clock nodes. Its run of two samples in reset and four counted took 38 minutes at 4 MHz and 40 at 1 MHz in the sign-off run.

With integrator 1 extracted, `make signoff` in a working copy took 5,448 s on 24 December 2026, with up to five ngspice runs of other work beside it in its first half hour. Its specification rows took 4,295 s: the three extracted transfer runs and the offset samples came first, the power runs started 14 minutes in and took 55 minutes, and the six common-mode runs 45 to 55 minutes. The planted faults took 1,146 s, most of it the transfer runs of the fault that LVS passes, which now runs in integrator 1's own configuration beside the modulator's.

`.ci/run` on a clean clone of the same sources, with nothing else on the machine, took 3,381 s (56 minutes) on 24 December 2026.

The sign-off run of 23 December 2026 (`make test` on a clean clone, 8 cores) took 3,586 s, just inside the 60-minute limit and twice CI's aim of 30. Its specification rows took 2,753 s, set by the power runs (38 and 40 minutes) and the six common-mode runs (29 to 33 minutes), which ran side by side; the planted faults took 410 s. Its last ten minutes ran beside four crossing runs.

## Integrator 1 drawn

Integrator 1 is drawn by Magic Tcl scripts under layout/, one a block and one that places them (`make layout`). The capacitor array is 8 x 4 units of 150 fF in a ring of dummies: Cs1 takes the two middle columns and Cf1 the rest, with p and n in a checkerboard, so each capacitor's centroid is the array's centre. The comparator's input pair is interdigitated between dummies, and the steered source's source and sink fingers sit side by side. The estimated wire loads are gone from design/integrator1.spice: every deck that holds integrator 1 now simulates its extracted netlist.

**First extraction broke transfer_error.** The first drawn integrator 1 passed DRC and LVS, but on its extracted netlist the transfer bench read 3.04 mV at tt, 4.57 mV at ff_hot and 7.75 mV at ss_cold (schematic: 0.07 to 0.23 mV), with 4 fine time-outs at tt and 16 of 16 at ss_cold. Both loop delays doubled at tt (coarse 2.8 to 5.3 ns, fine 2.9 to 7.0 ns). The ramp control was drawn as one 58 um row of minimum gates, so its nets carry 7 to 22 fF of wiring (x1 17 fF, ramp 22 fF) against a few fF of gate load, and the comparator's inner nodes gained 9 to 12 fF each (decide, tia, pre_n, pre_p). The kick also shrank: the array couples 0.91 fF from d1 to sumn and from d1b to sump, against the 1.45 fF between the kick capacitors.

**Comparator drawn tighter.** The comparator's output stage moved under its PMOS row and decide reaches the output inverter on Metal1. decide and tia now carry 3.1 fF each, and the time-outs are gone. At tt the coarse loop takes 2.8 to 3.7 ns and the fine loop 4.0 to 4.2 ns. transfer_error read 3.22 mV at tt, 3.21 mV at ss_cold and 3.66 mV at ff_hot (`signoff sim signoff/integrator1.toml transfer`, one corner at a time, 24 December 2026).

**The transfer bench read part of the transfer as its start.** The bench resets Cf1 before every transfer and subtracts x read at tick 8.9. The reset ended at 8.5, on the same edge that moves Cs1's bottom plates from the input to the reference. On the extracted netlist that step couples into the outputs and summing nodes through the array's wiring, so x moved 1.1 mV (0.25 V step) to 2.3 mV (1 V step) between ticks 8.4 and 8.9 at tt, against 0.07 mV with the wiring capacitors left out. That part of the transfer was subtracted as if it were the start, and the error grew with the step. In the modulator Cf1 is reset only after RST_N, and nothing but the reference moves at 8.5. The bench's reset now ends at 7.5 and the start is read at 8.4. On the extracted netlist transfer_error reads 1.83 mV at tt, 2.19 mV at ss_cold and 2.09 mV at ff_hot, with no time-out (runs of the transfer deck as signoff writes it, 24 December 2026). The schematic, which has no wire loads now, reads 0.21 mV at tt, 0.12 mV at ss_cold and 0.07 mV at ff_hot on the same bench (`signoff sim signoff/integrator1.toml transfer --schematic`, 24 December 2026). The cause was found on copies of the extracted netlist with groups of wiring capacitors removed, run only to find it: without the summing nodes' couplings to the array's other nets the step-dependent part went, and without any wiring the error was 0.38 mV.

**What is left.** The extracted transfer still has a direction-signed part of 1.2 mV at tt and 1.5 mV at ff_hot that leaves the output short of its step, against 0.35 mV the other way with no wiring capacitance. At ss_cold the error still grows with the step, from 0.4 to 2.2 mV. Neither is traced yet. The last of the 16 transfers reads 0.5 to 0.7 mV more than the others at tt and ff_hot and sets the figure there. It is the only one whose input does not change at the next sample, and x is read after the input switches close at tick 1, so the next input's step through the array's wiring may reach the reading, as it would reach integrator 2 in the modulator; this was not checked.

**The modulator on the extracted integrator 1.** Every deck that holds integrator 1 now simulates its extracted netlist, and integrator 2 uses the drawn comparator, ramp control, steered source and common-mode feedback as extracted too. Most rows moved little (README, Results). Three did not, and each was mended:

- common_mode_integrator1 read 10.37 mV at ff_hot, 4 MHz (7.48 mV at tt), against 1.12 mV at worst on the schematic. The common-mode bench, run with integrator 1's output and summing-node common mode and cmc printed at five points of every sample (tt and ff_hot at 4 MHz, extracted, and tt on the schematic, 24 December 2026), showed a settled offset, not a slow recovery: the extracted outputs settled 7.5 mV (tt) and 10.3 mV (ff_hot) below vcm by sample 15, the schematic's within 0.7 mV. The islands' wiring changes each sample's common-mode charge (the transfer gate's fall drops the outputs by 30 mV instead of 68 mV, and the summing-node tie gives back 15 mV instead of 45 mV), and the feedback has no gain beyond its sense capacitors: the common mode settles where cmc and cmcp have moved far enough from vbn and vbp to balance that charge. Two of each coarse half's four fingers now sit on the trim gates, which halves the offset for a given charge. On the extracted netlist the row reads 1.45 to 5.99 mV (ff_hot, 4 MHz) over the corners and rates, integrator 2 1.23 to 3.47 mV, and transfer_error 1.84 mV at tt and 2.20 mV at ss_cold (`signoff sim`, 24 December 2026).
- common_mode_start: the bench's kick steps, calibrated on the schematic for +100 mV, lifted the extracted outputs by 87.9 mV (integrator 1) and 90.8 mV (integrator 2) at tt, so the start missed its 5 mV window at every corner. The drawn outputs carry about 12% more capacitance, and with the second trim finger the feedback takes back more of the step before the ramp starts. At kick steps of 1.25 and 0.69 V the worst error was 6.68 mV (integrator 2 at ss_cold, 4 MHz); the steps were then scaled from that run's lifts to 1.28 and 0.72 V, whose figures come from the sign-off run and were not run beforehand.
- comparator_loop_stability: the stability bench checked its open-loop copy of the comparator, a hand-written schematic, against the design's comparator, now extracted, and the check voided every run. The bench is now a command (benches/stability.tcl) that writes the copy from the netlist under test, schematic or extracted, with only xmtia's gate moved to the break, and runs the deck with it. On the extracted comparator the worst margin is 64.3 degrees at ss_cold, 1 MHz (78.4 at tt, 95.5 at ff_hot), against 67.0 at tt on the schematic (`signoff sim signoff/arkramp.toml stability`, each corner, and with --schematic at tt, 24 December 2026). The wiring on the comparator's inner nodes lowers the loop's unity-gain frequency (74 against 101 MHz at tt, 4 MHz), which adds margin.
