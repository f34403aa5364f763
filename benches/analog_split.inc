* ------------------------------------------------------------------------------
* analog_split.inc: analog top level with a supply for each block
* ------------------------------------------------------------------------------
* The same instances and nets as fringepump_analog, except that each block has
* its own supply pin. tests/test_analog_split.py checks that the two agree once
* every block supply is joined to VDD.
.subckt fringepump_analog_split VDD_SELECT VDD_OSC VDD_DIV VDD_PHASE VDD_CORE VDD_READY
+ VSS EN IBIAS FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 TEST VOUT READY
+ SEARCH0 SEARCH1 SEARCH2 SEARCH3 SEARCH4 VTEST CLK PWELL1 PWELL2 NWELL1 NWELL2

* code select
xselect VDD_SELECT VSS TEST FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 SEARCH0 SEARCH1 SEARCH2 SEARCH3
+ SEARCH4 VTEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_select

* clock chain
xosc   VDD_OSC VSS EN IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK IREADY oscillator
xdiv   VDD_DIV VSS EN CLK Q QB divider
xphase VDD_PHASE VSS EN Q QB P1 P2 S1 S2 phase_generator

* doubler and detector
xcore  VDD_CORE VSS EN P1 P2 S1 S2 VOUT PWELL1 PWELL2 NWELL1 NWELL2 pump_core
xready VDD_READY VSS EN VOUT IREADY READY ready_detector

* reservoir
xres1  VOUT VSS cap_cmim w=74u l=74u
xres2  VOUT VSS cap_cmim w=74u l=74u
xres3  VOUT VSS cap_cmim w=74u l=74u
xres4  VOUT VSS cap_cmim w=74u l=74u
xres5  VOUT VSS cap_cmim w=74u l=74u
xres6  VOUT VSS cap_cmim w=74u l=74u
xres7  VOUT VSS cap_cmim w=74u l=74u
xres8  VOUT VSS cap_cmim w=74u l=74u
xres9  VOUT VSS cap_cmim w=74u l=74u
xres10 VOUT VSS cap_cmim w=74u l=74u
xres11 VOUT VSS cap_cmim w=74u l=74u

.ends fringepump_analog_split
