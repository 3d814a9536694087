* Arkramp bias: wide-swing cascode mirror from IBIAS

* IBIAS (5 uA into the pin) sets every current. c1 and c2 feed the comparators, r1 and r2 the
* steered sources; mode high (4 MHz) doubles c1 and c2 and multiplies r1 and r2 by four.
* vbnc and vbpc are the cascode gates for the steered sources too.
.subckt bias_mirror ibias mode c1 c2 r1 r2 vbnc vbpc vdd vss

* input stack, gate from the top so that the bottom device sits at vbnc - vgs
xn0c ibias vbnc n0 vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xn0 n0 ibias vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* start-up
* With no current in the loop vbnc rests near zero, the input cascode is off and IBIAS has
* nowhere to go, so its pin rises and the kick lifts vbnc from vdd. Once the bias runs, ibias
* sits 0.15 to 0.22 V below vbnc and the kick is off.
xkick vdd ibias vbnc vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ short for the highest threshold, so it stays off at 125 C

* PMOS reference, 5 uA
xn1c pg vbnc n1 vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xn1 n1 ibias vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xp0c pg vbpc p0 vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xp0 p0 pg vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* vbnc: 5 uA into a quarter-width diode, about vgs + 0.2 V
xpv pv pg vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpvc vbnc vbpc pv vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnv vbnc vbnc vss vss sg13_lv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* vbpc: 5 uA out of a narrow PMOS diode, about vdd - vsg - 0.2 V; the leg has no cascode
* because vbnc waits on vbpc at start-up
xnw vbpc ibias vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpw vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* mode polarity
xmip modeb mode vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmin modeb mode vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* comparator 1, 2.5 uA plus 2.5 uA in mode high
xc1a c1as pg vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xc1ac c1 vbpc c1as vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xc1b c1bs pg vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xc1bc c1bd vbpc c1bs vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xc1bm c1 modeb c1bd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* comparator 2, 1.25 uA plus 1.25 uA
xc2a c2as pg vdd vdd sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xc2ac c2 vbpc c2as vdd sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xc2b c2bs pg vdd vdd sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xc2bc c2bd vbpc c2bs vdd sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xc2bm c2 modeb c2bd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ramp 1, 0.5 uA plus 1.5 uA
xr1a r1as pg vdd vdd sg13_lv_pmos w=0.32u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xr1ac r1 vbpc r1as vdd sg13_lv_pmos w=0.32u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xr1b r1bs pg vdd vdd sg13_lv_pmos w=0.96u l=2u ng=3 as=0.3p ad=0.2p ps=3.0u pd=2.9u
xr1bc r1bd vbpc r1bs vdd sg13_lv_pmos w=0.96u l=0.5u ng=3 as=0.3p ad=0.2p ps=3.0u pd=2.9u
xr1bm r1 modeb r1bd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ramp 2, 0.19 uA plus 0.56 uA
xr2a r2as pg vdd vdd sg13_lv_pmos w=0.15u l=2.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xr2ac r2 vbpc r2as vdd sg13_lv_pmos w=0.15u l=0.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xr2b r2bs pg vdd vdd sg13_lv_pmos w=0.45u l=2.6u ng=3 as=0.14p ad=0.09p ps=1.9u pd=1.6u
xr2bc r2bd vbpc r2bs vdd sg13_lv_pmos w=0.45u l=0.5u ng=3 as=0.14p ad=0.09p ps=1.9u pd=1.6u
xr2bm r2 modeb r2bd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends bias_mirror
