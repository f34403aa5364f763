* ------------------------------------------------------------------------------
* ready_stand_in.sp: ideal stand-in for ready_detector in the ready bench
* ------------------------------------------------------------------------------
* READY is driven by the test deck itself. The cut-off switches drop 0.3 mV
* on the VOUT side and 0.6 mV on the VDD side.
.subckt ready_detector VDD VSS EN VOUT IREADY READY
vdout  dout   VSS dc 0.3000
vtapo  tapo   VSS dc 0.2997
vdref  dref   VSS dc 0.3000
vtapr  tapr   VSS dc 0.2994
idd    VDD    VSS dc 3.5u
rload  VOUT   VSS 100meg
ren    EN     VSS 1meg
rbias  IREADY VSS 1meg
rready READY  VSS 1meg
.ends
