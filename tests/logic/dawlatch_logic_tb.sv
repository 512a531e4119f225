`timescale 1ps / 1ps

module dawlatch_logic_tb;

  localparam int Period = 4000;

  logic       clk = 1'b0;
  logic       lclk;
  logic       rst_n = 1'b0;
  logic       sleep = 1'b0;
  logic       stop_high = 1'b1;
  logic [6:0] therm = '0;
  logic [2:0] code;
  logic       valid;
  int         errors = 0;

  // header model
  // LCLK lags CLK by 50 ps and is held high or low while asleep.
  assign #50 lclk = stop_high ? (clk | sleep) : (clk & ~sleep);

  always #(Period / 2) clk = ~clk;

  dawlatch_logic dut (
      .LCLK (lclk),
      .RST_N(rst_n),
      .SLEEP(sleep),
      .THERM(therm),
      .CODE (code),
      .VALID(valid)
  );

  // code scoreboard
  // THERM settles 1.4 ns after each falling CLK edge, and CODE must show
  // that sample from the second rising LCLK edge after it.
  logic [2:0] sample_want = '0;
  logic [2:0] held_want = '0;
  logic [2:0] code_want = '0;
  logic       checking = 1'b0;

  always @(posedge lclk) begin
    code_want = held_want;
    held_want = sample_want;
    #100;
    if (checking && code !== code_want) begin
      $display("FAIL code %0d, want %0d at %0t", code, code_want, $time);
      errors++;
    end
  end

  function automatic logic [6:0] thermometer(input int count);
    return 7'((1 << count) - 1);
  endfunction

  // A bubble next to the edge of the run leaves a 1-0-1 that reads as its
  // middle code (its count of ones). A bubble further away is removed.
  function automatic logic [2:0] bubble_want(input int count, input int bit_index);
    logic [6:0] pattern;
    pattern = thermometer(count) ^ 7'(1 << bit_index);
    if (bit_index >= count - 2 && bit_index <= count + 1)
      return 3'($countones(pattern));
    return 3'(count);
  endfunction

  task automatic apply(input logic [6:0] pattern, input logic [2:0] want);
    @(negedge clk);
    #1400;
    therm = pattern;
    sample_want = want;
  endtask

  // wake window
  // Samples are numbered by falling CLK edge from the release. An LCLK edge
  // flags the sample before the newest one taken. The first flagged sample
  // must be the 15th or the 16th at every release phase.
  localparam int FirstFlaggedMin = 15;
  localparam int FirstFlaggedMax = 16;

  task automatic wake(input int phase, input logic high, input int want);
    int taken;
    int first;
    stop_high = high;
    @(posedge clk);
    sleep = 1'b1;
    repeat (3) @(posedge clk);
    #(phase);
    sleep = 1'b0;
    taken = 0;
    first = 0;
    fork
      forever @(negedge clk) taken++;
      forever @(posedge lclk) begin
        #100;
        if (valid && first == 0) first = taken - 1;
        if (!valid && first != 0) begin
          $display("FAIL VALID fell after sample %0d", taken - 1);
          errors++;
        end
      end
    join_none
    repeat (24) @(posedge clk);
    disable fork;
    $display("release %0d ps after rising CLK, LCLK stopped %s: first flagged sample %0d",
             phase, high ? "high" : "low", first);
    if (first < FirstFlaggedMin || first > FirstFlaggedMax || first != want) begin
      $display("FAIL first flagged sample %0d, want %0d", first, want);
      errors++;
    end
  endtask

  initial begin
    #(Period + 300);
    rst_n = 1'b1;
    repeat (2) @(posedge lclk);
    checking = 1'b1;

    for (int count = 0; count <= 7; count++) begin
      apply(thermometer(count), 3'(count));
      for (int bit_index = 0; bit_index < 7; bit_index++)
        apply(thermometer(count) ^ 7'(1 << bit_index), bubble_want(count, bit_index));
    end
    repeat (3) @(posedge clk);
    checking = 1'b0;

    wake(50, 1'b1, 16);
    wake(1000, 1'b1, 16);
    wake(1950, 1'b1, 16);
    wake(2050, 1'b1, 15);
    wake(3950, 1'b1, 15);
    wake(50, 1'b0, 15);
    wake(2050, 1'b0, 15);

    // sleep entry mid-clock
    @(posedge clk);
    #1300;
    if (!valid) begin
      $display("FAIL VALID low before sleep entry");
      errors++;
    end
    sleep = 1'b1;
    #1;
    if (valid !== 1'b0) begin
      $display("FAIL VALID still high 1 ps after SLEEP");
      errors++;
    end

    if (errors == 0) $display("PASS dawlatch_logic");
    else $display("FAIL dawlatch_logic, %0d errors", errors);
    $finish;
  end

endmodule
