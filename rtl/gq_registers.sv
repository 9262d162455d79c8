// Host registers and status outputs, clocked by reg_clk.
`timescale 1ns / 1ps

module gq_registers #(
  parameter int WIDTH = 19
) (
  input  logic             reg_clk,
  input  logic             rst_n,           // synchronised to reg_clk
  input  logic [3:0]       reg_addr,
  input  logic [7:0]       reg_wdata,
  input  logic             reg_we,
  output logic [7:0]       reg_rdata,

  // CONTROL TOWARDS CK_DIV
  output logic [13:0]      carried,         // {force_band, force_dtrim, skip_calibration, forced_band, forced_dtrim}
  output logic             req,
  output logic             round_restart,

  // STATUS FROM CK_DIV
  input  logic             ack,
  input  logic [WIDTH-1:0] hold,
  input  logic             stopped,
  input  logic             stop_event,
  input  logic             sequence_locked,
  input  logic             sequence_lol,
  input  logic             sequence_cal_fail,
  input  logic             sequence_search_fail,

  output logic             locked,
  output logic             lol,
  output logic             cal_fail,
  output logic             search_fail
);

  // ADDRESSES
  localparam logic [3:0] CONTROL      = 4'd0;
  localparam logic [3:0] FORCED_BAND  = 4'd1;
  localparam logic [3:0] FORCED_DTRIM = 4'd2;
  localparam logic [3:0] STATUS       = 4'd3;
  localparam logic [3:0] BAND         = 4'd4;
  localparam logic [3:0] DTRIM        = 4'd5;
  localparam logic [3:0] STATE        = 4'd6;
  localparam logic [3:0] LOSSES       = 4'd7;

  logic       force_band, force_dtrim, skip_calibration;
  logic [2:0] forced_band;
  logic [7:0] forced_dtrim;
  logic       ack_sync;
  logic       locked_sync, lol_sync, cal_fail_sync, search_fail_sync;
  logic       settling;
  logic       held_lol;
  logic       locked_next;
  logic       host_restart;
  logic       restart_pending;
  logic       restart_event;
  logic       stale;
  logic       start_round;
  logic       copy;
  logic [WIDTH-1:0] copied;
  logic       duty_b_high;
  logic [2:0] band;
  logic [7:0] dtrim;
  logic [3:0] state;
  logic [2:0] snapshot_losses;
  logic [2:0] seen_losses;
  logic [7:0] loss_count;
  logic [1:0] new_losses;
  logic [8:0] loss_sum;

  // Snapshot fields, in the order gq_logic packs them
  assign {snapshot_losses, state, dtrim, band, duty_b_high} = copied;

  gq_sync ack_sync_flops (
    .clk(reg_clk), .rst_n(rst_n), .in(ack), .out(ack_sync)
  );

  // Each flag is a level held for many ck_div cycles, so it crosses on its own synchroniser.
  gq_sync #(.WIDTH(4)) flag_sync_flops (
    .clk(reg_clk), .rst_n(rst_n),
    .in({sequence_search_fail, sequence_cal_fail, sequence_lol, sequence_locked}),
    .out({search_fail_sync, cal_fail_sync, lol_sync, locked_sync})
  );

  // HANDSHAKE
  // A round that was in flight when a restart was asked for may carry stale status, so it
  // is dropped and only the round carrying the restart is copied. The clock monitor's restart
  // reaches the sequencer on ck_div directly, and every round started before ck_div was seen
  // again is dropped.
  assign host_restart  = reg_we && reg_addr == CONTROL && reg_wdata[3];
  assign restart_event = host_restart || stop_event;
  assign start_round   = !req && !ack_sync;
  assign copy          = req && ack_sync && !restart_pending && !restart_event && !stopped && !stale;

  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      req             <= 1'b0;
      round_restart   <= 1'b0;
      carried         <= {3'b000, 3'd0, 8'd128};
      restart_pending <= 1'b0;
      stale           <= 1'b0;
    end else if (start_round) begin
      req             <= 1'b1;
      round_restart   <= restart_pending;
      carried         <= {force_band, force_dtrim, skip_calibration, forced_band, forced_dtrim};
      restart_pending <= host_restart;
      stale           <= stopped || stop_event;
    end else begin
      if (req && ack_sync) req <= 1'b0;
      restart_pending <= restart_pending || host_restart;
      if (stop_event) stale <= 1'b1;
    end
  end

  // STATUS PINS
  // The pins follow the synchronised flags of the sequence, two or three reg_clk edges behind
  // it. From a restart or a stop of ck_div until the first round copied after it, the flags
  // still show the sequence before the restart, so locked, cal_fail and search_fail are held
  // low. locked is also held low while lol is high, because the two flags cross on separate
  // synchronisers and must never show high together.
  assign locked_next = locked_sync && !lol_sync && !settling && !restart_event && !stopped;

  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      settling    <= 1'b0;
      held_lol    <= 1'b0;
      locked      <= 1'b0;
      lol         <= 1'b0;
      cal_fail    <= 1'b0;
      search_fail <= 1'b0;
    end else begin
      if (restart_event) settling <= 1'b1;
      else if (copy) settling <= 1'b0;

      if (stop_event) held_lol <= 1'b1;
      else if (locked_next) held_lol <= 1'b0;

      locked      <= locked_next;
      lol         <= (lol_sync || held_lol || stop_event) && !locked_next;
      cal_fail    <= cal_fail_sync && !settling && !restart_event;
      search_fail <= search_fail_sync && !settling && !restart_event;
    end
  end

  // CODES AND STATE
  // reset to no losses, state 1, dtrim 128, band 0, duty B low
  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) copied <= {3'd0, 4'd1, 8'd128, 3'd0, 1'b0};
    else if (copy) copied <= hold;
  end

  // LOSS-OF-LOCK COUNT
  // The sequencer's own losses arrive as a wrapping count and are taken one a cycle.
  assign new_losses = {1'b0, stop_event} + {1'b0, seen_losses != snapshot_losses};
  assign loss_sum   = {1'b0, loss_count} + {7'd0, new_losses};

  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      seen_losses <= 3'd0;
      loss_count  <= 8'd0;
    end else begin
      if (seen_losses != snapshot_losses) seen_losses <= seen_losses + 1'b1;
      loss_count <= loss_sum[8] ? 8'd255 : loss_sum[7:0];
    end
  end

  // CONTROL REGISTERS
  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      force_band       <= 1'b0;
      force_dtrim      <= 1'b0;
      skip_calibration <= 1'b0;
      forced_band      <= 3'd0;
      forced_dtrim     <= 8'd128;
    end else if (reg_we) begin
      case (reg_addr)
        CONTROL: begin
          force_band       <= reg_wdata[0];
          force_dtrim      <= reg_wdata[1];
          skip_calibration <= reg_wdata[2];
        end
        FORCED_BAND:  forced_band  <= reg_wdata[2:0];
        FORCED_DTRIM: forced_dtrim <= reg_wdata;
        default: ;
      endcase
    end
  end

  // READ DATA
  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= 8'd0;
    else begin
      case (reg_addr)
        CONTROL:      reg_rdata <= {4'd0, restart_pending || (req && round_restart),
                                    skip_calibration, force_dtrim, force_band};
        FORCED_BAND:  reg_rdata <= {5'd0, forced_band};
        FORCED_DTRIM: reg_rdata <= forced_dtrim;
        STATUS:       reg_rdata <= {2'd0, duty_b_high, stopped, search_fail, cal_fail, lol, locked};
        BAND:         reg_rdata <= {5'd0, band};
        DTRIM:        reg_rdata <= dtrim;
        STATE:        reg_rdata <= {4'd0, state};
        LOSSES:       reg_rdata <= loss_count;
        default:      reg_rdata <= 8'd0;
      endcase
    end
  end

endmodule
