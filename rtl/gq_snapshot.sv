// ck_div side of the register handshake, which carries the control bus and the restart request.
`timescale 1ns / 1ps

module gq_snapshot #(
  parameter int WIDTH = 19,
  parameter int CONTROL_WIDTH = 14,
  parameter logic [CONTROL_WIDTH-1:0] CONTROL_RESET = '0
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     req,             // from reg_clk, four-phase
  input  logic                     round_restart,   // bundled with req, steady while req is high
  input  logic [CONTROL_WIDTH-1:0] carried,         // bundled with req, steady while req is high
  input  logic [WIDTH-1:0]         data,
  output logic                     restart,
  output logic [CONTROL_WIDTH-1:0] controls,
  output logic                     ack,
  output logic [WIDTH-1:0]         hold
);

  logic req_sync;
  logic loaded;
  logic capture;

  gq_sync req_sync_flops (
    .clk(clk), .rst_n(rst_n), .in(req), .out(req_sync)
  );

  // carried was set at the reg_clk edge that raised req, so it has been steady for the two
  // synchroniser cycles when it is loaded, and no bit of it is sampled while it moves. The
  // restart is applied one cycle after the load, so that the restart sees the new controls,
  // and one cycle before the capture, so that a round carrying a restart returns the state
  // after it, never a stale one.
  assign restart = loaded && round_restart;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      controls <= CONTROL_RESET;
      loaded   <= 1'b0;
      capture  <= 1'b0;
      ack      <= 1'b0;
      hold     <= '0;
    end else if (capture) begin
      capture <= 1'b0;
      ack     <= 1'b1;
      hold    <= data;
    end else if (loaded) begin
      loaded  <= 1'b0;
      capture <= 1'b1;
    end else if (req_sync && !ack) begin
      loaded   <= 1'b1;
      controls <= carried;
    end else if (!req_sync) begin
      ack <= 1'b0;
    end
  end

endmodule
