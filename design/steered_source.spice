* Arkramp steered source: coarse and fine charge pump, never off

* up: PMOS into outp, NMOS out of outn. dn: the reverse. Neither: both into dump.
* Each source node is always on one of its three switches, so it never floats.
* Every source is cascoded so that the PMOS and NMOS halves match over the output swing,
* because their difference moves the output common mode. The fine pair and two fingers of
* each coarse half are trim: the sinks' gate is cmc and the sources' is cmcp, from two
* common-mode feedbacks that sit at vbn and vbp when the common mode is right.
.subckt steered_source outp outn dump vbn vbnc vbpc cmc vbp cmcp cu cub cd cdb ca cab fu fub fd fdb fa fab vdd vss

* NMOS reference, iref flows into vbn
xnrc vbn vbnc nr vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnr nr vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* PMOS reference leg, 1:1
xnmc vbp vbnc nm vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnm nm vbn vss vss sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xprc vbp vbpc pr vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* wide PMOS keeps vbp high for source headroom
xpr pr vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* coarse source, four fingers of the reference's unit, two of them on cmcp
* The trim fingers carry the common-mode correction through the coarse ramp, which holds
* most of a transfer's charge; the fine pair alone took back only a tenth of the error a sample.
* The common mode settles where the trim gates have moved far enough to balance each
* sample's common-mode charge, so two trim fingers halve that error against one.
xpc pcs vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.2p ad=0.6p ps=8.6u pd=4.6u
xpct pcs cmcp vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.2p ad=0.6p ps=8.6u pd=4.6u $ trim fingers
xpcc pc vbpc pcs vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.5u
xpcu outp cub pc vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpcd outn cdb pc vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpcx dump ca pc vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* coarse sink, four fingers of the reference's unit, two of them on cmc
xnc ncs vbn vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.6p ad=0.3p ps=4.6u pd=2.6u
xnct ncs cmc vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.6p ad=0.3p ps=4.6u pd=2.6u $ trim fingers
xncc nc vbnc ncs vss sg13_lv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.1u pd=5.5u
xncu outn cu nc vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xncd outp cd nc vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xncx dump cab nc vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* fine source, 0.15 x iref at cmcp = vbp
xpf pfs cmcp vdd vdd sg13_lv_pmos w=0.6u l=4u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xpfc pf vbpc pfs vdd sg13_lv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xpfu outp fub pf vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpfd outn fdb pf vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpfx dump fa pf vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* fine sink, 0.15 x iref at cmc = vbn
xnf nfs cmc vss vss sg13_lv_nmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xnfc nf vbnc nfs vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xnfu outn fu nf vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xnfd outp fd nf vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xnfx dump fab nf vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends steered_source
