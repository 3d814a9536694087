* Boosted switch drivers

* Gate driver for a phase group of switches near VCM. While phi is high, g sits
* about VDD above vcm; while it is low, g is at vss and the boost capacitor
* recharges to VDD. Sized for 60 fF of switch gates.
.subckt boost_driver phi g vcm vdd vss

* phase inverter
xinvp phib phi vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ raises phib into 8 um of gates well inside the 0.5 ns fall
xinvn phib phi vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ half the PMOS, only turns the recharge path off

* boost capacitor and its bottom plate
xcb top bot cap_cmim w=30u l=30u $ 1.35 pF: ron rows hold with ss devices and bcs capacitors
* The bottom plate is pulled down only once g has fallen and xbotin is off; otherwise
* vcm (or the input) is shorted to vss for the length of the edge, just as the switches
* of this and other groups sample against it.
xbdp bdn phi vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weak, delays the pull-down by about 0.3 ns
xbdn bdn phi vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ releases the plate at once when phi rises
xbotdn bot bdn vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ with xtopch, recharges Cb within one 7.8 ns off tick
xbotin bot g vcm vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ holds the bottom plate on vcm, driven by the boosted gate
xbotk bot phi vcm vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ ties the bottom plate to vcm before g is up, so it never dips below vss

* Cb top plate charge
* The n-wells of both PMOS sit on top, the highest node, so no drain junction
* forward-biases once the plate is lifted above vdd.
xtopch top g vdd top sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u $ recharge speed, its leakage sets most of the droop at 125 C

* output stage
xtg g x top top sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ brings 60 fF to 90% within 0.6 ns of phi at ss
xxup x phi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ small, x only carries the xtg gate
xxdn x phi bot vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ x follows the bottom plate, so xtg sees vdd and no more

* pull-down
* xgd1 keeps its gate on vdd, so g at 1.9 V is shared across two devices.
xgd1 g vdd mid vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ g falls within 0.5 ns at ss with 60 fF
xgd2 mid phib vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same width as xgd1, in series

.ends boost_driver

* Input bootstrap. The same cell with the bottom plate on the input instead of
* vcm, so g tracks in + VDD. Load is the two input switches (Cs1 and Cqu).
.subckt input_bootstrap phi in g vdd vss

* phase inverter
xinvp phib phi vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives 2 um of gates
xinvn phib phi vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ near minimum

* boost capacitor and its bottom plate
xcb top bot cap_cmim w=10u l=10u $ 150 fF keeps the switch gate-source voltage above 0.88 VDD
* The bottom plate is pulled down only once g has fallen and xbotin is off; otherwise
* vcm (or the input) is shorted to vss for the length of the edge, just as the switches
* of this and other groups sample against it.
xbdp bdn phi vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weak, delays the pull-down by about 0.3 ns
xbdn bdn phi vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ releases the plate at once when phi rises
xbotdn bot bdn vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ with xtopch, recharges Cb within one 7.8 ns off tick
xbotin bot g in vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ bottom plate tracks the input
xbotk bot phi in vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ holds the bottom plate at turn-on, small to limit kickback into in

* Cb top plate charge, n-wells on top
xtopch top g vdd top sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ small, so its leakage stays low at 125 C

* output stage
xtg g x top top sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ load is a few fF
xxup x phi vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ near minimum
xxdn x phi bot vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ near minimum

* pull-down, gate of xgd1 on vdd
xgd1 g vdd mid vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ g reaches 2.0 V at in = 0.8 V, shared with xgd2
xgd2 mid phib vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same width as xgd1, in series

.ends input_bootstrap
