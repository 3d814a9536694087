* Arkramp: second-order CBSC delta-sigma modulator, top level
.include design/integrator2.spice

* The phase controller comes from the deck: the RTL through d_cosim
* (design/phase_controller_cosim.spice) or its gate netlist (build/phase_controller_gates.spice).
.subckt arkramp vdd vss inp inn vrefp vrefn vcm ibias clk rst_n mode bit strobe

* bias
xbias ibias mode c1 c2 r1 r2 vbnc vbpc vdd vss bias_mirror

* phase controller
xctl clk rst_n dec bit_o strobe_o samp samp_e share sa_clk xfer ref_hi ref_lo ramp cto xfr_a xfr_b trk_a trk_b rst vdd vss phase_controller

* controller drivers
xdsamp samp_d samp vdd vss sg13g2_buf_1
xdsampe samp_e_d samp_e vdd vss sg13g2_buf_1
xdshare share_d share vdd vss sg13g2_buf_1
xdsaclk sa_clk_d sa_clk vdd vss sg13g2_buf_2
xdxfer xfer_d xfer vdd vss sg13g2_buf_1
xdrefhi ref_hi_d ref_hi vdd vss sg13g2_buf_2
xdrefhib ref_hi_b ref_hi vdd vss sg13g2_inv_2
xdreflo ref_lo_d ref_lo vdd vss sg13g2_buf_2
xdreflob ref_lo_b ref_lo vdd vss sg13g2_inv_2
xdramp ramp_d ramp vdd vss sg13g2_buf_2
xdcto cto_d cto vdd vss sg13g2_buf_2
xdxfra xfr_a_d xfr_a vdd vss sg13g2_buf_1
xdxfrb xfr_b_d xfr_b vdd vss sg13g2_buf_1
xdtrka trk_a_d trk_a vdd vss sg13g2_buf_1
xdtrkb trk_b_d trk_b vdd vss sg13g2_buf_1
xdrst rst_d rst vdd vss sg13g2_buf_1
* pin drivers for 2 pF; buf_2 left STROBE 0.67 tick late at ss_cold, 4 MHz
xdbit bit bit_o vdd vss sg13g2_buf_8
xdstrobe strobe strobe_o vdd vss sg13g2_buf_8

* boosted gates, one per phase group
xbsp samp_d inp g_inp vdd vss input_bootstrap
xbsn samp_d inn g_inn vdd vss input_bootstrap
xgsampe samp_e_d g_samp_e vcm vdd vss boost_driver
xgxfer xfer_d g_xfer vcm vdd vss boost_driver
xgrst rst_d g_rst vcm vdd vss boost_driver
xgshare share_d g_share vcm vdd vss boost_driver
xgtrka trk_a_d g_trk_a vcm vdd vss boost_driver
xgtrkb trk_b_d g_trk_b vcm vdd vss boost_driver
xgxfra xfr_a_d g_xfr_a vcm vdd vss boost_driver
xgxfrb xfr_b_d g_xfr_b vcm vdd vss boost_driver

* integrators and quantizer
xint1 inp inn vrefp vrefn vcm x1p x1n s1p s1n cmp1 g_inp g_inn g_samp_e g_xfer g_rst xfer_d ref_hi_d ref_hi_b ref_lo_d ref_lo_b ramp_d cto_d c1 r1 vbnc vbpc vdd vss integrator1
xint2 x1p x1n vcm x2p x2n s2p s2n cmp2 g_trk_a g_trk_b g_xfr_a g_xfr_b g_samp_e g_xfer g_rst xfer_d ramp_d cto_d c2 r2 vbnc vbpc vdd vss integrator2
xq inp inn x1p x1n x2p x2n vcm g_inp g_inn g_xfer g_share sa_clk_d dec vdd vss quantizer
.ends arkramp
