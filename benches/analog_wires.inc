* ------------------------------------------------------------------------------
* analog_wires.inc: wiring between the blocks of the analog top
* ------------------------------------------------------------------------------
* Only for decks that simulate each leaf's extraction inside fringepump_analog.
* The top's own extraction already holds these loads.
xwires 0 clk en xdut.iready xdut.p1 xdut.p2 xdut.q xdut.qb xdut.s1 xdut.s2
+ xdut.trim0 xdut.trim1 xdut.trim2 xdut.trim3 xdut.trim4 vout fringepump_wires
.include ../spice/wire_loads.spice

* The routed sequencer's osc_clk input loads CLK whether the sequencer is
* powered or not: its clock buffer's pin A (sg13g2_buf_4, 3.70 fF in the kit's
* typical Liberty) and its routed wire (5.13 fF in the flow's SPEF, XW542 of
* build/trim_sequencer.spice).
xseqclk clk 0 cparasitic c=8.83f
