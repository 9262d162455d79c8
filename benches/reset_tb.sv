// Reset test of gq_logic: every output bit must be known while rst_n is held low.
`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUT_BITS = 29;
  localparam real CK_DIV_HALF = 1.25;   // 400 MHz, the slowest ck_div
  localparam real REG_CLK_HALF = 2.5;    // 200 MHz, the fastest host clock

  logic       clk = 1'b0;
  logic       reg_clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       comp_q = 1'bx;
  logic       s0 = 1'bx, s90 = 1'bx, s180 = 1'bx, s270 = 1'bx;
  logic [3:0] reg_addr = 4'bx;
  logic [7:0] reg_wdata = 8'bx;
  logic       reg_we = 1'bx;

  logic [2:0] band;
  logic [7:0] dtrim;
  logic       cp_en, preset, comp_en;
  logic [2:0] mon_sel;
  logic       locked, lol, cal_fail, search_fail;
  logic [7:0] reg_rdata;

  logic ck_div_running = 1'b0;
  logic reg_clk_running = 1'b0;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown;
  int samples;

  gq_logic dut (.*);

  assign outputs = {band, dtrim, cp_en, preset, comp_en, mon_sel, locked, lol, cal_fail, search_fail,
                    reg_rdata};

  // CLOCKS
  always #(CK_DIV_HALF) if (ck_div_running) clk = !clk;
  always #(REG_CLK_HALF) if (reg_clk_running) reg_clk = !reg_clk;

  task automatic sample();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    samples++;
  endtask

  // Samples every 0.3 ns over a time, so that no clock phase is missed
  task automatic watch(input string name, input real span);
    unknown = '0;
    samples = 0;
    repeat (int'(span / 0.3)) begin
      #0.3;
      sample();
    end
    $display("RESULT phase=%s samples=%0d unknown=%b", name, samples, unknown);
  endtask

  initial begin
    #1 rst_n = 1'b0;

    watch("clocks_still", 10.0);

    reg_clk_running = 1'b1;
    watch("ck_div_still", 40.0);

    ck_div_running = 1'b1;
    watch("clocks_running", 100.0);

    // Released with known inputs, reading every address
    comp_q = 1'b0;
    {s0, s90, s180, s270} = 4'b0100;
    reg_we = 1'b0;
    reg_wdata = 8'd0;
    reg_addr = 4'd0;
    #2 rst_n = 1'b1;
    fork
      watch("released", 200.0);
      repeat (32) @(negedge reg_clk) reg_addr = reg_addr + 1'b1;
    join

    $display("OUTPUT_BITS %0d", OUTPUT_BITS);
    $display("END");
    $finish;
  end

endmodule
