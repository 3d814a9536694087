# Arkramp

Arkramp is a second-order, 1-bit, discrete-time delta-sigma modulator for IHP SG13G2 with no op-amp. It converts an accelerometer's output into a bitstream at 1 MHz or 4 MHz with an OSR of 128, from 1.08 to 1.32 V and -40 to 125 C, against a 0.5 V differential reference. Both integrators are comparator-based switched-capacitor (CBSC) stages: a zero-crossing comparator picks the ramp direction, a coarse ramp runs to the first crossing, and a fine ramp runs back to the second. The loop is feed-forward with NTF (1 - z^-1)^2, k1 = 1/3, k2 = 1/2, and a StrongARM quantizer on a passive adder with weights 1 : 6 : 6.

Every block is hand-written SPICE on sg13_lv and cap_cmim, and the phase controller is SystemVerilog. Nothing is drawn yet, so every figure below is from the schematic. The model, the layout of integrator 1 and the controller's flow are not built.

## Block diagram

```
                  +------------------- integrator 1 ------------------+
 INP,INN --+--->  | Cs1 --+-- Cf1 --+---------------------------------|--+--> x1
           |      |       |         |                                 |  |
 VREFP,N --|--->  | ref   sum1      out1 <-- steered source <-- ramp  |  |
           |      | switch  |          (coarse, fine, dump)  control  |  |
           |      |         +--> comparator --------------------^     |  |
           |      |         CMFB (switched capacitor, trims fine pair)|  |
           |      +---------------------------------------------------+  |
           |      +------------------- integrator 2 ------------------+  |
           |      | Cs2a/Cs2b (alternate) -- Cf2, comparator, ramp    | <+
           |      | control, steered source, CMFB                     |--+--> x2
           |      +---------------------------------------------------+  |
           |                                                             |
           +----> Cqu ----+                                              |
                  Cq1 <---|---------------------------------------- x1   |
                  Cq2 <---|---------------------------------------- x2 <-+
                          +--> adder (1 : 6 : 6) --> StrongARM --> dec
                                                                     |
 CLK, RST_N, MODE --> phase controller (32 ticks a sample) <---------+
                        |  |                                 --> BIT, STROBE
                        |  +--> stdcell drivers --> boosted gates of every switch
                        +-----> ref_hi / ref_lo (the DAC) on integrator 1
 IBIAS --> cascode bias mirror with start-up kick --> comparator tails, ramp currents
```

Each sample, Cs1 samples the input while integrator 2's idle Cs2 pair holds x1 from the last transfer. Both integrators then transfer at the same time: Cs1 moves to the reference that the last decision picked, the active Cs2 pair moves x1 into integrator 2, and each stage's comparator, ramp control and steered source ramp its output until the summing node crosses zero. The adder shares Cqu, Cq1 and Cq2 onto the StrongARM, which fires at tick 7.

## Results

Every figure is from the schematic, taken in the sign-off run of 23 December 2026 (`make test` on a clean clone), at tt, ss_cold and ff_hot unless the row says tt. The worst value over the corners and rates is given with where it fell.

| Specification row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| sndr | at least 72 dB | not built (model) | | open |
| model_agreement | at most 4 mV | not built (model) | | open |
| transfer_error | at most 3 mV | 0.23 mV | tt, 4 MHz (0.07 to 0.23 over the corners) | met |
| comparator_offset | sigma at most 5 mV | 4.15 mV | tt, 4 MHz, 30 samples | met |
| ktc_noise | at most 30 uV | 19.3 uV | ff_hot, 125 C | met |
| density_high_4mhz, density_low_4mhz | 0.73 to 0.77, 0.23 to 0.27 | 0.75 and 0.25 at every corner, outside CI | make long, 24 December 2026 (ss_cold at +1/2 full scale from the deck at trtol 3) | open: not judged in CI |
| density_high_1mhz, density_low_1mhz | as at 4 MHz, tt only | 0.75 and 0.25, outside CI | make long, 24 December 2026 | open: not judged in CI |
| power_4mhz | at most 0.6 mW | 0.408 mW | tt | met |
| power_1mhz | at most 0.35 mW | 0.193 mW | tt | met |
| common_mode_integrator1 | at most 10 mV | 1.12 mV | ss_cold, 4 MHz | met |
| common_mode_integrator2 | at most 10 mV | 5.44 mV | ff_hot, 1 MHz | met |
| startup | at most 1 us | 388 ns | ss_cold, 1 MHz | met |
| comparator_loop_stability | at least 45 degrees | 54.2 degrees | ss_cold, 4 MHz | met |
| logic_bench, logic_reset | 0 failed checks | 0, 0 | RTL | met |
| flow_violations, setup and hold slacks | | not built (controller flow) | | open |

