* ------------------------------------------------------------------------------
* sequencer_clock.inc: the routed sequencer's clock input on CLK
* ------------------------------------------------------------------------------
* For decks without the sequencer. Its osc_clk input loads CLK whether the
* sequencer is powered or not: its clock buffer's pin A (sg13g2_buf_4, 3.70 fF
* in the kit's typical Liberty) and its routed wire (5.13 fF in the flow's
* SPEF, XW542 of build/trim_sequencer.spice).
xseqclk clk 0 cparasitic c=8.83f
