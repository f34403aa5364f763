* ------------------------------------------------------------------------------
* macro_wires.inc: wiring between the analog blocks, in a deck of the macro
* ------------------------------------------------------------------------------
* The nets of analog_wires.inc one level down, inside the macro instance xdut.
xwires 0 xdut.clk en xdut.xanalog.iready xdut.xanalog.p1 xdut.xanalog.p2
+ xdut.xanalog.q xdut.xanalog.qb xdut.xanalog.s1 xdut.xanalog.s2
+ xdut.xanalog.trim0 xdut.xanalog.trim1 xdut.xanalog.trim2 xdut.xanalog.trim3
+ xdut.xanalog.trim4 vout fringepump_wires
.include ../spice/wire_loads.spice
