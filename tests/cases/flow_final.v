module dawlatch_logic (LCLK,
    RST_N,
    SLEEP,
    VALID,
    CODE,
    THERM);
 input LCLK;
 input RST_N;
 input SLEEP;
 output VALID;
 output [2:0] CODE;
 input [6:0] THERM;

 wire net;
 wire net3;
 wire \therm_q[0] ;
 wire clknet_0_LCLK;

 sg13g2_buf_1 input4 (.A(THERM[0]),
    .X(net3));
 sg13g2_dfrbpq_1 \therm_q[0]$_DFF_PN0_  (.RESET_B(RST_N),
    .D(net3),
    .Q(\therm_q[0] ),
    .CLK(clknet_0_LCLK));
 sg13g2_tiehi \asleep[0]$_DFF_PN1__1  (.L_HI(net));
 sg13g2_buf_2 clkbuf_0_LCLK (.A(LCLK),
    .X(clknet_0_LCLK));
 sg13g2_inv_1 clkload0 (.A(clknet_0_LCLK));
endmodule
