* ------------------------------------------------------------------------------
* fringepump.spice: top level of the charge-pump macro
* ------------------------------------------------------------------------------
* SEARCH0..4 and VTEST stay pins until the trim sequencer is placed inside.

.subckt fringepump VDD VSS EN IBIAS FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 TEST VOUT READY
+ SEARCH0 SEARCH1 SEARCH2 SEARCH3 SEARCH4 VTEST

* code select
xselect VDD VSS TEST FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 SEARCH0 SEARCH1 SEARCH2 SEARCH3
+ SEARCH4 VTEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_select

* clock chain
xosc   VDD VSS EN IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK IREADY oscillator
xdiv   VDD VSS EN CLK Q QB divider
xphase VDD VSS EN Q QB P1 P2 S1 S2 phase_generator

* doubler and detector
xcore  VDD VSS EN P1 P2 S1 S2 VOUT PWELL1 PWELL2 NWELL1 NWELL2 pump_core
xwells VDD VSS PWELL1 PWELL2 NWELL1 NWELL2 pump_wells
xready VDD VSS EN VOUT IREADY READY ready_detector

* reservoir, 11 units of 74 x 74 um for 90 pF
* Bottom plates sit on VSS, so their substrate capacitance costs nothing.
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

* estimated wire loads between blocks
xwclk    CLK    VSS cparasitic c=8f
xwq      Q      VSS cparasitic c=5f
xwqb     QB     VSS cparasitic c=5f
xwp1     P1     VSS cparasitic c=10f
xwp2     P2     VSS cparasitic c=10f
xws1     S1     VSS cparasitic c=10f
xws2     S2     VSS cparasitic c=10f
xwiready IREADY VSS cparasitic c=5f
xwvout   VOUT   VSS cparasitic c=50f
.ends fringepump

.include pump_wells.spice
