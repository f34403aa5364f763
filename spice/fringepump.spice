* ------------------------------------------------------------------------------
* fringepump.spice: top level of the charge-pump macro
* ------------------------------------------------------------------------------
* fringepump_analog holds every analog block. The whole-circuit benches use it
* alone, because the trim sequencer sits unpowered behind the VTEST header
* outside test mode. fringepump adds the routed sequencer, which the flow
* writes to build/trim_sequencer.spice.
*
* fringepump_analog is the reference of the drawn top's LVS, so it holds no
* wire loads. pump_core's well junctions (pump_wells) stand beside it on its
* well ports, and decks that simulate each leaf's extraction add the wiring
* between the blocks from wire_loads.spice.

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
.subckt fringepump VDD VSS EN IBIAS FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 TEST TRIM_START
+ REF_CLK VOUT READY TRIM_CODE0 TRIM_CODE1 TRIM_CODE2 TRIM_CODE3 TRIM_CODE4 TRIM_DONE
xanalog    VDD VSS EN IBIAS FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 TEST VOUT READY
+ SEARCH0 SEARCH1 SEARCH2 SEARCH3 SEARCH4 VTEST CLK PWELL1 PWELL2 NWELL1 NWELL2
+ fringepump_analog
xwells     VDD VSS PWELL1 PWELL2 NWELL1 NWELL2 pump_wells
xsequencer VTEST VSS REF_CLK CLK TRIM_START FUSE0 FUSE1 FUSE2 FUSE3 FUSE4
+ SEARCH0 SEARCH1 SEARCH2 SEARCH3 SEARCH4 TRIM_CODE0 TRIM_CODE1 TRIM_CODE2 TRIM_CODE3
+ TRIM_CODE4 TRIM_DONE trim_sequencer
.ends fringepump

* ------------------------------------------------------------------------------
* Analog top level
* ------------------------------------------------------------------------------
.subckt fringepump_analog VDD VSS EN IBIAS FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 TEST VOUT READY
+ SEARCH0 SEARCH1 SEARCH2 SEARCH3 SEARCH4 VTEST CLK PWELL1 PWELL2 NWELL1 NWELL2

* code select
xselect VDD VSS TEST FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 SEARCH0 SEARCH1 SEARCH2 SEARCH3
+ SEARCH4 VTEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_select

* clock chain
xosc   VDD VSS EN IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK IREADY oscillator
xdiv   VDD VSS EN CLK Q QB divider
xphase VDD VSS EN Q QB P1 P2 S1 S2 phase_generator

* doubler and detector
xcore  VDD VSS EN P1 P2 S1 S2 VOUT PWELL1 PWELL2 NWELL1 NWELL2 pump_core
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

.ends fringepump_analog

.include pump_wells.spice
