module helper (a, y);
 input a;
 output y;
endmodule

/* routed stand-in with the top level's ports */
module trim_sequencer (done,
    osc_clk,
    ref_clk,
    rst_n,
    fuse_code,
    search_code,
    trim_code);
 output done;
 input osc_clk;
 input ref_clk;
 input rst_n;
 input [4:0] fuse_code;
 output [4:0] search_code;
 output [4:0] trim_code;

 wire _000_;
 wire \state[0] ;
 wire [1:0] pair;

 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(fuse_code[2]),
    .Q(\state[0] ),
    .CLK(ref_clk));
 sg13g2_inv_1 _101_ (.A(\state[0] ),
    .Y(pair[1]));
 sg13g2_inv_1 clkload0 (.A(osc_clk));
 sg13g2_tielo _102_ (.L_LO(_000_));
 sg13g2_decap_4 FILLER_0_12 ();
 sg13g2_fill_2 FILLER_0_14 ();
 sg13g2_fill_2 FILLER_0_16 ();
 // aliases
 assign search_code[3] = pair[1];
 assign done = _000_;
 assign trim_code[4] = 1'b1;
 assign trim_code[0] = fuse_code[1];
endmodule
