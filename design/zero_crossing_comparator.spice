* Zero-crossing comparator of the CBSC integrators
.subckt zero_crossing_comparator inp inn out outb en ibias vdd vss

* reference and tail
xmbias ibias ibias vss vss sg13_lv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u $ unit diode, 5 uA in weak inversion, L=2u keeps DIBL of the copies small
xmtail tail ibias vss vss sg13_lv_nmos w=8u l=2u m=20 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 20 units, 100 uA, saturated down to about 0.1 V in weak inversion

* fixed PMOS bias
xmpbias bias_p ibias vss vss sg13_lv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u $ one unit, 5 uA
xmpdiode bias_p bias_p vdd vdd sg13_lv_pmos w=1.5u l=1u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ PMOS unit for the copies below

* cascode gate one Vgs above the tail, so the input pair keeps its drain voltage at any common mode
xmcasp cascode_gate bias_p vdd vdd sg13_lv_pmos w=0.75u l=1u as=0.225p ad=0.225p ps=2.1u pd=2.1u $ half unit, 2.5 uA
xmcasd cascode_gate cascode_gate tail vss sg13_lv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ narrow and long for a Vgs about 0.15 V above the cascodes

* sink bias kept off the tail's gate
* The stages that toggle near the rails hang on their own diode. Sharing ibias with the tail
* put 0.6 mV of common-mode kickback on the summing nodes.
xmnfeed bias_n bias_p vdd vdd sg13_lv_pmos w=1.5u l=1u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ one PMOS unit, 5 uA
xmndiode bias_n bias_n vss vss sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ L=4u unit for the mirror stage and the sinks, which must match within a few percent

* preamplifier
xmin_p drain_n inp tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u $ largest pair within 30 fF of input, pair sigma about 2.8 mV
xmin_n drain_p inn tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u $ matched to xmin_p, interdigitated in layout
xmcas_n pre_n cascode_gate drain_n vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u $ removes the Miller multiplication of the input Cgd
xmcas_p pre_p cascode_gate drain_p vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u $ matched to xmcas_n

* load sources that follow the tail current
* A 1/8 replica of the pair drains into sense, so the sources stay at 3/4 of each side's
* current even when the tail is squeezed at ss and 0.45 V input common mode.
xmsense_p sense inp tail vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 1/8 of xmin_p, both drains summed, so no signal reaches sense
xmsense_n sense inn tail vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 1/8 of xmin_n
xmsense sense sense vdd vdd sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ diode for the replica current
xmsource_n pre_n sense vdd vdd sg13_lv_pmos w=6u l=1u as=1.8p ad=1.8p ps=12.6u pd=12.6u $ 3x xmsense: 3/4 of the side current
xmsource_p pre_p sense vdd vdd sg13_lv_pmos w=6u l=1u as=1.8p ad=1.8p ps=12.6u pd=12.6u $ matched to xmsource_n
xmload_n pre_n pre_n vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ takes the last quarter and all the signal, output 0.5 V or more at ss
xmload_p pre_p pre_p vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ matched to xmload_n

* differential to single-ended transconductor
xmtail_m tail_m bias_n vss vss sg13_lv_nmos w=4u l=4u m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ two units, 10 uA
xmm_n mirror pre_n tail_m vss sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ small to keep the preamplifier output light
xmm_p sum pre_p tail_m vss sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ matched to xmm_n
xmmirror mirror mirror vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ short for a fast mirror pole, its offset is divided by the preamplifier gain
xmmirror_out sum mirror vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ matched to xmmirror

* transimpedance stage
* xmtia copies xmmirror against a sink of the same current, so the loop holds sum at the
* mirror voltage and every mirror device sees its partner's drain voltage at balance.
xmtia tia sum vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same device as xmmirror
xmtia_sink tia bias_n vss vss sg13_lv_nmos w=3.72u l=4u as=1.116p ad=1.116p ps=8.04u pd=8.04u $ 0.93 unit, its higher drain voltage adds the missing 7 percent
xmfeedback sum vdd tia vss sg13_lv_nmos w=0.15u l=6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ a few hundred kOhm, a longer device made the loop ring

* decision stage and outputs
xmdecide decide tia vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ another copy of xmmirror, so it trips where tia crosses the mirror voltage
xmdecide_sink decide bias_n vss vss sg13_lv_nmos w=3.72u l=4u as=1.116p ad=1.116p ps=8.04u pd=8.04u $ same as xmtia_sink
* While the stage is idle (en low) decide is held at vdd and out at vss. Between transfers
* the summing nodes sit at equal levels, so an enabled comparator would rest at its
* threshold with its output wandering through mid-rail, drawing crowbar current in the
* ramp control and stalling the simulator. The preamplifier and the transimpedance stage
* stay biased, so the output is live one tick after en rises, before the ramp starts.
xmhold decide en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ outruns the 5 uA sink
xmout_n out decide vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ drives 10 fF of ramp-control gates
xmout_p out decide vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u $ twice the NMOS for equal edges
xmoutb_n outb out vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ complement, one inverter later
xmoutb_p outb out vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u $ twice the NMOS for equal edges
.ends
