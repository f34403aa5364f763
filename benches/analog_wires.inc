* ------------------------------------------------------------------------------
* analog_wires.inc: wiring between the blocks of the analog top
* ------------------------------------------------------------------------------
* Only for decks that simulate each leaf's extraction inside fringepump_analog.
* The top's own extraction already holds these loads.
xwires 0 clk en xdut.iready xdut.p1 xdut.p2 xdut.q xdut.qb xdut.s1 xdut.s2
+ xdut.trim0 xdut.trim1 xdut.trim2 xdut.trim3 xdut.trim4 vout fringepump_wires
.include ../spice/wire_loads.spice

.include sequencer_clock.inc
