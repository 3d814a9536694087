* two unit arrays, 4 against 12, and a decoy subcircuit with other sizes
.subckt decoy a b
xcs1p0 a b cap_cmim w=20u l=20u
.ends decoy
.subckt integrator1 a b c
xcs1p0 a b cap_cmim w=10u l=10u
xcs1p1 a b cap_cmim w=10u l=10u
xcs1p2 a b cap_cmim w=10u l=10u
xcs1p3 a b cap_cmim w=10u l=10u
xcf1p0 b c cap_cmim w=10u l=10u
xcf1p1 b c cap_cmim w=10u l=10u
xcf1p2 b c cap_cmim w=10u l=10u
xcf1p3 b c cap_cmim w=10u l=10u
xcf1p4 b c cap_cmim w=10u l=10u
xcf1p5 b c cap_cmim w=10u l=10u
xcf1p6 b c cap_cmim w=10u l=10u
xcf1p7 b c cap_cmim w=10u l=10u
xcf1p8 b c cap_cmim w=10u l=10u
xcf1p9 b c cap_cmim w=10u l=10u
xcf1p10 b c cap_cmim w=10u l=10u
xcf1p11 b c cap_cmim w=10u l=10u
.ends integrator1
