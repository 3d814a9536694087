* a capacitor line with its size missing
.subckt integrator1 a b c
xcs1p0 a b cap_cmim l=10u
xcf1p0 b c cap_cmim w=10u l=10u
.ends integrator1
