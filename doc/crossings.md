# Crossings

The specification's three corners move the supply, the temperature and the passives with the process. The crossings set them against each other: `make crossings` runs each block's shortest bench once, on the schematic, at the four corners below, outside CI (benches/crossings.toml). Mismatch is not sampled, and the comparator's offset and the common-mode bench run at 4 MHz only; the other benches run at every rate of their rows. ktc_noise is read at 125 C at every corner, as its row sets.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.32 V | -40 C | wcs |
| ff_lv_hot | ff | 1.08 V | 125 C | bcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | 125 C | wcs |

## Results

Run of 23 December 2026 on the circuit of the sign-off run of the same day. Each figure is the worst over the rates that the bench ran.

| Row | Limit | ss_hv_cold | ff_lv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| transfer_error | at most 3 mV | no figure: the run stopped at 3.44 us | 0.24 mV | 0.07 mV | 0.17 mV |
| transfer_coarse_timeouts, transfer_fine_timeouts | 0 | no figure | 0, 0 | 0, 0 | 0, 0 |
| offset, nominal devices (no row: the row is a sigma of 30 samples) | | 0.02 mV | -0.06 mV | 0.23 mV | -0.04 mV |
| hysteresis, nominal devices | | 0.20 mV | 0.46 mV | 0.13 mV | 0.67 mV |
| ktc_noise | at most 30 uV | 17.8 uV | 19.2 uV | 19.3 uV | 17.5 uV |
| startup | at most 1 us | 380 ns | 314 ns | 388 ns | 311 ns |
| startup_ibias_peak | at most 1.65 V | 0.95 V | 0.49 V | 0.97 V | 0.48 V |
| comparator_loop_stability | at least 45 degrees | 61.2 | 79.8 | 54.2 | 82.7 |
| hold_droop | at most 0.006 | 0.00015 | 0.00043 | 0.00006 | 0.0016 |
| ron_summing_path | at most 2,000 Ohm | 1,232 | 925 | 1,721 | 721 |
| ron_input | at most 5,000 Ohm | 2,328 | 3,750 | 4,779 | 2,531 |
| ron_bottom | at most 5,000 Ohm | 1,077 | 1,892 | 4,516 | 937 |
| ron_adder | at most 4,000 Ohm | 859 | 1,517 | 3,532 | 757 |
| driver_stress | at most 1.65 V | 1.40 V | 1.16 V | 1.28 V | 1.37 V |
| quantizer_decision_errors | 0 | 0 | 0 | 0 | 0 |
| quantizer_decision_time | at most 3.9 ns | 0.73 ns | 0.59 ns | 1.42 ns | 0.47 ns |
| common_mode_integrator1 | at most 10 mV | 2.9 mV | 3.2 mV | 1.1 mV | 1.5 mV |
| common_mode_integrator2 | at most 10 mV | 5.7 mV | 2.5 mV | 3.4 mV | 3.1 mV |
| common_mode_start | within 5 mV of +100 mV | 0.3 mV | 4.4 mV | 4.4 mV | 0.3 mV |
| boost_first_phase | at least 0.8 VDD | 0.96 | 0.93 | 0.95 | 0.94 |
| summing_common_mode_at_ramp | at most 100 mV | 72 mV | 69 mV | 64 mV | 77 mV |

Every row is met at every crossing corner except the transfer rows at ss_hv_cold, which have no figure.

## Failures

**Switches at ss devices with bcs capacitors.** The first run of the crossings, on the circuit before the boost capacitors grew, missed ron_bottom (5,598 Ohm) and ron_adder (4,361 Ohm) at ss_bcs: the boost fell with the MIM capacitance. The boost capacitor is now 1.35 pF (design notes, switches and drivers), and both rows are met above.

**Transfer bench stopped at ss_hv_cold.** ngspice stopped at 3.44 us, near the end of the bench's tenth transfer, with 'timestep too small' at node vcm, so the transfer rows have no figure at that corner. This is the stop that the design notes describe under Simulation: one diverged Newton iteration leaves every later attempt at nan. The same bench ran through at ss_hv_cold on the circuit before the common-mode trim and the larger boost capacitors, with 0.51 mV. It is listed in signoff/pending, and `make crossings` ends with an error while it has no figure.

**Offset bench without a rate.** In the first run the offset bench stopped at every crossing corner: with no mismatch samples its row's rate was not set, and the deck needs fs_mhz. The target now gives it 4 MHz. This was a fault of the make target, not of the circuit.

## Kept where

These corners are not in the sign-off configuration: signoff runs every row at every corner of a configuration, and four more corners of the whole-circuit benches do not fit CI. `make crossings` repeats them.
