// Activity monitor of ck_div, clocked by reg_clk.
`timescale 1ns / 1ps

module gq_clock_monitor #(
  parameter int TOGGLE_CYCLES = 16,     // ck_div cycles between toggles
  parameter int STOP_LIMIT    = 16      // reg_clk cycles without a change
) (
  input  logic clk,
  input  logic clk_rst_n,
  input  logic reg_clk,
  input  logic reg_rst_n,
  output logic stopped,
  output logic stop_event
);

  logic [$clog2(TOGGLE_CYCLES)-1:0] divide;
  logic toggle;
  logic toggle_sync;
  logic toggle_last;
  logic armed;
  logic change;
  logic [$clog2(STOP_LIMIT + 1)-1:0] idle;

  // CK_DIV SIDE
  // The flop toggles only every TOGGLE_CYCLES cycles. Toggling every cycle would alias to a
  // steady level in a slower reg_clk and read as a stopped clock.
  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      divide <= '0;
      toggle <= 1'b0;
    end else begin
      if (divide == ($bits(divide))'(TOGGLE_CYCLES - 1)) begin
        divide <= '0;
        toggle <= !toggle;
      end else begin
        divide <= divide + 1'b1;
      end
    end
  end

  // REG_CLK SIDE
  gq_sync toggle_sync_flops (
    .clk(reg_clk), .rst_n(reg_rst_n), .in(toggle), .out(toggle_sync)
  );

  assign change = toggle_sync != toggle_last;

  // Until ck_div has been seen once, it reads as stopped without a loss of lock, because
  // the logic is starting from reset anyway.
  assign stop_event = armed && !stopped && !change && idle == ($bits(idle))'(STOP_LIMIT - 1);

  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      toggle_last <= 1'b0;
      armed       <= 1'b0;
      stopped     <= 1'b1;
      idle        <= '0;
    end else begin
      toggle_last <= toggle_sync;
      if (change) begin
        idle    <= '0;
        armed   <= 1'b1;
        stopped <= 1'b0;
      end else begin
        if (idle != ($bits(idle))'(STOP_LIMIT)) idle <= idle + 1'b1;
        if (stop_event) stopped <= 1'b1;
      end
    end
  end

endmodule
