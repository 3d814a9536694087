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

* switch gates and comparator enable, phase 1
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

* The comparator stays held in both phases. Enabled, with its inputs exactly balanced by the
* reset switches, its output would rest anywhere between the rails and the ramp control
* with it. Its input pair is biased either way, so Cs1 sees the same load.
ven en 0 0

* Nodes that only hold charge in one phase or the other: the outputs while Cs1 samples, and
* the fine-pair gates of the common-mode feedback in both. Each gets a DC path so that the
* operating point does not rest on leakage.
rholdp x1p vcm 10meg
rholdn x1n vcm 10meg
rcmc xint1.cmc r1 10meg
rcmcp xint1.cmcp xint1.vbp 10meg

* levels for the second phase
.csparam gate_on = {0.55+0.9*vdd}
.csparam logic_on = {vdd}

xint1 inp inn vrefp vrefn vcm x1p x1n s1p s1n cmp1 g_inp g_inn g_samp_e g_xfer g_rst en ref_hi ref_hi_b ref_lo ref_lo_b ramp ramp c1 r1 vbnc vbpc vdd 0 integrator1

.control
* phase 1 operating point, then its noise
op
let phase1_lp_v = v(xint1.lp)
let phase1_ln_v = v(xint1.ln)
let phase1_rp_v = v(xint1.rp)
let phase1_rn_v = v(xint1.rn)
let phase1_sump_v = v(s1p)
let phase1_sumn_v = v(s1n)
let phase1_outp_v = v(x1p)
let phase1_cmc_v = v(xint1.cmc)
let phase1_input_vgs_v = v(g_inp) - v(xint1.lp)
let phase1_bottom_vgs_v = v(g_samp_e) - v(xint1.rp)
foreach name phase1_lp_v phase1_ln_v phase1_rp_v phase1_rn_v phase1_sump_v phase1_sumn_v phase1_outp_v phase1_cmc_v phase1_input_vgs_v phase1_bottom_vgs_v
  let value = $name
  echo "$name = $&value"
end
noise v(xint1.lp,xint1.rp) vin dec 10 1k 1t

* phase 2
alter vginp dc=0
alter vginn dc=0
alter vgse dc=0
alter vgx dc=$&gate_on
alter vgr dc=$&gate_on
alter vrhb dc=0
alter vrh dc=$&logic_on
op
let phase2_lp_v = v(xint1.lp)
let phase2_ln_v = v(xint1.ln)
let phase2_rp_v = v(xint1.rp)
let phase2_rn_v = v(xint1.rn)
let phase2_sump_v = v(s1p)
let phase2_sumn_v = v(s1n)
let phase2_outp_v = v(x1p)
let phase2_cmc_v = v(xint1.cmc)
let phase2_reference_vsg_v = v(vrefp) - v(ref_hi_b)
let phase2_summing_vgs_v = v(g_xfer) - v(xint1.rp)
let phase2_reset_vgs_v = v(g_rst) - v(s1p)
foreach name phase2_lp_v phase2_ln_v phase2_rp_v phase2_rn_v phase2_sump_v phase2_sumn_v phase2_outp_v phase2_cmc_v phase2_reference_vsg_v phase2_summing_vgs_v phase2_reset_vgs_v
  let value = $name
  echo "$name = $&value"
end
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
