Design review
=============

The plan was read before any design work by reviewers who had no part in it, each with a concrete failing case worked by hand. The plan was fixed for every finding and no requirement was eased. A second reading of the plan and the specification added case C1. This table keeps each case, the fix, and the run or test that covers it. Figures are from the schematic, and a run named here is one bench at the corner given, outside CI unless the row says CI.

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
     - transfer bench in CI at the corners. The comparator's own bench gives 2.5 to 3.2 ns at the fine slope and 2.5 to 4.0 ns at the coarse slope over the corners and input common modes; the logged ramp times at the corners are not read yet.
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
     - Not run yet as a quantizer bench at ss_cold; the density rows at ss_cold exercise it.
   * - R11
     - The plan's cost per whole-circuit sample was not measured.
     - moderate
     - A timed 4-sample whole-circuit run comes first; long benches set their time limit to twice the measured time.
     - Timed run at tt: about 29 s of CPU a sample alone (design notes, timed run), more than twice the plan's estimate. With eight to twelve runs at once a 146-sample density run took about 110 minutes at 4 MHz, and CI's two hours cannot hold the density, power and common-mode runs together (about 26 core-hours): CI stops the density and power runs at 15 minutes and lists their rows as pending, and make long runs them in full.
   * - R12
     - The CMFB set a fine sink that MODE does not scale.
     - minor
     - The whole fine sink is the trim, its gate sits at the MODE-scaled reference vbn when the common mode is right, and MODE changes only in reset.
     - common_mode rows at 1 and 4 MHz (CI).
   * - C1
     - The model takes one gain, offset and overshoot per direction, so a transfer error that grows with step size (2 mV more above 0.7 V) would add a third harmonic near 0.11 mV rms while the sndr row still read about 75 dB.
     - serious
     - The sndr bench is to take integrator 1's error against step size, direction and starting x1 from block runs at the same corner and rate, not a single gain and overshoot.
     - Not built yet. The transfer bench already prints the error of each of its 16 steps (step_k_error_mv); the sndr bench that would use it is on the pending list with this rule.
