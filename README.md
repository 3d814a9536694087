# Arkramp

Arkramp is a second-order, 1-bit, discrete-time delta-sigma modulator for IHP SG13G2 with no op-amp. It converts an accelerometer's output into a bitstream at 1 MHz or 4 MHz with an OSR of 128, from 1.08 to 1.32 V and -40 to 125 C, against a 0.5 V differential reference. Both integrators are comparator-based switched-capacitor (CBSC) stages: a zero-crossing comparator picks the ramp direction, a coarse ramp runs to the first crossing, and a fine ramp runs back to the second. The loop is feed-forward with NTF (1 - z^-1)^2, k1 = 1/3, k2 = 1/2, and a StrongARM quantizer on a passive adder with weights 1 : 6 : 6.

Every block is hand-written SPICE on sg13_lv and cap_cmim, and the phase controller is SystemVerilog. Integrator 1 is drawn in Magic and extracted, and every bench that holds it simulates its extracted netlist; the other blocks are schematics. The model and the controller's flow are not built.

## Block diagram

```
                  +------------ integrator 1 (drawn, extracted) ------+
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

## Integrator 1 as drawn

![Integrator 1](doc/integrator1_layout.png)

Integrator 1 is 164.5 by 197.5 um. The capacitor array sits on top: Cs1 and Cf1 as 150 fF units in one common-centroid array with a ring of dummies, both sides drawn alike, with the Cvcm and reference decoupling capacitors beside it. The comparator (input pair interdigitated between dummies), the ramp control, the steered source (source and sink fingers side by side) and the two common-mode feedback halves sit under it. signoff/integrator1.toml signs it off alone: DRC in the kit's KLayout deck, LVS in Magic and netgen, capacitance extraction, and transfer_error on the extracted netlist at every corner.

| Figure | Value | Run |
|---|---|---|
| integrator1.area_um2 | 32,489 um2 | signoff run signoff/integrator1.toml, 24 December 2026 |
| integrator1.wiring_fF | 1,250 fF, all wiring of the cell; from a summing node to its output 9.6 fF a side, against 1.8 pF of Cf1 | the same |
| transfer_error, extracted | 1.83 mV tt, 2.19 mV ss_cold, 2.09 mV ff_hot (limit 3 mV), with the decision alternating every sample; at ss_cold the error also depends on the previous decision, which this bench does not exercise | the same |

## Results

Two runs give the figures. The schematic column is the sign-off run of 23 December 2026 (`make test` on a clean clone), with integrator 1 as a schematic with estimated wire loads. The extracted column is `make signoff` in a working copy on 24 December 2026, with integrator 1 as its extracted layout in every deck that holds it; the other blocks are schematics in both. The rows named under the tables were run again after the steered source's second trim finger; the rest of the extracted column is from before it. Corners are tt, ss_cold and ff_hot unless the row says tt, and the worst value over the corners and rates is given with where it fell.

| Specification row | Limit | Schematic | Extracted integrator 1 | Where (extracted) | Status |
|---|---|---|---|---|---|
| sndr | at least 72 dB | not built (model) | | | open |
| model_agreement | at most 4 mV | not built (model) | | | open |
| transfer_error | at most 3 mV | 0.23 mV | 2.19 mV (1.83 to 2.19) | ss_cold, 4 MHz, with the decision alternating every sample; at ss_cold the error also depends on the previous decision, which this bench does not exercise | met |
| comparator_offset | sigma at most 5 mV | 4.15 mV | 3.57 mV | tt, 4 MHz, 30 samples | met |
| ktc_noise | at most 30 uV | 19.3 uV | 19.0 uV | ff_hot, 125 C | met |
| density_high_4mhz, density_low_4mhz | 0.73 to 0.77, 0.23 to 0.27 | 0.75 and 0.25 at every corner, outside CI (make long, 24 December 2026) | not run | | open: not judged in CI |
| density_high_1mhz, density_low_1mhz | as at 4 MHz, tt only | 0.75 and 0.25, outside CI (make long, 24 December 2026) | not run | | open: not judged in CI |
| power_4mhz | at most 0.6 mW | 0.408 mW | 0.411 mW | tt | met |
| power_1mhz | at most 0.35 mW | 0.193 mW | 0.193 mW | tt | met |
| common_mode_integrator1 | at most 10 mV | 1.12 mV | 5.99 mV (10.37 mV with one trim finger) | ff_hot, 4 MHz | met |
| common_mode_integrator2 | at most 10 mV | 5.44 mV | 3.47 mV | ff_hot, 1 MHz | met |
| startup | at most 1 us | 388 ns | 416 ns | ss_cold, 1 MHz | met |
| comparator_loop_stability | at least 45 degrees | 54.2 degrees | 64.3 degrees | ss_cold, 1 MHz | met |
| logic_bench, logic_reset | 0 failed checks | 0, 0 | 0, 0 | RTL | met |
| flow_violations, setup and hold slacks | | not built (controller flow) | | | open |

| Project row | Limit | Schematic | Extracted integrator 1 | Where (extracted) |
|---|---|---|---|---|
| hold_droop | at most 0.006 | 0.0014 | 0.0010 | ff_hot, 1 MHz |
| ron_summing_path, ron_input, ron_bottom, ron_adder | 2, 5, 5, 4 kOhm | 1.61, 4.44, 3.87, 3.03 kOhm | 1.61, 4.44, 3.87, 3.03 kOhm | ss_cold |
| driver_stress | at most 1.65 V | 1.37 V | 1.37 V | ff_hot |
| startup_ibias_peak | at most 1.65 V | 0.97 V | 0.97 V | ss_cold, VDD and IBIAS ramped together in 100 ns |
| quantizer_decision_errors, quantizer_decision_time | 0, at most 3.9 ns | 0, 1.42 ns | 0, 1.42 ns | ss_cold |
| transfer_coarse_timeouts, transfer_fine_timeouts | 0 | 0, 0 | 0, 0 | every corner |
| common_mode_start | within 5 mV of +100 mV | 3.9 mV | 6.68 mV before the bench's kick steps were rescaled to 1.28 and 0.72 V; the rescaled figure is in the sign-off run's table, not here | ss_cold, 4 MHz |
| boost_first_phase | at least 0.8 VDD | 0.93 VDD | 0.89 VDD | ff_hot, 1 MHz |
| summing_common_mode_at_ramp | at most 100 mV | 88 mV | 66 mV | ff_hot, 1 MHz |

Three rows moved with extraction and were mended (design notes, Integrator 1 drawn): common_mode_integrator1, by a second trim finger in each coarse half of the steered source; common_mode_start, by kick steps rescaled for the drawn outputs; and comparator_loop_stability, whose bench now copies its open-loop comparator from the netlist under test. Their extracted figures come from `signoff sim signoff/arkramp.toml` runs of 24 December 2026 (common_mode at every corner and rate with kick steps of 1.25 and 0.69 V, stability at each corner); transfer_error with the second trim finger read 1.84 mV at tt and 2.20 mV at ss_cold in the same way. The transfer bench now reads each transfer's start before the reference step, so its schematic figure on the present bench is 0.07 to 0.21 mV (design notes). The crossings (doc/crossings.md) add four corners outside CI, on the schematic.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | input around VCM, full scale 0.5 V differential; driven through at most 1 kOhm with about 1 pF at the pin, as in every bench that samples them. A sensor of higher output resistance needs a buffer, because Cs1 does not settle in its sampling phase otherwise |
| VREFP, VREFN | analog in | VCM + 0.25 V and VCM - 0.25 V, from the bench |
| VCM | analog in | 0.55 V |
| IBIAS | analog in | 5 uA into the pin, from a source whose output cannot rise above 1.32 V (for example a current mirror on a 1.08 to 1.32 V supply). A source of higher compliance drives the pin above 1.65 V when VDD ramps slowly or comes up after IBIAS |
| CLK | digital in | 32 times the sample rate (128 or 32 MHz) |
| RST_N | digital in | asynchronous reset, active low; one reset sample follows its release |
| MODE | digital in | 1 for 4 MHz, 0 for 1 MHz; changed only in reset |
| BIT | digital out | bitstream |
| STROBE | digital out | high for tick 8 of each sample; BIT is valid at its falling edge |

## Files

| Path | Contents |
|---|---|
| design/ | one block a file: integrator1, integrator2, zero_crossing_comparator, ramp_control, steered_source, common_mode_feedback, switch_drivers, quantizer, bias_mirror, and the top, arkramp.spice |
| layout/ | Magic Tcl for integrator 1: the capacitor array with its switches, the comparator, the ramp control, the steered source, the common-mode feedback, and integrator1.tcl, which places and joins them |
| rtl/phase_controller.sv | 32-tick schedule, reset sample, Cs2 pair select, coarse and fine time-outs, decision register |
| design/phase_controller_cosim.spice | the controller's RTL in ngspice through d_cosim and Icarus |
| scripts/ | synthesis on sg13g2_stdcell, the gate netlist's SPICE writer, the transfer and logic figures, the stability bench's open-loop comparator, the layout picture (KLayout) |
| benches/ | ngspice decks, one a figure group (the stability deck runs through benches/stability.tcl, which writes its open-loop comparator from the netlist under test); benches/long.toml runs the whole-circuit benches without CI's time limits, benches/crossings.toml adds the crossing corners |
| signoff/ | the sign-off configurations, the specification's locked rows (copied unchanged) and the open items |
| tests/ | controller benches, tests of the figure scripts, planted faults |
| doc/ | design notes (failures met, timed runs), the design review, the crossings record and integrator 1's layout picture |

## Building and testing

The project needs the machine's tools as installed: ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Yosys, Magic, KLayout, netgen, tclsh, make, the IHP SG13G2 kit under PDK_ROOT (sg13g2_stdcell included), and the sign-off command `signoff`, which judges every figure and runs DRC, LVS and extraction on the drawn cells. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the list in signoff/pending.

    make          # whole modulator at typical, 4 MHz, +1/2 full scale: prints progress and the density
    make layout   # integrator 1 and its blocks as GDS under build/layout (Magic, seconds)
    make layout-picture  # doc/integrator1_layout.png from that GDS (KLayout)
    make test     # what CI runs: layout, controller benches, script tests, then signoff run on both configurations
    make long     # density at every corner and rate of its rows, without CI's time limits: hours
    make crossings  # each block's shortest bench at four crossing corners, outside CI (doc/crossings.md)

`make` takes one and a half to two hours of CPU on one core at 4 MHz (the design notes' timed run) and prints its progress every 16 samples. With the schematic integrator 1, `make test` took 60 minutes (3,586 s) on 8 cores (sign-off run of 23 December 2026). With the extracted integrator 1, `.ci/run` on a clean clone took 56 minutes (3,381 s) on 8 cores on 24 December 2026, nothing else running; the whole-circuit runs cost about 18% more an iteration (design notes, timed run), and the power runs, which start after the transfer and offset runs, set its length. `make signoff` runs signoff/arkramp.toml and, beside it, signoff/integrator1.toml. CI (`.ci/run`) installs make and tcl where they are missing, checks for the machine's tools, runs `make test` and prints signoff/pending.

The planted faults: a late coarse time-out in the controller (caught by logic_bench), a Cf1 unit miswired in integrator 1's schematic alone (caught by LVS), one column's top-plate trunk left off the summing-node bus in the layout script (LVS), and a Cf1 unit left open in the schematic and the layout alike, which LVS passes (caught by transfer_error on the extracted netlist).

## Open items

signoff/pending lists every row that is missed or not built yet, with its figure and reason. CI prints it at the end of each run.
