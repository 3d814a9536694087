Design review
=============

The plan was read before any design work by reviewers who had no part in it, each with a concrete failing case worked by hand. The plan was fixed for every finding and no requirement was eased. A second reading of the plan and the specification added case C1. The first transistor cut was then reviewed by running its benches from a clean clone and reading its waveforms, which added F1 to F9. This table keeps each case, the fix, and the run or test that covers it. Figures are from the schematic, and a run named here is one bench at the corner given, outside CI unless the row says CI.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The output floats at the start of a transfer, so the ramp must supply about 2.2 times the charge that the output step suggests; a 1 V step needed 65 ns against a 55 ns coarse window.
     - serious
     - Ramps sized from the charge at wcs capacitors (8 uA coarse); two alternating Cs2 pairs let both integrators transfer from tick 9, so the ramp window is 164 ns at 4 MHz.
     - transfer bench (CI, every corner): at tt the 1 V step ends its coarse ramp 52 ns after the ramp starts and its fine ramp 58 ns later, with no coarse or fine time-out in 16 transfers. ss_cold and ff_hot run in CI.
   * - R2
     - With 4 ns of comparator delay the coarse overshoot took 84 ns to take back at 0.3 uA, and the fine overshoot alone was 2.2 mV.
     - serious
     - Comparator delay of 3 ns or less, and both budget conditions held at every corner.
     - transfer bench in CI at every corner, which logs both loop delays from the summing-node crossing to the dump gate: worst coarse 2.8, 3.2 and 2.7 ns, worst fine 2.9, 4.2 and 3.2 ns at tt, ss_cold and ff_hot (sign-off run of 23 December 2026). The fine delay misses 3 ns at ss_cold and ff_hot; the overshoot cancellation of F4 holds transfer_error there, and no coarse or fine time-out occurs.
   * - R3
     - The comparator senses the summing node through the switch resistance, so after the coarse reversal the node moves back across zero and a second crossing is taken falsely; a coarse time-out could force a fine ramp away from a crossing that never came.
     - serious
     - The ramp control pauses both branches on the dump at the first change and at the coarse time-out, then latches the direction again from the comparator. Summing path at most 2 kOhm.
     - Run: transfer bench at tt with both summing-node switches at half width (2.5 um). No fine time-out (a fine ramp the wrong way would end in one), 2.08 mV worst error against 2.13 mV at full width.
   * - R4
     - At ss, 1.08 V, -40 C a transmission gate near mid-rail is in weak inversion (about 100 kOhm), and long-channel switches leak when hot.
     - serious
     - Short-channel NMOS switches with gates boosted to VDD above the source; one bootstrap for each input, one boosted driver per phase group; plain PMOS and NMOS on the references.
     - switch_resistance rows (CI, every corner), sweeping 0.3 to 0.8 V. At ss_cold: summing path 1737 Ohm (limit 2000), input 4422, bottom plate 4612 (limit 5000), adder 3605 (limit 4000). At ff, 1.08 V, 125 C (one run): 973, 3775, 2116, 1695 Ohm.
   * - R5
     - The reset switch across each Cf leaks at ff_hot; at 1 MHz a loss of 0.02 to 0.07 of the state per sample moves the NTF zeros out of band.
     - serious
     - Reset through a T-switch whose middle node sits at vcm, so each off device sees at most the output swing. Budget 0.006 of the state per sample at 1 MHz and 125 C.
     - hold_droop row (CI, every corner, 1 MHz): 0.0013 a sample at ff_hot and 0.00056 at tt. The model does not exist yet, so the sndr row at ff_hot with this droop is not run.
   * - R6
     - Integrator 2's fine overshoot takes its sign from x1, not from v, so it is noise at its input: 32 to 55 uV in band against 44 uV for 72 dB.
     - serious
     - Integrator 2 runs 3 uA and 0.15 uA, with its own 1.5 mV overshoot line; the model signs it by the direction taken.
     - Not run yet: needs the model and the sndr bench.
   * - R7
     - The transfer bench compared each step with the ideal step, so the previous residual carried into the next and doubled the reading when directions alternate.
     - moderate
     - Each transfer starts from reset with its loads preset through their tracking switches, and its end value is compared with (Cs1/Cf1)(u - v VREF) from the simulated netlist's capacitors.
     - Script test tests/figures_test.tcl: a planted known error set, a doubled ratio and swapped decisions, and an unequal pair in both orders (CI).
   * - R8
     - A common-mode bench of one integrator alone misses its real loads, which halve the correction per sample.
     - moderate
     - The common-mode bench runs the whole circuit for 24 samples from a 100 mV start on both integrators.
     - common_mode rows (CI, every corner, both rates).
   * - R9
     - An open-loop replay of the bitstream integrates every per-sample difference between model and transistors.
     - moderate
     - The agreement bench starts the model from the transistors' x1 at every sample.
     - Not built yet: the model and the agreement bench.
   * - R10
     - A short-channel StrongARM pair has a high threshold at ss_cold, so it decides too slowly near vcm.
     - moderate
     - StrongARM input pair of L = 0.5 um.
     - quantizer bench (CI, every corner, project rows): +-0.2 mV at the adder decided right in 0.47 to 1.42 ns, against half a tick (3.9 ns) at 4 MHz.
   * - R11
     - The plan's cost per whole-circuit sample was not measured.
     - moderate
     - A timed 4-sample whole-circuit run comes first; long benches set their time limit to twice the measured time.
     - Timed run at tt: about 29 s of CPU a sample alone (design notes, timed run), more than twice the plan's estimate. With eight to twelve runs at once a 146-sample density run took about 110 minutes at 4 MHz, and CI's two hours cannot hold the density, power and common-mode runs together (about 26 core-hours): CI stops the density and power runs at 15 minutes and lists their rows as pending, and make long runs them in full.
   * - R12
     - The CMFB set a fine sink that MODE does not scale.
     - minor
     - The fine pair and one finger of each coarse half are the trim. Their gates sit at the MODE-scaled references vbn and vbp when the common mode is right, so the trim scales with MODE, and MODE changes only in reset.
     - common_mode rows at 1 and 4 MHz (CI).
   * - C1
     - The model takes one gain, offset and overshoot per direction, so a transfer error that grows with step size (2 mV more above 0.7 V) would add a third harmonic near 0.11 mV rms while the sndr row still read about 75 dB.
     - serious
     - The sndr bench is to take integrator 1's error against step size, direction and starting x1 from block runs at the same corner and rate, not a single gain and overshoot.
     - Not built yet. The transfer bench already prints the error of each of its 16 steps (step_k_error_mv); the sndr bench that would use it is on the pending list with this rule.
   * - F1
     - At ss_cold the bias rested near zero current for about 650 ns after power-up, so the comparators were dead and the first transfers ramped the wrong way (transfer_error 220.7 mV).
     - serious
     - A kick device from vdd into vbnc, gated by the IBIAS pin, that is off once the bias runs. Benches that start from power-up count nothing before 1 us.
     - startup row (CI, every corner, both rates): every bias current, read at its load, within 2% in 257 to 386 ns; the kick carries 0.5 fA to 8 pA once running; the IBIAS pin peaks at 0.48 to 0.97 V (project row, at most 1.65 V). The transfer bench counts from 1.01 us.
   * - F2
     - The whole circuit cost 20 to 30 s of CPU a sample, so the density runs could not fit CI.
     - serious
     - Tolerances per bench, the discontinuity of F3 and fewer edges, against a budget of 6 s a sample.
     - Not met: 31 s a sample at tt with the signoff tolerances, and `make test` takes 60 minutes against CI's aim of 30. Every looser set tried stops most long runs (design notes, timed run, with three recorded attempts). CI does not judge the density rows, which stay pending.
   * - F3
     - The whole circuit stopped with 'timestep too small at vcm' while both comparators idled at their threshold.
     - serious
     - The comparators' outputs are held while their stage is idle (an enable on the transfer phase), so they no longer rest at mid-rail.
     - The one-minute reproduction (tt, reltol 1e-3) runs past its stop. The stops that remain come from one diverged Newton iteration that leaves every later attempt at nan (design notes, simulation); on the present circuit the ss_cold density run at +1/2 full scale stopped in its first sample at trtol 7 and ran through at trtol 3 (0.75), outside CI, and the density bench now sets trtol 3.
   * - F4
     - At ss_cold the fine overshoot followed the ramp direction and reached 3.9 mV.
     - serious
     - The first direction kicks integrator 1's summing nodes by about 1.5 mV toward the fine crossing through MIM capacitors, so the comparator trips early by the overshoot. The fine current stays 0.3 uA.
     - transfer_error (CI, every corner), with the coarse and fine time-outs held at zero as project rows and both loop delays printed. The fine-loop delay is 4.2 ns at ss_cold, over the plan's 3 ns; the cancellation, not the delay, holds the row.
   * - F5
     - The 40-sample power run with the gate-level controller would take about four hours.
     - moderate
     - Two samples in reset, then four counted at input 0, with the gate netlist on transistors.
     - power_4mhz and power_1mhz (CI, tt): 0.408 and 0.193 mW in the sign-off run of 23 December 2026, against 0.6 and 0.35.
   * - F6
     - No row showed the stability of the comparators' transimpedance loops.
     - moderate
     - A bench that measures each loop by double injection on a device-for-device copy of the comparator, checked against the design's own comparator.
     - comparator_loop_stability (CI, every corner, both rates): worst 54 degrees at ss_cold.
   * - F7
     - The common-mode bench did not start from the disturbance it meant to apply, and the boosted reset, transfer and tracking groups were never off before they first turned on.
     - moderate
     - RST_N opens every switch, and the controller spends one sample resetting the integrators after its release. The bench ramps the supply with RST_N low and lifts both outputs of each integrator by 100 mV through MIM coupling capacitors just before the first ramp.
     - The controller's self-checking bench checks the reset sample tick by tick (CI). The common-mode bench prints the common mode after the reset sample and at the first ramp, and the lowest boost in each group's first on phase, with project rows: the start is within 3.9 mV of +100 mV and the lowest first boost 0.93 VDD at every corner and rate (CI).
   * - F8
     - The fall of the boosted transfer gate dropped both integrators' islands by about 190 mV in common mode, so the comparators idled far below vcm.
     - serious
     - The summing nodes are tied to vcm while integrator 1 samples. The comparators are held while idle (F3).
     - The common-mode bench prints both integrators' summing-node and output common mode in hold and at each ramp start, with a project row on the summing-node common mode at each ramp. With the real disturbance of F7 the first feedback, on the fine sink alone, corrected only about a fifteenth of the error a sample. Both coarse halves and the fine pair now carry trim (design notes, integrators between transfers), and common_mode_integrator1 and 2 are met at every corner and both rates (CI).
   * - F9
     - The offset and noise benches reached their operating points only through ngspice's transient fallback.
     - moderate
     - Every node of each frozen phase has a DC path through the circuit's own switches or a 10 MOhm bench resistor, and the benches print the node voltages that the estimate rests on.
     - ktc_noise and comparator_offset (CI).
