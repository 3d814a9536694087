* Test case for the open-loop copy: a garbled comparator whose xmtia is an NMOS, so there is
* no loop to break.
.subckt zero_crossing_comparator inp inn out outb en ibias vdd vss
X1 tia vdd sum vss sg13_lv_nmos w=0.15u l=6u
X2 tia sum vss vss sg13_lv_nmos w=1u l=0.13u
.ends zero_crossing_comparator
