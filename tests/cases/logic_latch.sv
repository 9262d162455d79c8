// Test input: a level-sensitive hold that synthesises to a latch.
`timescale 1ns / 1ps

module gq_logic (
  input  logic enable,
  input  logic d,
  output logic q
);

  always_latch if (enable) q = d;

endmodule
