// ck_div side of the status handshake, which also carries the restart request.
`timescale 1ns / 1ps

module gq_snapshot #(
  parameter int WIDTH = 23
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             req,             // from reg_clk, four-phase
  input  logic             round_restart,   // bundled with req, steady while req is high
  input  logic [WIDTH-1:0] data,
  output logic             restart,
  output logic             ack,
  output logic [WIDTH-1:0] hold
);

  logic req_sync;
  logic capture;

  gq_sync req_sync_flops (
    .clk(clk), .rst_n(rst_n), .in(req), .out(req_sync)
  );

  // The restart is applied one cycle before the capture, so that a round carrying a
  // restart returns the state after it, never a stale locked.
  assign restart = req_sync && !ack && !capture && round_restart;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      capture <= 1'b0;
      ack     <= 1'b0;
      hold    <= '0;
    end else if (capture) begin
      capture <= 1'b0;
      ack     <= 1'b1;
      hold    <= data;
    end else if (req_sync && !ack) begin
      capture <= 1'b1;
    end else if (!req_sync) begin
      ack <= 1'b0;
    end
  end

endmodule
