* Arkramp noise bench: kT/C of the first sampling capacitor, an estimate from .noise

* ngspice has no periodic noise analysis, so each phase is frozen at its operating point and
* the noise across Cs1 is integrated over all frequencies. Phase 1 samples the input through
* the input switch and the bottom-plate switch. Phase 2 holds Cs1 between the reference
* switch and the summing-node switch, with the summing node at vcm through the reset switch
* in place of the crossing that ends the transfer. Both sides add, both phases add, and a
* white spectrum leaves 1/OSR of it in band (OSR 128). The switch gates sit at the levels
* that the boosted drivers give (vcm or the input plus 0.9 VDD).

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
xbias ibias vdd c1 c2 r1 r2 vbnc vbpc vdd 0 bias_mirror

* input at vcm through 1 kOhm and 1 pF
vin in0 0 0.55 ac 1
rinp in0 inp 1k
cinp inp 0 1p
rinn in0 inn 1k
cinn inn 0 1p

* switch gates, phase 1
vginp g_inp 0 {0.55+0.9*vdd}
vginn g_inn 0 {0.55+0.9*vdd}
vgse g_samp_e 0 {0.55+0.9*vdd}
vgx g_xfer 0 0
vgr g_rst 0 0
vrh ref_hi 0 0
vrhb ref_hi_b 0 {vdd}
vrl ref_lo 0 0
vrlb ref_lo_b 0 {vdd}
vramp ramp 0 0

* levels for the second phase
.csparam gate_on = {0.55+0.9*vdd}
.csparam logic_on = {vdd}

xint1 inp inn vrefp vrefn vcm x1p x1n s1p s1n cmp1 g_inp g_inn g_samp_e g_xfer g_rst ramp ref_hi ref_hi_b ref_lo ref_lo_b ramp ramp c1 r1 vbnc vbpc vdd 0 integrator1

.control
noise v(xint1.lp,xint1.rp) vin dec 10 1k 1t
alter vginp dc=0
alter vginn dc=0
alter vgse dc=0
alter vgx dc=$&gate_on
alter vgr dc=$&gate_on
alter vrhb dc=0
alter vrh dc=$&logic_on
noise v(xint1.lp,xint1.rp) vin dec 10 1k 1t
* the first analysis left noise1 and noise2, the second noise3 and noise4
let sampling = noise2.onoise_total
let transfer = noise4.onoise_total
let total = sqrt(2*(sampling^2 + transfer^2)/128)
let sampling_uv = 1e6*sampling
let transfer_uv = 1e6*transfer
let ktc_noise_uv = 1e6*total
echo "note: estimate from .noise, both phases frozen at their operating points"
echo "sampling_phase_uv = $&sampling_uv"
echo "transfer_phase_uv = $&transfer_uv"
echo "ktc_noise_uv = $&ktc_noise_uv"
.endc
.end
