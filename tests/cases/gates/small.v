module sar_cal (clk,
    dec,
    done,
    en,
    fail,
    code);
 input clk;
 input dec;
 output done;
 input en;
 output fail;
 output [4:0] code;

 wire \cnt[0] ;
 wire net;

 sg13g2_dfrbpq_1 \cnt[0]$_DFF_PN0_  (.RESET_B(net),
    .D(dec),
    .Q(\cnt[0] ),
    .CLK(clk));
 sg13g2_inv_1 _1_ (.Y(code[0]),
    .A(\cnt[0] ));
 sg13g2_inv_1 _2_ (.Y(code[1]), .A(en));
 sg13g2_inv_1 _3_ (.Y(code[2]), .A(en));
 sg13g2_inv_1 _4_ (.Y(code[3]), .A(en));
 sg13g2_inv_1 _5_ (.Y(code[4]), .A(en));
 sg13g2_inv_1 _6_ (.Y(done), .A(en));
 sg13g2_inv_1 _7_ (.Y(fail), .A(en));
 sg13g2_tiehi _8_ (.L_HI(net));
 sg13g2_fill_1 FILLER_0 ();
endmodule
