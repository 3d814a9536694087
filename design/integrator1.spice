* Arkramp integrator 1: CBSC stage, Cs1 0.6 pF and Cf1 1.8 pF a side

* Cs1 samples the input on its bottom plate (lp, ln) against vcm, then moves to VREFP or
* VREFN while its top plate joins the summing node. The ramp ends on the summing-node
* crossing, so the output keeps (Cs1/Cf1)(u - v VREF) on top of its old value.
.subckt integrator1 inp inn vrefp vrefn vcm outp outn sump sumn cmp g_inp g_inn g_samp_e g_xfer g_rst xfer ref_hi ref_hi_b ref_lo ref_lo_b ramp cto ibias vbn vbnc vbpc vdd vss

* Cs1p, four 150 fF units
xcs1p0 rp lp cap_cmim w=10u l=10u
xcs1p1 rp lp cap_cmim w=10u l=10u
xcs1p2 rp lp cap_cmim w=10u l=10u
xcs1p3 rp lp cap_cmim w=10u l=10u
* Cf1p, twelve 150 fF units, top plates on the summing node
xcf1p0 sump outp cap_cmim w=10u l=10u
xcf1p1 sump outp cap_cmim w=10u l=10u
xcf1p2 sump outp cap_cmim w=10u l=10u
xcf1p3 sump outp cap_cmim w=10u l=10u
xcf1p4 sump outp cap_cmim w=10u l=10u
xcf1p5 sump outp cap_cmim w=10u l=10u
xcf1p6 sump outp cap_cmim w=10u l=10u
xcf1p7 sump outp cap_cmim w=10u l=10u
xcf1p8 sump outp cap_cmim w=10u l=10u
xcf1p9 sump outp cap_cmim w=10u l=10u
xcf1p10 sump outp cap_cmim w=10u l=10u
xcf1p11 sump outp cap_cmim w=10u l=10u

* Cs1n, four 150 fF units
xcs1n0 rn ln cap_cmim w=10u l=10u
xcs1n1 rn ln cap_cmim w=10u l=10u
xcs1n2 rn ln cap_cmim w=10u l=10u
xcs1n3 rn ln cap_cmim w=10u l=10u
* Cf1n, twelve 150 fF units, top plates on the summing node
xcf1n0 sumn outn cap_cmim w=10u l=10u
xcf1n1 sumn outn cap_cmim w=10u l=10u
xcf1n2 sumn outn cap_cmim w=10u l=10u
xcf1n3 sumn outn cap_cmim w=10u l=10u
xcf1n4 sumn outn cap_cmim w=10u l=10u
xcf1n5 sumn outn cap_cmim w=10u l=10u
xcf1n6 sumn outn cap_cmim w=10u l=10u
xcf1n7 sumn outn cap_cmim w=10u l=10u
xcf1n8 sumn outn cap_cmim w=10u l=10u
xcf1n9 sumn outn cap_cmim w=10u l=10u
xcf1n10 sumn outn cap_cmim w=10u l=10u
xcf1n11 sumn outn cap_cmim w=10u l=10u

* input and reference switches
xsinp lp g_inp inp vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsinn ln g_inn inn vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xshp lp ref_hi_b vrefp vdd sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xslp lp ref_lo vrefn vss sg13_lv_nmos w=3.4u l=0.13u as=1.02p ad=1.02p ps=7.4u pd=7.4u
xshn ln ref_hi vrefn vss sg13_lv_nmos w=3.4u l=0.13u as=1.02p ad=1.02p ps=7.4u pd=7.4u
xsln ln ref_lo_b vrefp vdd sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* bottom-plate and summing-node switches
xsbp rp g_samp_e vcm vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xsbn rn g_samp_e vcm vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xssp rp g_xfer sump vss sg13_lv_nmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xssn rn g_xfer sumn vss sg13_lv_nmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u

* summing nodes at vcm while Cs1 samples
* The islands of Cf1 float between transfers, and the fall of g_xfer drops their common mode
* by about 190 mV. Tying both summing nodes to vcm restores it without touching the charge
* on Cf1, so the comparator and the outputs start each transfer near vcm.
xtsp sump g_samp_e vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, its own injection at 5.5 moves the islands by a few mV
xtsn sumn g_samp_e vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ matched to xtsp

* reset, a T-switch on each side of Cf1 with its middle held at vcm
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

* fine overshoot cancellation
* The coarse direction (d1, held from the ramp's start to its end) kicks the summing nodes by
* about 1.5 mV differential the other way, which is the fine ramp's way. The comparator then
* trips that much early in the fine ramp, and the fine current stops near the true crossing
* despite a 2.5 to 4 ns loop delay. Because the kick stays on after the fine ramp, the
* comparator is left decided, not resting on its threshold, until its enable falls. Only the
* output island's charge sets x1, and the summing nodes are tied to vcm before the next
* transfer, so the kick leaves nothing behind. The two sizes differ by 1.45 fF, and both are
* MIM, so the kick tracks the islands' capacitors.
xkup_p sump d1 cap_cmim w=1.5u l=1.5u $ 3.6 fF
xkup_n sumn d1 cap_cmim w=1.15u l=1.15u $ 2.2 fF, smallest MIM
xkdn_n sumn d1b cap_cmim w=1.5u l=1.5u $ matched to xkup_p
xkdn_p sump d1b cap_cmim w=1.15u l=1.15u $ matched to xkup_n

* decoupling of the bench-driven levels: Cs1 and the boosted-gate groups take their charge
* here first, and the level is back before the next sampling edge
xdvcm vcm vss cap_cmim w=36u l=36u
xdvrp vrefp vss cap_cmim w=26u l=26u
xdvrn vrefn vss cap_cmim w=26u l=26u

.ends integrator1
