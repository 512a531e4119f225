module dawlatch_logic(LCLK, RST_N, SLEEP, THERM, CODE, VALID);
  input LCLK;
  input RST_N;
  input SLEEP;
  input [6:0] THERM;
  output [2:0] CODE;
  output VALID;
  wire _1_;
  wire [8:0] ext;
  sg13g2_inv_1 _2_ (
    .A(THERM[6]),
    .Y(_1_)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(LCLK),
    .D(ext[8]),
    .Q(CODE[2]),
    .RESET_B(RST_N)
  );
  assign { ext[8], ext[0] } = { _1_, THERM[0] };
endmodule
