* rhigh units in series, two between the same nets, a dummy on VSS, and the
* two halves of each input transistor of an A B B A pair, each half of two
* fingers, one half of each drawn with drain and source swapped
.subckt cell VDD VSS VOUT tapo ref
X0 VOUT no1 VSS rhigh l=0.146m w=0.7u b=0
X1 no1 tapo VSS rhigh l=0.146m w=0.7u b=0
X2 tapo VSS VSS rhigh l=0.146m w=0.7u b=0
X3 tapo VSS VSS rhigh l=0.146m w=0.7u b=0
X4 VSS VSS VSS rhigh l=0.146m w=0.7u b=0
X5 da tapo cs cs sg13_lv_pmos ad=1.9p pd=10.76u as=3.4p ps=21.36u w=10u l=1u ng=2 pre_layout=0
X6 db ref cs cs sg13_lv_pmos ad=1.9p pd=10.76u as=3.4p ps=21.36u w=10u l=1u ng=2 pre_layout=0
X7 cs ref db cs sg13_lv_pmos ad=3.4p pd=21.36u as=1.9p ps=10.76u w=10u l=1u ng=2 pre_layout=0
X8 da tapo cs cs sg13_lv_pmos ad=1.9p pd=10.76u as=3.4p ps=21.36u w=10u l=1u ng=2 pre_layout=0
C0 tapo VSS 1e-15
.ends cell
