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

RESULTS_TABLE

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
| benches/ | ngspice decks, one a figure group; benches/long.toml runs the whole-circuit benches without CI's time limits |
| signoff/ | the sign-off configurations, the specification's locked rows (copied unchanged) and the open items |
| tests/ | controller benches, tests of the figure scripts, planted faults |
| doc/ | design notes (failures met, timed runs) and the design review |

## Building and testing

The project needs the machine's tools as installed: ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Yosys, tclsh, make, the IHP SG13G2 kit under PDK_ROOT (sg13g2_stdcell included), and the sign-off command `signoff`, which judges every figure. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the list in signoff/pending.

    make          # whole modulator at typical, 4 MHz, +1/2 full scale: prints progress and the density
    make test     # what CI runs: controller benches, script tests, then signoff run on signoff/*.toml
    make long     # density at every corner and rate, and power, without CI's time limits: hours

`make` takes about MAKE_TIME and reports every 16 samples. MAKE_TEST_TIME CI (`.ci/run`) installs make and tcl where they are missing, runs `make test` and prints signoff/pending.

## Open items

signoff/pending lists every row that is missed or not built yet, with its figure and reason. CI prints it at the end of each run.
