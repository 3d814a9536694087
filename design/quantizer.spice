* Arkramp quantizer: passive adder on Cqu, Cq1, Cq2 and a StrongARM latch

* Each capacitor samples its signal against vcm on its bottom plate. While share is on the
* top plates of each side are tied together, so the StrongARM sees (u + 6 x1 + 6 x2) / 13.
* dec is high when that sum is positive.
.subckt quantizer inp inn x1p x1n x2p x2n vcm g_inp g_inn g_xfer g_share sa_clk dec vdd vss

* Cqu 50 fF, Cq1 and Cq2 300 fF a side (two 150 fF units each)
xcup qup vcm cap_cmim w=5.8u l=5.8u
xcun qun vcm cap_cmim w=5.8u l=5.8u
xc1p0 q1p vcm cap_cmim w=10u l=10u
xc1p1 q1p vcm cap_cmim w=10u l=10u
xc1n0 q1n vcm cap_cmim w=10u l=10u
xc1n1 q1n vcm cap_cmim w=10u l=10u
xc2p0 q2p vcm cap_cmim w=10u l=10u
xc2p1 q2p vcm cap_cmim w=10u l=10u
xc2n0 q2n vcm cap_cmim w=10u l=10u
xc2n1 q2n vcm cap_cmim w=10u l=10u

* input sampling, gates from the input bootstraps
xsup qup g_inp inp vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsun qun g_inn inn vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* integrator outputs, tracked during their transfers and held from 0.0
xs1p q1p g_xfer x1p vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xs1n q1n g_xfer x1n vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xs2p q2p g_xfer x2p vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
xs2n q2n g_xfer x2n vss sg13_lv_nmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u

* adder
xaup qup g_share sap vss sg13_lv_nmos w=1.7u l=0.13u as=0.51p ad=0.51p ps=4u pd=4u
xa1p q1p g_share sap vss sg13_lv_nmos w=1.7u l=0.13u as=0.51p ad=0.51p ps=4u pd=4u
xa2p q2p g_share sap vss sg13_lv_nmos w=1.7u l=0.13u as=0.51p ad=0.51p ps=4u pd=4u
xaun qun g_share san vss sg13_lv_nmos w=1.7u l=0.13u as=0.51p ad=0.51p ps=4u pd=4u
xa1n q1n g_share san vss sg13_lv_nmos w=1.7u l=0.13u as=0.51p ad=0.51p ps=4u pd=4u
xa2n q2n g_share san vss sg13_lv_nmos w=1.7u l=0.13u as=0.51p ad=0.51p ps=4u pd=4u

* adder reset
* sap and san keep the StrongARM's kickback after each share and would hand part of it to the
* next, so they return to vcm while the integrators transfer, when the adder is open.
xrap sap g_xfer vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, only 20 fF to reset in 23 ticks
xran san g_xfer vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ matched to xrap

* StrongARM; the input pair is long so that it conducts at vcm at ss_cold
xtail t sa_clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinp dn sap t vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinn dp san t vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlnn on op dn vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlnp op on dp vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlpn on op vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlpp op on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xron on sa_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrop op sa_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrdn dn sa_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrdp dp sa_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* output inverters
* Each StrongARM output sees one inverter, whatever the latch holds. Driving the latch gates
* directly loaded the output of the last decision more than the other, so the StrongARM
* repeated that decision against 3 mV at its input.
xion onb on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinn_out onb on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xiop opb op vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinp_out opb op vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* NOR latch holds the decision through the StrongARM reset; onb high sets dec
xq1p qa opb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xq2p dec decb qa vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xq1n dec opb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xq2n dec decb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xb1p qb onb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb2p decb dec qb vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb1n decb onb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xb2n decb dec vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* estimated wire loads
cwsap sap vss 5f
cwsan san vss 5f
.ends quantizer
