* pump_core with two flying capacitors of three units each, for test_model.py
.subckt other A B
X1 top1 bottom1 cap_cmim l=10u w=10u
.ends other
.subckt pump_core VDD VSS EN P1 P2 S1 S2 VOUT PWELL1 PWELL2 NWELL1 NWELL2
X10 top1 bottom1 cap_cmim l=75u w=75u
X11 TOP1 BOTTOM1 cap_cmim w=75e-6 l=75e-6 m=1
X12 top1 bottom1 cap_cmim l=75u w=75u
X13 gp2 s2p cap_cmim l=29u w=29u
X14 top2 bottom2 cap_cmim l=75u w=75u
X15 top2 bottom2 cap_cmim l=75u w=75u
X16 top2 bottom2 cap_cmim l=75u w=75u
X17 top1 vout sg13_hv_pmos w=10u l=0.45u ng=1 m=1
.ends pump_core
