# Arkramp

Arkramp is a second-order, 1-bit, discrete-time delta-sigma modulator for IHP SG13G2 with no op-amp. Both integrators are comparator-based switched-capacitor (CBSC) stages: a zero-crossing comparator picks the ramp direction, a coarse ramp runs to the first crossing, and a fine ramp runs back to the second. The loop is feed-forward with NTF (1 - z^-1)^2, k1 = 1/3 and k2 = 1/2, and a StrongARM quantizer on a passive adder. It samples at 1 MHz or 4 MHz with an OSR of 128, from 1.08 to 1.32 V and -40 to 125 C, against a 0.5 V differential reference.

This is the first transistor cut: every block is hand-written SPICE on sg13_lv and cap_cmim, the phase controller is SystemVerilog, and nothing is drawn yet. The model, the layout of integrator 1 and the controller's flow are not built. Every figure below is from the schematic.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | input around VCM, full scale 0.5 V differential |
| VREFP, VREFN | analog in | VCM + 0.25 V and VCM - 0.25 V, from the bench |
| VCM | analog in | 0.55 V |
| IBIAS | analog in | 5 uA into the pin |
| CLK | digital in | 32 times the sample rate (128 or 32 MHz) |
| RST_N | digital in | asynchronous reset, active low |
| MODE | digital in | 1 for 4 MHz, 0 for 1 MHz; changed only in reset |
| BIT | digital out | bitstream |
| STROBE | digital out | high for tick 8 of each sample; BIT is valid at its falling edge |

## Files

| Path | Contents |
|---|---|
| design/ | one block a file: integrator1, integrator2, zero_crossing_comparator, ramp_control, steered_source, common_mode_feedback, switch_drivers, quantizer, bias_mirror, and the top, arkramp.spice |
| rtl/phase_controller.sv | 32-tick schedule, Cs2 pair select, coarse and fine time-outs, decision register |
| design/phase_controller_cosim.spice | the controller's RTL in ngspice through d_cosim and Icarus |
| scripts/ | synthesis on sg13g2_stdcell, the gate netlist's SPICE writer, the transfer and logic figures |
| benches/long.toml | the sign-off configuration with longer time limits, for make long |
| benches/ | ngspice decks, one a figure group |
| signoff/ | the sign-off configuration, the specification's locked rows (copied unchanged) and the open items |
| tests/ | controller benches, tests of the figure scripts, planted faults |
| doc/ | design notes and the design review |

## Building and testing

The project needs the machine's tools as installed: ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Yosys, tclsh, make, the IHP SG13G2 kit under PDK_ROOT (sg13g2_stdcell included), and the sign-off command `signoff`, which judges every figure. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the list in signoff/pending.

    make          # whole modulator at typical, 4 MHz, +1/2 full scale: prints the density
    make test     # what CI runs: controller benches, script tests, then signoff run on signoff/*.toml
    make long     # density and power at typical, run to the end: hours

`make test` took 52 minutes on 8 cores. CI stops the density and power runs at 15 minutes, because the whole set cannot run in its two hours, and lists their rows as pending; `make long` runs them in full. CI (`.ci/run`) installs make and tcl where they are missing, runs `make test` and prints signoff/pending.

## Results

Figures from the schematic (no layout is drawn), from the sign-off run of 2026-12-23 in a clean clone (`.ci/run`, SIGNOFF OPEN), gear with reltol = 1e-4. The density figures come from the density step of `make long` (`signoff sim benches/long.toml density --corner tt`), run the same day, because CI stops the density and power runs at its time limit.

| Row | Limit | tt | ss_cold | ff_hot | Bench and run |
|---|---|---|---|---|---|
| transfer_error, 4 MHz | at most 3 mV | 2.13 mV | 220.7 mV (missed) | 2.72 mV | transfer |
| comparator_offset, sigma of 30 | at most 5 mV | 3.84 and 3.82 mV (1 and 4 MHz) | | | offset, tt only |
| ktc_noise, 125 C (estimate from .noise) | at most 30 uV | 18.3 uV | 17.5 uV | 19.3 uV | noise |
| density_high_4mhz | 0.73 to 0.77 | 0.75 | not run | not run | density, make long |
| density_low_4mhz | 0.23 to 0.27 | 0.25 | not run | not run | density, make long |
| density_high_1mhz | 0.73 to 0.77 | 0.75 | | | density, make long |
| density_low_1mhz | 0.23 to 0.27 | 0.25 | | | density, make long |
| power_4mhz | at most 0.6 mW | not measured | | | power |
| power_1mhz | at most 0.35 mW | not measured | | | power |
| common_mode_integrator1, 4 MHz / 1 MHz | at most 10 mV | 2.2 / 0.8 mV | 124.2 (missed) / 3.1 mV | 3.2 / 4.4 mV | common_mode |
| common_mode_integrator2, 4 MHz / 1 MHz | at most 10 mV | 1.4 / 4.0 mV | 97.9 (missed) / 5.8 mV | 2.3 / 9.9 mV | common_mode |
| hold_droop, 1 MHz | at most 0.006 | 0.00052 | 0.00005 | 0.00123 | hold |
| ron_summing_path | at most 2000 Ohm | 987 | 1728 | 744 | switch_resistance |
| ron_input | at most 5000 Ohm | 2837 | 4435 | 2610 | switch_resistance |
| ron_bottom | at most 5000 Ohm | 1545 | 4558 | 1040 | switch_resistance |
| ron_adder | at most 4000 Ohm | 1233 | 3564 | 838 | switch_resistance |
| driver_stress | at most 1.65 V | 1.27 V | 1.28 V | 1.37 V | switch_resistance |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic (Icarus, RTL) |

The rows sndr, model_agreement and the controller's flow rows are not built. The 146-sample density runs and the 40-sample power runs do not fit in CI's two hours (design notes, timed run), so CI stops them and lists them as pending. No power figure exists yet: runs at reltol 1e-3 stopped with 'timestep too small', and one at 1e-4 takes about four hours.

## Open items

signoff/pending lists every row that is missed or not built yet, with its figure and reason. CI prints it at the end of each run.
