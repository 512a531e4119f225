`timescale 1ps / 1ps

// d_cosim top
// ivlng hands the first node of a d_cosim vector to the leftmost bit, so
// ascending ranges make node k bit k.
module dawlatch_logic_cosim (
    input  logic [0:9] IN,
    output logic [0:3] OUT
);

  dawlatch_logic logic_core (
      .LCLK (IN[0]),
      .RST_N(IN[1]),
      .SLEEP(IN[2]),
      .THERM({IN[9], IN[8], IN[7], IN[6], IN[5], IN[4], IN[3]}),
      .CODE ({OUT[2], OUT[1], OUT[0]}),
      .VALID(OUT[3])
  );

endmodule
