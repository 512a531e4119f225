`timescale 1ps / 1fs

// Stimulus player and logger for benches/logic_bench.py, which writes the stimulus
// and checks the log. The macro is dawlatch_model (core model and rtl/dawlatch_logic.sv).
//
// stimulus (+stimulus=PATH), one event a line in time order, time in ps:
//   <t> vin <volts>     VINP - VINN about a 0.6 V common mode
//   <t> sleep <0|1>
//   <t> rst_n <0|1>
//   <t> mask <bits>     nonzero: the logic's THERM is forced to THERM ^ bits; 0: released
//   <t> end 0
// RST_N and SLEEP are unknown until their first events.
// log (+log=PATH):
//   F <t> <vinp> <vinn> <code> <valid>     each falling CLK edge
//   R <t> <therm>                          each rising CLK edge
//   A <t> <sleep> <rst_n> <code> <valid>   1 ps after each SLEEP or RST_N edge
//   DONE <t>
module dawlatch_model_tb;

  localparam int Period = 4000;
  localparam real Vcm = 0.6;

  real        vinp = Vcm;
  real        vinn = Vcm;
  logic       clk = 1'b0;
  logic       rst_n;
  logic       sleep;
  logic [6:0] therm;
  logic [6:0] bubbled;
  logic       smpe;
  logic       smp;
  logic [2:0] code;
  logic       valid;
  int         log_fd;

  dawlatch_model dut (
      .VINP (vinp),
      .VINN (vinn),
      .CLK  (clk),
      .RST_N(rst_n),
      .SLEEP(sleep),
      .THERM(therm),
      .SMPE (smpe),
      .SMP  (smp),
      .CODE (code),
      .VALID(valid)
  );

  // rising edges at 2 ns + k 4 ns, sample k taken at 4 ns + k 4 ns
  initial begin
    #(Period / 2);
    forever begin
      clk = 1'b1;
      #(Period / 2);
      clk = 1'b0;
      #(Period / 2);
    end
  end

  always @(negedge clk)
    $fdisplay(log_fd, "F %0t %.17g %.17g %b %b", $time, vinp, vinn, code, valid);

  always @(posedge clk) $fdisplay(log_fd, "R %0t %b", $time, therm);

  always @(sleep or rst_n) begin
    #1;
    $fdisplay(log_fd, "A %0t %b %b %b %b", $time, sleep, rst_n, code, valid);
  end

  // bubbles
  // A force of the logic's input port acts on the whole THERM net in Icarus, so the
  // model's THERM port shows the bubble too while it is forced.
  task automatic apply_mask(input int bits);
    if (bits != 0) begin
      bubbled = therm ^ 7'(bits);
      force dut.u_logic.THERM = bubbled;
    end else begin
      release dut.u_logic.THERM;
    end
  endtask

  initial begin : player
    string path, kind;
    int fd, fields;
    real t, value;
    $timeformat(-12, 0, "", 0);
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot read stimulus %s", path);
    if (!$value$plusargs("log=%s", path)) $fatal(1, "no +log=PATH");
    log_fd = $fopen(path, "w");
    if (log_fd == 0) $fatal(1, "cannot write log %s", path);
    forever begin
      fields = $fscanf(fd, "%f %s %f\n", t, kind, value);
      if (fields != 3) $fatal(1, "stimulus: bad line after %0t", $time);
      if (t > $realtime) #(t - $realtime);
      if (kind == "vin") begin
        vinp = Vcm + value / 2.0;
        vinn = Vcm - value / 2.0;
      end else if (kind == "sleep") begin
        sleep = value != 0.0;
      end else if (kind == "rst_n") begin
        rst_n = value != 0.0;
      end else if (kind == "mask") begin
        apply_mask(int'(value));
      end else if (kind == "end") begin
        $fdisplay(log_fd, "DONE %0t", $time);
        $fclose(log_fd);
        $finish;
      end else begin
        $fatal(1, "stimulus: unknown event %s", kind);
      end
    end
  end

endmodule
