`timescale 1ns/1ps

// Sequencer of the shared SAR path: it visits the four channels in turn,
// samples each one after an optional LFSR offset of 0 to 7 cycles, and then
// either compares it once against its threshold code or runs eight bit trials.
// Each channel takes two sample cycles, one hold cycle and one (fast) or eight
// (conversion) decision cycles; the next channel starts on the edge that
// registers the last decision. Track, sel and latch_clk change on the falling
// edge where the sequence needs it, all other outputs on the rising edge.
module monitor_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode_convert,
    input  logic       random_enable,
    input  logic [7:0] threshold0,
    input  logic [7:0] threshold1,
    input  logic [7:0] threshold2,
    input  logic [7:0] threshold3,
    input  logic [3:0] trim_half,
    input  logic       decision,
    output logic [3:0] sel,
    output logic       track,
    output logic       reset_top,
    output logic       dac_drive,
    output logic [7:0] dac_bits,
    output logic       dac_trim,
    output logic       latch_clk,
    output logic [3:0] above,
    output logic [7:0] code,
    output logic [1:0] code_channel,
    output logic       valid
);

  typedef enum logic [1:0] {
    IDLE,
    SAMPLE,
    HOLD,
    DECIDE
  } state_t;

  localparam logic [9:0] LFSR_SEED = 10'b10_1101_1001;

  state_t     state;
  logic [3:0] wait_count;
  logic [1:0] channel;
  logic [1:0] next_channel;
  logic       converting;
  logic [7:0] trial;
  logic [9:0] lfsr;
  logic [3:0] sel_rise;
  logic       track_rise;
  logic       track_cut;
  logic       latch_arm;
  logic       latch_rise;
  logic       latch_fall;
  logic [7:0] threshold_selected;
  logic [7:0] bits_next;
  logic       start;

  // LFSR 1 + x^3 + x^10
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lfsr <= LFSR_SEED;
    else lfsr <= {lfsr[8:0], lfsr[9] ^ lfsr[2]};
  end

  always_comb begin
    case (channel)
      2'd0: threshold_selected = threshold0;
      2'd1: threshold_selected = threshold1;
      2'd2: threshold_selected = threshold2;
      default: threshold_selected = threshold3;
    endcase
  end

  assign next_channel = (state == IDLE) ? 2'd0 : channel + 2'd1;
  assign bits_next    = (decision ? dac_bits : dac_bits & ~trial) | (trial >> 1);
  assign start        = (state == IDLE)
                      || ((state == DECIDE) && (!converting || trial[0]));

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      wait_count   <= '0;
      channel      <= '0;
      converting   <= 1'b0;
      trial        <= '0;
      sel_rise     <= '0;
      track_rise   <= 1'b0;
      reset_top    <= 1'b0;
      dac_drive    <= 1'b0;
      dac_bits     <= '0;
      dac_trim     <= 1'b0;
      latch_arm    <= 1'b0;
      above        <= '0;
      code         <= '0;
      code_channel <= '0;
      valid        <= 1'b0;
    end else begin
      valid <= 1'b0;
      case (state)
        SAMPLE: begin
          if (wait_count == 4'd0) begin
            state     <= HOLD;
            reset_top <= 1'b0;
          end else begin
            wait_count <= wait_count - 4'd1;
          end
        end
        HOLD: begin
          state      <= DECIDE;
          converting <= mode_convert;
          sel_rise   <= '0;
          track_rise <= 1'b0;
          dac_drive  <= 1'b1;
          dac_bits   <= mode_convert ? 8'b1000_0000 : threshold_selected;
          dac_trim   <= trim_half[channel];
          trial      <= 8'b1000_0000;
          latch_arm  <= 1'b1;
        end
        DECIDE: begin
          if (converting) begin
            dac_bits <= bits_next;
            trial    <= trial >> 1;
          end
          if (!converting) begin
            above[channel] <= decision;
            code           <= dac_bits;
          end else if (trial[0]) begin
            code <= bits_next;
          end
          if (start) begin
            code_channel <= channel;
            valid        <= 1'b1;
            dac_drive    <= 1'b0;
            latch_arm    <= 1'b0;
          end
        end
        default: ;
      endcase

      // Channel start: select, track and reset the top plate at once
      if (start) begin
        state      <= SAMPLE;
        channel    <= next_channel;
        wait_count <= (random_enable ? {1'b0, lfsr[2:0]} : 4'd0) + 4'd1;
        sel_rise   <= 4'b0001 << next_channel;
        track_rise <= 1'b1;
        reset_top  <= 1'b1;
      end
    end
  end

  // Track and sel end half a cycle after the sample instant
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) track_cut <= 1'b0;
    else track_cut <= (state == HOLD);
  end

  assign sel   = track_cut ? 4'b0000 : sel_rise;
  assign track = track_rise & ~track_cut;

  // Latch clock: high from each falling edge of a decision cycle to the next
  // rising edge. One flop per edge, so their XOR is free of glitches.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) latch_fall <= 1'b0;
    else latch_fall <= latch_arm ? ~latch_rise : latch_rise;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) latch_rise <= 1'b0;
    else latch_rise <= latch_fall;
  end

  assign latch_clk = latch_fall ^ latch_rise;

endmodule
