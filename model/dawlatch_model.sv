`timescale 1ns / 1fs

// Real-number model of the macro: the core model and the logic (rtl/dawlatch_logic.sv).
module dawlatch_model (
    input  real        VINP,
    input  real        VINN,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SLEEP,
    output logic [6:0] THERM,
    output logic       SMPE,
    output logic       SMP,
    output logic [2:0] CODE,
    output logic       VALID
);

  logic lclk;

  dawlatch_core_model u_core (
      .VINP (VINP),
      .VINN (VINN),
      .CLK  (CLK),
      .PD   (SLEEP),
      .THERM(THERM),
      .LCLK (lclk),
      .SMPE (SMPE),
      .SMP  (SMP)
  );

  dawlatch_logic u_logic (
      .LCLK (lclk),
      .RST_N(RST_N),
      .SLEEP(SLEEP),
      .THERM(THERM),
      .CODE (CODE),
      .VALID(VALID)
  );

endmodule
