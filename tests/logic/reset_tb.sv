`timescale 1ps / 1fs

// Reset test, run by benches/reset_test.py on the RTL or on the gate netlist of the logic.
// Macro a is reset by RST_N with SLEEP low, macro b woken by SLEEP with RST_N high from the
// start. Every output bit is checked for x or z 1 ns after each CLK edge, from the third
// rising edge after each release for 24 clocks: CODE follows THERM 1.5 clocks late, and
// in macro b nothing but THERM clears the code pipeline.
module reset_tb;

  localparam int Period = 4000;
  localparam int Checked = 24;
  localparam real Vcm = 0.6;

  real  vinp = Vcm;
  real  vinn = Vcm;
  logic clk = 1'b0;
  logic rst_n_a, sleep_a, rst_n_b, sleep_b;
  logic check_a = 1'b0;
  logic check_b = 1'b0;

  // outputs as {CODE, VALID, THERM, SMPE, SMP}
  logic [12:0] out_a, out_b;
  logic [12:0] unknown_a = '0;
  logic [12:0] unknown_b = '0;

  dawlatch_model a (
      .VINP (vinp),
      .VINN (vinn),
      .CLK  (clk),
      .RST_N(rst_n_a),
      .SLEEP(sleep_a),
      .THERM(out_a[8:2]),
      .SMPE (out_a[1]),
      .SMP  (out_a[0]),
      .CODE (out_a[12:10]),
      .VALID(out_a[9])
  );

  dawlatch_model b (
      .VINP (vinp),
      .VINN (vinn),
      .CLK  (clk),
      .RST_N(rst_n_b),
      .SLEEP(sleep_b),
      .THERM(out_b[8:2]),
      .SMPE (out_b[1]),
      .SMP  (out_b[0]),
      .CODE (out_b[12:10]),
      .VALID(out_b[9])
  );

  // rising edges at 2 ns + k 4 ns
  initial begin
    #(Period / 2);
    forever begin
      clk = 1'b1;
      #(Period / 2);
      clk = 1'b0;
      #(Period / 2);
    end
  end

  // input: a full-scale sine, 7 cycles in 64 samples, updated every 100 ps
  initial begin
    #25;
    forever begin
      vinp = Vcm + 0.245 * $sin(2.0 * 3.14159265358979 * 7.0 / 64.0 * $realtime / Period);
      vinn = 2.0 * Vcm - vinp;
      #100;
    end
  end

  always @(clk) begin
    #1000;
    for (int i = 0; i < 13; i++) begin
      if (check_a && $isunknown(out_a[i])) unknown_a[i] = 1'b1;
      if (check_b && $isunknown(out_b[i])) unknown_b[i] = 1'b1;
    end
  end

  function automatic string bit_name(input int i);
    if (i >= 10) return $sformatf("CODE[%0d]", i - 10);
    if (i == 9) return "VALID";
    if (i >= 2) return $sformatf("THERM[%0d]", i - 2);
    return i == 1 ? "SMPE" : "SMP";
  endfunction

  // from a release `offset` ps after a rising edge, the window opens on the third rising edge
  task automatic window(input int offset, input logic macro_b);
    #(offset);
    repeat (3) @(posedge clk);
    if (macro_b) check_b = 1'b1;
    else check_a = 1'b1;
    repeat (Checked) @(posedge clk);
    #(Period / 2);
    if (macro_b) check_b = 1'b0;
    else check_a = 1'b0;
  endtask

  initial begin
    #100;
    rst_n_a = 1'b0;
    sleep_a = 1'b0;
    rst_n_b = 1'b1;
    sleep_b = 1'b1;
    repeat (3) @(posedge clk);
    fork
      begin
        #1200 rst_n_a = 1'b1;
      end
      window(1200, 1'b0);
      begin
        #1000 sleep_b = 1'b0;
      end
      window(1000, 1'b1);
    join
    // again during conversion, released while CLK is low
    @(posedge clk);
    #700 rst_n_a = 1'b0;
    sleep_b = 1'b1;
    repeat (2) @(posedge clk);
    fork
      begin
        #2700 rst_n_a = 1'b1;
      end
      window(2700, 1'b0);
      begin
        #2300 sleep_b = 1'b0;
      end
      window(2300, 1'b1);
    join
    for (int i = 12; i >= 0; i--) begin
      if (unknown_a[i]) $display("unknown after RST_N: %s", bit_name(i));
      if (unknown_b[i]) $display("unknown after SLEEP: %s", bit_name(i));
    end
    $display("unknown bits %0d", $countones(unknown_a) + $countones(unknown_b));
    $display("DONE");
    $finish;
  end

endmodule
