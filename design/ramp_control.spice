* Arkramp ramp control: comparator edges to steering gates, no clocked logic

* Direction is latched from the comparator when ramp rises, the coarse branch runs to the
* first comparator change, both branches pause on the dump, the direction is latched again at
* the end of the pause and the fine branch runs to the next change. cto forces the pause and
* the fall of ramp forces the dump. The fine branch also runs during the coarse ramp, in the
* direction of d2, which follows the comparator until the pause ends. The first direction (d1,
* high for a coarse ramp down) is an output too, for integrator 1's overshoot cancellation.
.subckt ramp_control cmp cmpb ramp cto cu cub cd cdb ca cab fu fub fd fdb fa fab d1 d1b vdd vss

* ramp polarity
xrampb ramp rampb vdd vss rc_inv

* first direction, transparent while ramp is low
xlatch1 cmp ramp rampb d1 d1b vdd vss rc_latch

* first change or coarse time-out
xset1 cmp cmpb d1 d1b cto ramp x1 x1b vdd vss rc_first_change

* pause before the fine ramp
xpause x1 x1d x1db vdd vss rc_pause

* second direction, transparent until the pause ends
xlatch2 cmp x1d x1db d2 d2b vdd vss rc_latch

* second change
xset2 cmp cmpb d2 d2b x1d ramp x2 x2b vdd vss rc_second_change

* coarse steering
xcu ramp x1b d1b cub vdd vss rc_nand3
xcd ramp x1b d1 cdb vdd vss rc_nand3
xca ramp x1b cab vdd vss rc_nand2
xcui cub cu vdd vss rc_inv
xcdi cdb cd vdd vss rc_inv
xcai cab ca vdd vss rc_inv

* fine steering, off only during the pause and after the second change
xfen x1 x1db fen vdd vss rc_nand2
xfu ramp x2b fen d2b fub vdd vss rc_nand4
xfd ramp x2b fen d2 fdb vdd vss rc_nand4
xfa ramp x2b fen fab vdd vss rc_nand3
xfui fub fu vdd vss rc_inv
xfdi fdb fd vdd vss rc_inv
xfai fab fa vdd vss rc_inv
.ends ramp_control

* Gates. Minimum length throughout; PMOS about 1.7 times the NMOS width for balanced edges.
.subckt rc_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends rc_inv

.subckt rc_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpb y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xna y a n1 vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xnb n1 b vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
.ends rc_nand2

.subckt rc_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpb y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpc y c vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xna y a n1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnb n1 b n2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnc n2 c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends rc_nand3


.subckt rc_nand4 a b c d y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpb y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpc y c vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpd y d vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xna y a n1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xnb n1 b n2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xnc n2 c n3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xnd n3 d vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
.ends rc_nand4

* Static latch, transparent while en is low: a clocked inverter in, a clocked inverter back.
.subckt rc_latch d en enb q qb vdd vss
xpi1 pi d vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpi2 qb en pi vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xni2 qb enb ni vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xni1 ni d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xq qb q vdd vss rc_inv
* keeper, weak so that the input stage wins while transparent
xpk1 pk q vdd vdd sg13_lv_pmos w=0.22u l=0.13u as=0.066p ad=0.066p ps=1.04u pd=1.04u
xpk2 qb enb pk vdd sg13_lv_pmos w=0.22u l=0.13u as=0.066p ad=0.066p ps=1.04u pd=1.04u
xnk2 qb en nk vss sg13_lv_nmos w=0.16u l=0.13u as=0.048p ad=0.048p ps=0.92u pd=0.92u
xnk1 nk q vss vss sg13_lv_nmos w=0.16u l=0.13u as=0.048p ad=0.048p ps=0.92u pd=0.92u
.ends rc_latch

* x1 sets on ramp and (comparator differs from d1, or cto), holds until ramp falls.
* One complex gate: x1b = !(ramp & (cmp.d1b + cmpb.d1 + cto + x1)). The ramp device sits at
* the bottom of the stack so that its turn-on cannot share charge onto x1b and set x1 falsely.
.subckt rc_first_change cmp cmpb d1 d1b cto ramp x1 x1b vdd vss
xna1 x1b cmp n2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xna2 n2 d1b n1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnb1 x1b cmpb n3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnb2 n3 d1 n1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnt x1b cto n1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xnh x1b x1 n1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xnr n1 ramp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpr x1b ramp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpa1 p1 cmp vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpa2 p1 d1b vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpb1 p2 cmpb p1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpb2 p2 d1 p1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpt p3 cto p2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xph x1b x1 p3 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xinv x1b x1 vdd vss rc_inv
.ends rc_first_change

* x2 sets once the pause is over and the comparator differs from d2, holds until ramp falls.
* x2b = !(ramp & (x1d.(cmp.d2b + cmpb.d2) + x2)). Enables sit below the data devices for the
* same reason as above: x1d rises while d2 equals cmp, and a shared charge would set x2.
.subckt rc_second_change cmp cmpb d2 d2b x1d ramp x2 x2b vdd vss
xnh x2b x2 n1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xna1 x2b cmp n3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xna2 n3 d2b n2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnb1 x2b cmpb n4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnb2 n4 d2 n2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnp n2 x1d n1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnr n1 ramp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpr x2b ramp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xph p1 x2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpp x2b x1d p1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpa1 p2 cmp p1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpa2 p2 d2b p1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpb1 x2b cmpb p2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpb2 x2b d2 p2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xinv x2b x2 vdd vss rc_inv
.ends rc_second_change

* Pause: x1d follows x1 up after a few ns and down at once.
.subckt rc_pause x1 x1d x1db vdd vss
xp1 slow x1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* long, narrow pull-down sets the pause
xn1 slow x1 vss vss sg13_lv_nmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* 25 fF cmim holds the pause against the gate loads
xc1 slow vss cap_cmim w=4u l=4u
xi1 slow x1d vdd vss rc_inv
xi2 x1d x1db vdd vss rc_inv
.ends rc_pause
