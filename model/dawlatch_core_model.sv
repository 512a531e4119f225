`timescale 1ns / 1fs

// Real-number model of dawlatch_core: each slice is one threshold and one decision delay,
//   THERM[i] = (VINP - VINN > threshold) at t0 + tau ln(swing / |VINP - VINN - threshold|)
// after the falling CLK edge, with the input taken at that edge. A decision due at the
// next rising CLK edge or later is dropped and THERM keeps its value. Parameters come from
// the file named by +dawlatch_params=PATH.
module dawlatch_core_model (
    input  real        VINP,
    input  real        VINN,
    input  logic       CLK,
    input  logic       PD,
    output logic [6:0] THERM,
    output logic       LCLK,
    output logic       SMPE,
    output logic       SMP
);

  // reset phase (the clock generator's delay line) and SMP's two inverters
  localparam realtime ResetTime = 0.8ns;
  localparam realtime SmpDelay = 0.03ns;

  real swing;
  real threshold[7];
  real t0[7];
  real tau[7];

  function automatic int words(string line);
    int count = 0;
    bit inside_word = 1'b0;
    for (int i = 0; i < line.len(); i++) begin
      bit space = line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r";
      if (!space && !inside_word) count++;
      inside_word = !space;
    end
    return count;
  endfunction

  // parameter file
  initial begin : read_params
    string path, line, word;
    int fd, number, fields, k;
    real a, b, c;
    bit [6:0] seen;
    seen = '0;
    swing = 0.0;
    number = 0;
    if (!$value$plusargs("dawlatch_params=%s", path))
      $fatal(1, "dawlatch_core_model: no parameter file, +dawlatch_params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "dawlatch_core_model: cannot read parameter file %s", path);
    while ($fgets(line, fd) > 0) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      if ($sscanf(line, "%s", word) < 1) continue;
      if (word == "swing") begin
        fields = $sscanf(line, "%s %f", word, a);
        if (words(line) != 2 || fields != 2 || a <= 0.0)
          $fatal(1, "%s:%0d: expected 'swing <volts>' above 0", path, number);
        swing = a;
      end else if (word == "slice") begin
        fields = $sscanf(line, "%s %d %f %f %f", word, k, a, b, c);
        if (words(line) != 5 || fields != 5 || k < -3 || k > 3 || c < 0.0)
          $fatal(1, "%s:%0d: expected 'slice <k -3..3> <threshold> <t0> <tau>'", path, number);
        if (seen[k+3]) $fatal(1, "%s:%0d: slice %0d given twice", path, number, k);
        seen[k+3] = 1'b1;
        threshold[k+3] = a;
        t0[k+3] = b;
        tau[k+3] = c;
      end else begin
        $fatal(1, "%s:%0d: unknown item '%s'", path, number, word);
      end
    end
    $fclose(fd);
    if (swing == 0.0) $fatal(1, "%s: no swing", path);
    if (seen != 7'h7f) $fatal(1, "%s: slices missing, found %b (k = 3 .. -3)", path, seen);
  end

  // header: LCLK is CLK while awake; CLKG tracks while asleep
  logic clkg;
  logic d = 1'b0;
  assign LCLK = CLK & ~PD;
  assign clkg = CLK | PD;

  // clock generator: SMPE rises at the end of the reset phase, falls with the sampling edge
  always @(clkg) d <= #(ResetTime) clkg;
  assign SMPE = clkg & d;
  initial SMP = 1'b0;
  always @(SMPE) SMP <= #(SmpDelay) SMPE;

  // slices
  for (genvar i = 0; i < 7; i++) begin : g_slice
    int unsigned turn = 0;  // comparator cycles, counted at each reset
    logic [32:0] decision;  // {turn, latch} as decided
    logic latch = 1'b0;
    real overdrive, delay;

    // the comparator resets on the rising CLK, which drops a decision still pending;
    // a delay below zero (overdrive far beyond the swing) decides at the edge
    always @(posedge CLK or posedge PD) turn <= turn + 1;

    always @(negedge CLK)
      if (!PD) begin
        overdrive = VINP - VINN - threshold[i];
        if (overdrive != 0.0) begin
          delay = t0[i] + tau[i] * $ln(swing / (overdrive > 0.0 ? overdrive : -overdrive));
          decision <= #((delay > 0.0 ? delay : 0.0) * 1s) {turn, overdrive > 0.0};
        end
      end

    // SR latch, cleared by PD
    always @(decision or PD)
      if (PD) latch = 1'b0;
      else if (decision[32:1] == turn) latch = decision[0];

    assign THERM[i] = latch;
  end

endmodule
