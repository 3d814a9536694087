* Arkramp integrator 2: CBSC stage with two alternating Cs2 pairs, Cs2 0.25 pF and Cf2 0.5 pF a side

* While one Cs2 pair transfers x1[n] into this stage, the other tracks integrator 1's
* output as one of its loads and holds x1[n+1] for the next sample, so both stages
* transfer at the same time. A tracking pair's bottom plates share the other pair's transfer
* gate, so they open at 0.0, half a tick before its top plates. A transferring pair shorts its two bottom plates together
* instead of taking them to vcm. Its summing-node switches open on the same edge, and the
* short's channel charge then splits equally between the sides and moves only the common mode.
.subckt integrator2 x1p x1n vcm outp outn sump sumn cmp g_trk_a g_trk_b g_xfr_a g_xfr_b g_samp_e g_xfer g_rst xfer ramp cto ibias vbn vbnc vbpc vdd vss

* pair a, two 125 fF units a side, top plates on the summing side
xcsap0 apr apl cap_cmim w=9.1u l=9.1u
xcsap1 apr apl cap_cmim w=9.1u l=9.1u
xcsan0 anr anl cap_cmim w=9.1u l=9.1u
xcsan1 anr anl cap_cmim w=9.1u l=9.1u
xtap apl g_trk_a x1p vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xtan anl g_trk_a x1n vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xeap apr g_xfr_b vcm vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xean anr g_xfr_b vcm vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xva apl g_xfr_a anl vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xsap apr g_xfr_a sump vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsan anr g_xfr_a sumn vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* pair b, two 125 fF units a side, top plates on the summing side
xcsbp0 bpr bpl cap_cmim w=9.1u l=9.1u
xcsbp1 bpr bpl cap_cmim w=9.1u l=9.1u
xcsbn0 bnr bnl cap_cmim w=9.1u l=9.1u
xcsbn1 bnr bnl cap_cmim w=9.1u l=9.1u
xtbp bpl g_trk_b x1p vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xtbn bnl g_trk_b x1n vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xebp bpr g_xfr_a vcm vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xebn bnr g_xfr_a vcm vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xvb bpl g_xfr_b bnl vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xsbp bpr g_xfr_b sump vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsbn bnr g_xfr_b sumn vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Cf2p, four 125 fF units
xcf2p0 sump outp cap_cmim w=9.1u l=9.1u
xcf2p1 sump outp cap_cmim w=9.1u l=9.1u
xcf2p2 sump outp cap_cmim w=9.1u l=9.1u
xcf2p3 sump outp cap_cmim w=9.1u l=9.1u
* Cf2n, four 125 fF units
xcf2n0 sumn outn cap_cmim w=9.1u l=9.1u
xcf2n1 sumn outn cap_cmim w=9.1u l=9.1u
xcf2n2 sumn outn cap_cmim w=9.1u l=9.1u
xcf2n3 sumn outn cap_cmim w=9.1u l=9.1u

* summing nodes at vcm while integrator 1 samples, as in integrator 1
xtsp sump g_samp_e vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, its own injection moves the islands by a few mV
xtsn sumn g_samp_e vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ matched to xtsp

* reset, a T-switch on each side of Cf2 with its middle held at vcm
xrsp sump g_rst vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrop outp g_rst vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrsn sumn g_rst vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xron outn g_rst vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* comparator, ramp control, source, common mode
xcmp sump sumn cmp cmpb xfer ibias vdd vss zero_crossing_comparator
xrc cmp cmpb ramp cto cu cub cd cdb ca cab fu fub fd fdb fa fab d1 d1b vdd vss ramp_control
xss outp outn vcm vbn vbnc vbpc cmc vbp cmcp cu cub cd cdb ca cab fu fub fd fdb fa fab vdd vss steered_source
xcmfn outp outn cmc vcm vbn g_samp_e g_xfer g_rst vss common_mode_feedback
xcmfp outp outn cmcp vcm vbp g_samp_e g_xfer g_rst vss common_mode_feedback $ source half

* estimated wire loads
cwsp sump vss 6f
cwsn sumn vss 6f
cwop outp vss 12f
cwon outn vss 12f
.ends integrator2
