* three fingers of one PMOS (one drawn with drain and source swapped), one
* finger with its own gate, a MIM unit and a floating box net
.subckt cell VDD VSS A Y
X0 Y A VDD VDD sg13_hv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=0.4u pre_layout=0
X1 VDD A Y VDD sg13_hv_pmos ad=5p pd=12u as=2p ps=6u w=10u l=0.4u pre_layout=0
X2 Y A VDD VDD sg13_hv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=0.4u pre_layout=0
X3 Y VSS VDD VDD sg13_hv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=0.4u pre_layout=0
X4 Y VSS cap_cmim l=75u w=75u
C0 A VSS 1.5e-15
C1 well_1_2_dw VSS 2e-15
C2 well_1_2_dw VDD 1e-15
Rfloat0 well_1_2_dw 0 1e15
.ends cell
