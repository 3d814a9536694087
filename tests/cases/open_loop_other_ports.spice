* Test case for the open-loop copy: a comparator with its ports in another order.
.subckt zero_crossing_comparator inn inp out outb en ibias vdd vss
X2 tia sum vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends zero_crossing_comparator
