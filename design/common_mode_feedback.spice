* Arkramp switched-capacitor common-mode feedback

* Csense holds cmc at vbn + (output common mode - vcm) during the transfer. Cref is charged
* to vcm - vbn while the stage is idle and shares that charge with Csense during the transfer.
.subckt common_mode_feedback outp outn cmc vcm vbn g_refresh g_connect g_rst vss

* sense, 50 fF a side
xcsp outp cmc cap_cmim w=5.8u l=5.8u
xcsn outn cmc cap_cmim w=5.8u l=5.8u

* refresh capacitors, 50 fF a side
xcrp rpa rpb cap_cmim w=5.8u l=5.8u
xcrn rna rnb cap_cmim w=5.8u l=5.8u

* refresh while idle; minimum switches, the charge is small
xsrpa rpa g_refresh vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsrpb rpb g_refresh vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsrna rna g_refresh vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsrnb rnb g_refresh vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* share during the transfer
xscpa rpa g_connect outp vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xscpb rpb g_connect cmc vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xscna rna g_connect outn vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xscnb rnb g_connect cmc vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* cmc starts at vbn after reset
xsrst cmc g_rst vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends common_mode_feedback
