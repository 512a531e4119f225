module dawlatch_logic (
    input  logic       LCLK,
    input  logic       RST_N,
    input  logic       SLEEP,
    input  logic [6:0] THERM,
    output logic [2:0] CODE,
    output logic       VALID
);

  // VALID rises on the 17th LCLK edge that sees SLEEP low (2 synchroniser
  // edges, 14 counts, 1 VALID flop) and flags the code sampled 1.5 clocks
  // before that edge. The first such edge comes just before sample 1 for a
  // release while CLK is low and just after it for a release while CLK is
  // high, so the first flagged sample is 17 - 2 = 15 or 17 - 1 = 16: the
  // specification's 16 clocks after wake, well after 9 (ladder recharged).
  localparam int WakeCount = 14;

  logic [6:0] therm_q;
  logic [6:0] therm_fixed;
  logic [8:0] therm_ext;
  logic [2:0] ones;
  logic [1:0] asleep;
  logic [3:0] count;
  logic       wake_rst_n;

  // bubble correction
  // A 1-0-1 next to the top of the run reads as its middle code.
  assign therm_ext = {1'b0, therm_q, 1'b1};

  always_comb begin
    for (int i = 0; i < 7; i++)
      therm_fixed[i] = (therm_ext[i] & therm_ext[i+1])
                     | (therm_ext[i+1] & therm_ext[i+2])
                     | (therm_ext[i] & therm_ext[i+2]);
  end

  always_comb begin
    ones = '0;
    for (int i = 0; i < 7; i++)
      ones = ones + 3'(therm_fixed[i]);
  end

  // code pipeline
  always_ff @(posedge LCLK or negedge RST_N) begin
    if (!RST_N) begin
      therm_q <= '0;
      CODE    <= '0;
    end else begin
      therm_q <= THERM;
      CODE    <= ones;
    end
  end

  // wake sequence
  // LCLK is stopped while SLEEP is high, so SLEEP clears this state
  // asynchronously and its release is synchronised on the restarted LCLK.
  assign wake_rst_n = RST_N & ~SLEEP;

  always_ff @(posedge LCLK or negedge wake_rst_n) begin
    if (!wake_rst_n) begin
      asleep <= 2'b11;
      count  <= '0;
      VALID  <= 1'b0;
    end else begin
      asleep <= {asleep[0], 1'b0};
      if (!asleep[1] && count != 4'(WakeCount))
        count <= count + 4'd1;
      VALID <= (count == 4'(WakeCount));
    end
  end

endmodule
