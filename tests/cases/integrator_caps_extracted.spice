* the unit arrays as an extraction writes them: renamed devices, l before w, parasitics,
* and one unit with its plates the wrong way round, which is not Cf1
.subckt integrator1 rp lp sump outp vss
X0 rp lp cap_cmim l=10u w=10u
X1 rp lp cap_cmim w=10u l=10u
X2 rp lp cap_cmim l=10u w=10u
X3 rp lp cap_cmim l=10u w=10u
X4 sump outp cap_cmim l=10u w=10u
X5 sump outp cap_cmim l=10u w=10u
X6 sump outp cap_cmim l=10u w=10u
X7 sump outp cap_cmim l=10u w=10u
X8 sump outp cap_cmim l=10u w=10u
X9 sump outp cap_cmim l=10u w=10u
X10 sump outp cap_cmim l=10u w=10u
X11 sump outp cap_cmim l=10u w=10u
X12 sump outp cap_cmim l=10u w=10u
X13 sump outp cap_cmim l=10u w=10u
X14 sump outp cap_cmim l=10u w=10u
X15 sump outp cap_cmim l=10u w=10u
X16 outp sump cap_cmim l=10u w=10u
X17 vss sump sg13_lv_nmos w=0.3u l=0.13u
Cw0 sump outp 9.6e-15
.ends integrator1
