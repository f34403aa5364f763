* ------------------------------------------------------------------------------
* ready_en_buffer_stand_in.sp: ideal EN buffer in place of ready_detector
* ------------------------------------------------------------------------------
* en_rail switches at switch_ratio x VDD on EN, rises with EN when polarity is
* 1 and falls when it is -1, and reaches swing x VDD.
.subckt ready_detector VDD VSS EN VOUT IREADY READY
ben    en_rail VSS v = {swing}*v(VDD)*(0.5 + 0.5*{polarity}*tanh((v(EN) - {switch_ratio}*v(VDD))/0.002))
rload  VOUT    VSS 100meg
rbias  IREADY  VSS 1meg
rready READY   VSS 1meg
.ends
