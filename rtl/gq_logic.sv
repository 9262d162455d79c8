// Control logic of gelid-quad: sequencer on ck_div, registers and clock monitor on reg_clk.
`timescale 1ns / 1ps

module gq_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp_q,
  input  logic       s0,
  input  logic       s90,
  input  logic       s180,
  input  logic       s270,
  output logic [2:0] band,
  output logic [7:0] dtrim,
  output logic       cp_en,
  output logic       preset,
  output logic       comp_en,
  output logic [2:0] mon_sel,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail,
  output logic       search_fail,
  input  logic       reg_clk,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata
);

  localparam int SNAPSHOT = 19;
  localparam int CONTROLS = 14;

  logic clk_rst_n, reg_rst_n;

  logic comp_sync;
  logic [3:0] samples_sync;

  logic [CONTROLS-1:0] carried, controls;
  logic       force_band, force_dtrim, skip_calibration;
  logic [2:0] forced_band;
  logic [7:0] forced_dtrim;

  logic       req, round_restart, ack, requested_restart, restart;
  logic [SNAPSHOT-1:0] snapshot, hold;
  logic       stopped, stop_event;
  logic       stopped_sync, stopped_seen, resumed;

  logic       seq_locked, seq_lol, seq_cal_fail, seq_search_fail, seq_duty_b;
  logic [3:0] seq_state;
  logic [2:0] seq_losses;

  // RESETS
  gq_reset_sync clk_reset (.clk(clk), .rst_n(rst_n), .rst_sync_n(clk_rst_n));
  gq_reset_sync reg_reset (.clk(reg_clk), .rst_n(rst_n), .rst_sync_n(reg_rst_n));

  // INPUT SYNCHRONISERS
  gq_sync comp_sync_flops (
    .clk(clk), .rst_n(clk_rst_n), .in(comp_q), .out(comp_sync)
  );

  // s270 is synchronised with the others but not used, since it sits on an edge in lock
  gq_sync #(.WIDTH(4)) sample_sync_flops (
    .clk(clk), .rst_n(clk_rst_n), .in({s270, s180, s90, s0}), .out(samples_sync)
  );

  // SEQUENCER
  gq_sequencer sequencer (
    .clk(clk), .rst_n(clk_rst_n), .restart(restart),
    .comp(comp_sync), .s0(samples_sync[0]), .s90(samples_sync[1]), .s180(samples_sync[2]),
    .force_band(force_band), .forced_band(forced_band),
    .force_dtrim(force_dtrim), .forced_dtrim(forced_dtrim),
    .skip_calibration(skip_calibration),
    .band(band), .dtrim(dtrim), .cp_en(cp_en), .preset(preset), .comp_en(comp_en), .mon_sel(mon_sel),
    .locked(seq_locked), .lol(seq_lol), .cal_fail(seq_cal_fail), .search_fail(seq_search_fail),
    .duty_b_high(seq_duty_b), .step(seq_state), .losses(seq_losses)
  );

  // REGISTER CROSSING
  // The control bus and the status snapshot cross as held buses on one request, never bit by
  // bit, so a code written while forced reaches the line whole.
  assign snapshot = {seq_losses, seq_state, dtrim, band, seq_duty_b};
  assign {force_band, force_dtrim, skip_calibration, forced_band, forced_dtrim} = controls;

  gq_snapshot #(.WIDTH(SNAPSHOT), .CONTROL_WIDTH(CONTROLS), .CONTROL_RESET(14'b0_0_0_000_10000000)) status_snapshot (
    .clk(clk), .rst_n(clk_rst_n), .req(req), .round_restart(round_restart), .carried(carried),
    .data(snapshot), .restart(requested_restart), .controls(controls), .ack(ack), .hold(hold)
  );

  // CLOCK RETURN
  // The monitor's stopped flag is still high when ck_div returns, and its rising edge seen on
  // ck_div restarts the sequence at once. A restart carried by a status round would first wait
  // for the round that the stop left in flight, about 90 ck_div cycles at a 25 MHz reg_clk.
  gq_sync #(.RESET_VALUE(1'b1)) stopped_sync_flops (
    .clk(clk), .rst_n(clk_rst_n), .in(stopped), .out(stopped_sync)
  );

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) stopped_seen <= 1'b1;
    else stopped_seen <= stopped_sync;
  end

  assign resumed = stopped_sync && !stopped_seen;
  assign restart = requested_restart || resumed;

  // REG_CLK DOMAIN
  gq_clock_monitor monitor (
    .clk(clk), .clk_rst_n(clk_rst_n), .reg_clk(reg_clk), .reg_rst_n(reg_rst_n),
    .stopped(stopped), .stop_event(stop_event)
  );

  gq_registers #(.WIDTH(SNAPSHOT)) registers (
    .reg_clk(reg_clk), .rst_n(reg_rst_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .carried(carried), .req(req), .round_restart(round_restart),
    .ack(ack), .hold(hold), .stopped(stopped), .stop_event(stop_event),
    .sequence_locked(seq_locked), .sequence_lol(seq_lol),
    .sequence_cal_fail(seq_cal_fail), .sequence_search_fail(seq_search_fail),
    .locked(locked), .lol(lol), .cal_fail(cal_fail), .search_fail(search_fail)
  );

endmodule
