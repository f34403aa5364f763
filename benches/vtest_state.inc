* sequencer state near the counter's largest carry
* ------------------------------------------------------------------------------
* vtest_state.inc: flip-flop states at the start of the VTEST bench
* ------------------------------------------------------------------------------
* Each flip-flop's slave node (net5, the Q level) is held during the operating
* point, and every master follows its D input while both clocks are low. The
* count starts at 1019, so the fifth rising edge of osc_clk takes it from 1023
* to 1024 with every count bit toggling. The reference domain is left in its
* reset state with the reset synchronisers released and the gate open.

* oscillator domain
.ic v(xsequencer.xgate_last__dff_pn0_.net5)={vdd}
.ic v(xsequencer.xgate_meta__dff_pn0_.net5)={vdd}
.ic v(xsequencer.xgate_sync__dff_pn0_.net5)={vdd}
.ic v(xsequencer.xosc_rst_meta__dff_pn0_.net5)={vdd}
.ic v(xsequencer.xosc_rst_n__dff_pn0_.net5)={vdd}
.ic v(xsequencer.xcount_0___dffe_pn0p_.net5)={vdd}
.ic v(xsequencer.xcount_1___dffe_pn0p_.net5)={vdd}
.ic v(xsequencer.xcount_2___dffe_pn0p_.net5)=0
.ic v(xsequencer.xcount_3___dffe_pn0p_.net5)={vdd}
.ic v(xsequencer.xcount_4___dffe_pn0p_.net5)={vdd}
.ic v(xsequencer.xcount_5___dffe_pn0p_.net5)={vdd}
.ic v(xsequencer.xcount_6___dffe_pn0p_.net5)={vdd}
.ic v(xsequencer.xcount_7___dffe_pn0p_.net5)={vdd}
.ic v(xsequencer.xcount_8___dffe_pn0p_.net5)={vdd}
.ic v(xsequencer.xcount_9___dffe_pn0p_.net5)={vdd}
.ic v(xsequencer.xcount_10___dffe_pn0p_.net5)=0

* reference domain
.ic v(xsequencer.xack_meta__dff_pn0_.net5)={vdd}
.ic v(xsequencer.xack_sync__dff_pn0_.net5)={vdd}
.ic v(xsequencer.xbit_index_0___dffe_pn0p_.net5)=0
.ic v(xsequencer.xbit_index_1___dffe_pn0p_.net5)=0
.ic v(xsequencer.xbit_index_2___dffe_pn1p_.net5)=0
.ic v(xsequencer.xcode_0___dffe_pn0p_.net5)=0
.ic v(xsequencer.xcode_1___dffe_pn0p_.net5)=0
.ic v(xsequencer.xcode_2___dffe_pn0p_.net5)=0
.ic v(xsequencer.xcode_3___dffe_pn0p_.net5)=0
.ic v(xsequencer.xcode_4___dffe_pn0p_.net5)=0
.ic v(xsequencer.xdone__dffe_pn0p_.net5)=0
.ic v(xsequencer.xfinal_step__dffe_pn0p_.net5)=0
.ic v(xsequencer.xgate__dffe_pn0p_.net5)={vdd}
.ic v(xsequencer.xkept_count_0___dffe_pn0p_.net5)=0
.ic v(xsequencer.xkept_count_10___dffe_pn0p_.net5)=0
.ic v(xsequencer.xkept_count_1___dffe_pn0p_.net5)=0
.ic v(xsequencer.xkept_count_2___dffe_pn0p_.net5)=0
.ic v(xsequencer.xkept_count_3___dffe_pn0p_.net5)=0
.ic v(xsequencer.xkept_count_4___dffe_pn0p_.net5)=0
.ic v(xsequencer.xkept_count_5___dffe_pn0p_.net5)=0
.ic v(xsequencer.xkept_count_6___dffe_pn0p_.net5)=0
.ic v(xsequencer.xkept_count_7___dffe_pn0p_.net5)=0
.ic v(xsequencer.xkept_count_8___dffe_pn0p_.net5)=0
.ic v(xsequencer.xkept_count_9___dffe_pn0p_.net5)=0
.ic v(xsequencer.xkept_valid__dffe_pn0p_.net5)=0
.ic v(xsequencer.xref_rst_meta__dff_pn0_.net5)={vdd}
.ic v(xsequencer.xref_rst_n__dff_pn0_.net5)={vdd}
.ic v(xsequencer.xrejected_count_0___dffe_pn0p_.net5)=0
.ic v(xsequencer.xrejected_count_10___dffe_pn0p_.net5)=0
.ic v(xsequencer.xrejected_count_1___dffe_pn0p_.net5)=0
.ic v(xsequencer.xrejected_count_2___dffe_pn0p_.net5)=0
.ic v(xsequencer.xrejected_count_3___dffe_pn0p_.net5)=0
.ic v(xsequencer.xrejected_count_4___dffe_pn0p_.net5)=0
.ic v(xsequencer.xrejected_count_5___dffe_pn0p_.net5)=0
.ic v(xsequencer.xrejected_count_6___dffe_pn0p_.net5)=0
.ic v(xsequencer.xrejected_count_7___dffe_pn0p_.net5)=0
.ic v(xsequencer.xrejected_count_8___dffe_pn0p_.net5)=0
.ic v(xsequencer.xrejected_count_9___dffe_pn0p_.net5)=0
.ic v(xsequencer.xrejected_valid__dffe_pn0p_.net5)=0
.ic v(xsequencer.xstate_0___dff_pn1_.net5)=0
.ic v(xsequencer.xstate_1___dff_pn0_.net5)=0
.ic v(xsequencer.xstate_2___dff_pn0_.net5)=0
.ic v(xsequencer.xstate_4___dff_pn0_.net5)=0
.ic v(xsequencer.xstate_5___dff_pn0_.net5)=0
.ic v(xsequencer.xstate_6___dff_pn0_.net5)=0
.ic v(xsequencer.xtrial_0___dffe_pn0p_.net5)=0
.ic v(xsequencer.xtrial_1___dffe_pn0p_.net5)=0
.ic v(xsequencer.xtrial_2___dffe_pn0p_.net5)=0
.ic v(xsequencer.xtrial_3___dffe_pn0p_.net5)=0
.ic v(xsequencer.xtrial_4___dffe_pn1p_.net5)=0
.ic v(xsequencer.xtrim_code_0___dffe_pn0p_.net5)=0
.ic v(xsequencer.xtrim_code_1___dffe_pn0p_.net5)=0
.ic v(xsequencer.xtrim_code_2___dffe_pn0p_.net5)=0
.ic v(xsequencer.xtrim_code_3___dffe_pn0p_.net5)=0
.ic v(xsequencer.xtrim_code_4___dffe_pn0p_.net5)=0
.ic v(xsequencer.xwait_cycles_0___dffe_pn0p_.net5)=0
.ic v(xsequencer.xwait_cycles_1___dffe_pn0p_.net5)=0
.ic v(xsequencer.xwait_cycles_2___dffe_pn0p_.net5)=0
.ic v(xsequencer.xwait_cycles_3___dffe_pn0p_.net5)=0
.ic v(xsequencer.xwait_cycles_4___dffe_pn0p_.net5)=0
.ic v(xsequencer.xwindow_acked__dffe_pn0p_.net5)={vdd}
