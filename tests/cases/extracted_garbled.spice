* a MOS line that lost its width
.subckt cell VDD VSS A Y
X0 Y A VDD VDD sg13_hv_pmos ad=1p pd=4u as=3p ps=8u l=0.4u
.ends cell
