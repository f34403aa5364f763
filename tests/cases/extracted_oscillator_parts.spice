* two unit fingers of a thin-oxide mirror, a shorted dummy pair, a bent rppd
* and a MIM unit, as Magic writes them for the oscillator
.subckt osc VDD VSS BIAS RAMP VREF
X0 RAMP BIAS VDD VDD sg13_lv_pmos ad=0.1p pd=1.4u as=0.2p ps=2u w=0.5u l=1u pre_layout=0
X1 VDD BIAS RAMP VDD sg13_lv_pmos ad=0.3p pd=2.6u as=0.1p ps=1.4u w=0.5u l=1u pre_layout=0
X2 VDD VDD VDD VDD sg13_lv_pmos ad=0.4p pd=3u as=0.2p ps=1u w=0.5u l=1u pre_layout=0
X3 VDD VDD VDD VDD sg13_lv_pmos ad=0.2p pd=1u as=0.4p ps=3u w=0.5u l=1u pre_layout=0
X4 VSS VREF VSS rppd l=28.2u w=0.5u b=15 ps=0.18u
X5 RAMP VSS cap_cmim l=10u w=10u
C0 RAMP VREF 0.5e-15
.ends osc
