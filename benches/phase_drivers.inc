* ------------------------------------------------------------------------------
* phase_drivers.inc: bench drivers of EN and the four phases into pump_core
* ------------------------------------------------------------------------------
* Each bench source drives the core through 1 kohm and two inverters on
* vdd_logic, so the core sees the edges of a logic gate.

ren en_src en_a 1k
rp1 p1_src p1_a 1k
rp2 p2_src p2_a 1k
rs1 s1_src s1_a 1k
rs2 s2_src s2_a 1k

* inverter pairs
xen1n en_b en_a 0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1
xen1p en_b en_a vdd_logic vdd_logic sg13_lv_pmos w=1u   l=0.13u ng=1
xen2n en_c en_b 0         0         sg13_lv_nmos w=1u   l=0.13u ng=1
xen2p en_c en_b vdd_logic vdd_logic sg13_lv_pmos w=2u   l=0.13u ng=1
xp11n p1_b p1_a 0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1
xp11p p1_b p1_a vdd_logic vdd_logic sg13_lv_pmos w=1u   l=0.13u ng=1
xp12n p1_c p1_b 0         0         sg13_lv_nmos w=1u   l=0.13u ng=1
xp12p p1_c p1_b vdd_logic vdd_logic sg13_lv_pmos w=2u   l=0.13u ng=1
xp21n p2_b p2_a 0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1
xp21p p2_b p2_a vdd_logic vdd_logic sg13_lv_pmos w=1u   l=0.13u ng=1
xp22n p2_c p2_b 0         0         sg13_lv_nmos w=1u   l=0.13u ng=1
xp22p p2_c p2_b vdd_logic vdd_logic sg13_lv_pmos w=2u   l=0.13u ng=1
xs11n s1_b s1_a 0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1
xs11p s1_b s1_a vdd_logic vdd_logic sg13_lv_pmos w=1u   l=0.13u ng=1
xs12n s1_c s1_b 0         0         sg13_lv_nmos w=1u   l=0.13u ng=1
xs12p s1_c s1_b vdd_logic vdd_logic sg13_lv_pmos w=2u   l=0.13u ng=1
xs21n s2_b s2_a 0         0         sg13_lv_nmos w=0.5u l=0.13u ng=1
xs21p s2_b s2_a vdd_logic vdd_logic sg13_lv_pmos w=1u   l=0.13u ng=1
xs22n s2_c s2_b 0         0         sg13_lv_nmos w=1u   l=0.13u ng=1
xs22p s2_c s2_b vdd_logic vdd_logic sg13_lv_pmos w=2u   l=0.13u ng=1
