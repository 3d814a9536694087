// Set-type registers on sg13g2_dfrbp_1. The register stores the inverted value and the
// output is taken from Q_N, so no inverter follows it.

module \$_DFF_PN1_ (input C, input D, input R, output Q);
  sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(~D), .RESET_B(R), .Q(), .Q_N(Q));
endmodule

module \$_DFF_NN1_ (input C, input D, input R, output Q);
  sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(~C), .D(~D), .RESET_B(R), .Q(), .Q_N(Q));
endmodule
