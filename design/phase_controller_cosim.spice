* Phase controller RTL in Icarus through d_cosim, with the ports of the gate netlist

.subckt phase_controller clk rst_n dec bit_out strobe samp samp_e share sa_clk xfer ref_hi ref_lo
+ ramp cto xfr_a xfr_b trk_a trk_b rst vdd vss

* inputs
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(dec vss)] [d_clk d_rst_n d_dec] to_digital
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* RTL, ports in declaration order
acontroller [d_clk d_rst_n d_dec]
+ [d_bit_out d_strobe d_samp d_samp_e d_share d_sa_clk d_xfer d_ref_hi d_ref_lo d_ramp d_cto
+  d_xfr_a d_xfr_b d_trk_a d_trk_b d_rst] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/phase_controller.vvp"] delay=10p

* Outputs swing between vss and vdd. out_low is absolute, so each bridge drives its output
* against vss as a differential pair.
aoutputs [d_bit_out d_strobe d_samp d_samp_e d_share d_sa_clk d_xfer d_ref_hi d_ref_lo d_ramp d_cto
+  d_xfr_a d_xfr_b d_trk_a d_trk_b d_rst]
+ [%vd(bit_out vss) %vd(strobe vss) %vd(samp vss) %vd(samp_e vss) %vd(share vss) %vd(sa_clk vss)
+  %vd(xfer vss) %vd(ref_hi vss) %vd(ref_lo vss) %vd(ramp vss) %vd(cto vss) %vd(xfr_a vss)
+  %vd(xfr_b vss) %vd(trk_a vss) %vd(trk_b vss) %vd(rst vss)] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=300p t_fall=300p

.ends phase_controller
