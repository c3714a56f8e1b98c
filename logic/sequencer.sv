// Blanking and wake sequencer
`timescale 1ns/1ps

module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic pd_req,
  input  logic blank,
  output logic pd, track, rec, drive, discharge, rst
);

  localparam logic [4:0] WakeTrackSlot = 5'd5;
  localparam logic [4:0] WakeSampleSlot = 5'd19;
  localparam logic [4:0] WakeDriveSlot = 5'd20;
  localparam logic [4:0] WakeReconnectSlot = 5'd21;
  localparam logic [4:0] WakeSlots = 5'd31;
  localparam logic [4:0] ReconnectSlot = 5'd20;
  localparam logic [4:0] ReleaseSlot = 5'd22;
  localparam logic [4:0] SlotLimit = 5'd31;

  typedef enum logic [2:0] {
    Off     = 3'd0,
    Wake    = 3'd1,
    Record  = 3'd2,
    Blank   = 3'd3,
    Restore = 3'd4
  } state_t;

  state_t     state, state_next;
  logic [4:0] slot, slot_next;
  logic [4:0] wake_slot, wake_slot_next;
  logic       sample_valid, sample_valid_next;
  logic       pd_req_sync, blank_sync;
  logic       pd_next, track_next, rec_next, drive_next, discharge_next, rst_next;

  // Synchronise blank and pd_req
  // The state and output flops below are the second stage, so slot 0 of a change is the edge that
  // first sees it and the outputs move 1 to 2 clock periods after the pin. The first stage has a
  // whole 10 us period to settle before it is used.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_req_sync <= 1'b1;
      blank_sync  <= 1'b0;
    end else begin
      pd_req_sync <= pd_req;
      blank_sync  <= blank;
    end
  end

  // Choose the next state in order of precedence
  always_comb begin
    state_next        = state;
    slot_next         = (slot == SlotLimit) ? slot : slot + 5'd1;
    wake_slot_next    = (wake_slot == WakeSlots) ? wake_slot : wake_slot + 5'd1;
    sample_valid_next = sample_valid;

    if (pd_req_sync) begin
      state_next        = Off;
      slot_next         = '0;
      wake_slot_next    = '0;
      sample_valid_next = 1'b0;
    end else begin
      case (state)
        Off: begin
          wake_slot_next = '0;
          slot_next      = '0;
          state_next     = Wake;
        end

        // A blank before the wake's first tracking slot leaves no valid sample, so its discharge is skipped
        Wake, Record: begin
          if (blank_sync) begin
            state_next        = Blank;
            slot_next         = '0;
            sample_valid_next = wake_slot >= WakeTrackSlot;
          end else if (state == Wake && wake_slot_next == WakeSlots) begin
            state_next = Record;
          end
        end

        Blank: begin
          if (!blank_sync) begin
            state_next = Restore;
            slot_next  = '0;
          end
        end

        Restore: begin
          // A new blank keeps the earlier sample unless tracking has already resumed
          if (blank_sync) begin
            state_next        = Blank;
            slot_next         = '0;
            sample_valid_next = sample_valid | track;
          end else if (slot_next == ReleaseSlot) begin
            if (wake_slot_next == WakeSlots) state_next = Record;
            else state_next = Wake;
          end
        end

        default: state_next = Off;
      endcase
    end
  end

  // Decode the next state's outputs
  always_comb begin
    pd_next        = 1'b0;
    track_next     = 1'b1;
    rec_next       = 1'b1;
    drive_next     = 1'b0;
    discharge_next = 1'b0;
    rst_next       = 1'b1;

    case (state_next)
      Off: pd_next = 1'b1;

      // Keep the electrode off the amplifier and the hold buffer until both are biased
      // Slot 0 opens SW_rec and stops tracking while pd is still high. The buffer tracks again
      // from WakeTrackSlot, samples at WakeSampleSlot and drives ain to the sample, so that SW_rec
      // closes with ain at the electrode's level.
      Wake: begin
        if (wake_slot_next < WakeReconnectSlot) begin
          pd_next    = wake_slot_next == '0;
          track_next = wake_slot_next >= WakeTrackSlot && wake_slot_next < WakeSampleSlot;
          rec_next   = 1'b0;
          drive_next = wake_slot_next >= WakeDriveSlot;
        end
      end

      Record: rst_next = 1'b0;

      // Slot 0 only stops tracking and holds the other switches
      Blank: begin
        track_next = 1'b0;
        if (slot_next == '0) begin
          rec_next   = rec;
          drive_next = drive;
          rst_next   = rst;
        end else begin
          rec_next   = 1'b0;
          drive_next = 1'b1;
        end
      end

      Restore: begin
        if (slot_next < ReconnectSlot) begin
          track_next     = 1'b0;
          rec_next       = 1'b0;
          drive_next     = 1'b1;
          discharge_next = sample_valid_next;
        end
      end

      default: pd_next = 1'b1;
    endcase
  end

  // Register the state and outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= Off;
      slot         <= '0;
      wake_slot    <= '0;
      sample_valid <= 1'b0;
      pd           <= 1'b1;
      track        <= 1'b1;
      rec          <= 1'b1;
      drive        <= 1'b0;
      discharge    <= 1'b0;
      rst          <= 1'b1;
    end else begin
      state        <= state_next;
      slot         <= slot_next;
      wake_slot    <= wake_slot_next;
      sample_valid <= sample_valid_next;
      pd           <= pd_next;
      track        <= track_next;
      rec          <= rec_next;
      drive        <= drive_next;
      discharge    <= discharge_next;
      rst          <= rst_next;
    end
  end

endmodule
