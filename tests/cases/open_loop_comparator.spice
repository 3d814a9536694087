* Test case for the open-loop copy: a comparator written as extraction writes it, with a
* continuation line, beside another subcircuit that has nets of the same names.
.subckt other a b
X0 tia sum vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends other
.subckt zero_crossing_comparator inp inn out outb en ibias vdd vss
X0 tail ibias vss vss sg13_lv_nmos w=8u l=2u
X1 tia vdd sum vss sg13_lv_nmos
+ w=0.15u l=6u
X2 tia sum vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X3 sum mirror vdd vdd sg13_lv_pmos w=1u l=0.13u
X4 decide tia vdd vdd sg13_lv_pmos w=1u l=0.13u
Cw0 sum tia 1.5e-16
.ends zero_crossing_comparator
