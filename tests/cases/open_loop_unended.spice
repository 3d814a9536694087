* Test case for the open-loop copy: a comparator cut off before its .ends.
.subckt zero_crossing_comparator inp inn out outb en ibias vdd vss
X2 tia sum vdd vdd sg13_lv_pmos w=1u l=0.13u
