* ------------------------------------------------------------------------------
* divider_stand_in.sp: ideal stand-in for divider in the divider bench
* ------------------------------------------------------------------------------
* CLK, Q and QB are driven by the test deck itself. The stand-in draws 3 uA.
.subckt divider VDD VSS EN CLK Q QB
idd  VDD VSS dc 3u
ren  EN  VSS 1meg
rclk CLK VSS 1meg
rq   Q   VSS 1meg
rqb  QB  VSS 1meg
.ends