| Project row | Limit | Worst | Where |
|---|---|---|---|
| hold_droop | at most 0.006 | 0.0014 | ff_hot, 1 MHz |
| ron_summing_path, ron_input, ron_bottom, ron_adder | 2, 5, 5, 4 kOhm | 1.61, 4.44, 3.87, 3.03 kOhm | ss_cold |
| driver_stress | at most 1.65 V | 1.37 V | ff_hot |
| startup_ibias_peak | at most 1.65 V | 0.97 V | ss_cold |
| quantizer_decision_errors, quantizer_decision_time | 0, at most 3.9 ns | 0, 1.42 ns | ss_cold |
| transfer_coarse_timeouts, transfer_fine_timeouts | 0 | 0, 0 | every corner |
| common_mode_start | within 5 mV of +100 mV | 3.9 mV | ff_hot, 1 MHz |
| boost_first_phase | at least 0.8 VDD | 0.93 VDD | ff_hot |
| summing_common_mode_at_ramp | at most 100 mV | 88 mV | ff_hot, 1 MHz |

Every project row is met, and both planted faults (a miswired Cf1 unit, a late coarse time-out) were caught. Integrator 1's own row, transfer_error as drawn, waits for its layout. The crossings (doc/crossings.md) add four corners outside CI.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | input around VCM, full scale 0.5 V differential |
| VREFP, VREFN | analog in | VCM + 0.25 V and VCM - 0.25 V, from the bench |
| VCM | analog in | 0.55 V |
| IBIAS | analog in | 5 uA into the pin |
| CLK | digital in | 32 times the sample rate (128 or 32 MHz) |
| RST_N | digital in | asynchronous reset, active low; one reset sample follows its release |
| MODE | digital in | 1 for 4 MHz, 0 for 1 MHz; changed only in reset |
| BIT | digital out | bitstream |
| STROBE | digital out | high for tick 8 of each sample; BIT is valid at its falling edge |

## Files

| Path | Contents |
|---|---|
| design/ | one block a file: integrator1, integrator2, zero_crossing_comparator, ramp_control, steered_source, common_mode_feedback, switch_drivers, quantizer, bias_mirror, and the top, arkramp.spice |
| rtl/phase_controller.sv | 32-tick schedule, reset sample, Cs2 pair select, coarse and fine time-outs, decision register |
| design/phase_controller_cosim.spice | the controller's RTL in ngspice through d_cosim and Icarus |
| scripts/ | synthesis on sg13g2_stdcell, the gate netlist's SPICE writer, the transfer and logic figures |
| benches/ | ngspice decks, one a figure group; benches/long.toml runs the whole-circuit benches without CI's time limits, benches/crossings.toml adds the crossing corners |
| signoff/ | the sign-off configurations, the specification's locked rows (copied unchanged) and the open items |
| tests/ | controller benches, tests of the figure scripts, planted faults |
| doc/ | design notes (failures met, timed runs), the design review and the crossings record |

## Building and testing

The project needs the machine's tools as installed: ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Yosys, tclsh, make, the IHP SG13G2 kit under PDK_ROOT (sg13g2_stdcell included), and the sign-off command `signoff`, which judges every figure. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the list in signoff/pending.

    make          # whole modulator at typical, 4 MHz, +1/2 full scale: prints progress and the density
    make test     # what CI runs: controller benches, script tests, then signoff run on signoff/*.toml
    make long     # density at every corner and rate of its rows, without CI's time limits: hours
    make crossings  # each block's shortest bench at four crossing corners, outside CI (doc/crossings.md)

`make` takes one and a half to two hours of CPU on one core at 4 MHz (the design notes' timed run) and prints its progress every 16 samples. `make test` took 60 minutes (3,586 s) on 8 cores in the sign-off run above, its last ten minutes beside four crossing runs. CI (`.ci/run`) installs make and tcl where they are missing, runs `make test` and prints signoff/pending.

## Open items

signoff/pending lists every row that is missed or not built yet, with its figure and reason. CI prints it at the end of each run.
