`timescale 1ns/1ps

// Sequencer of the shared SAR path: it visits the four channels in turn,
// samples each one after an optional LFSR offset of 0 to 7 cycles, and then
// either compares it once against its threshold code or runs eight bit trials.
// Each channel takes two sample cycles, one hold cycle and one (fast) or eight
// (conversion) decision cycles; the next channel starts on the edge that
// registers the last decision. Track, sel and latch_clk change on the falling
// edge where the sequence needs it, all other outputs on the rising edge.
// The mode, threshold, trim and polarity inputs are registered when a channel
// starts, and each decision reaches its channel's flag through a deglitch that
// needs eight equal decisions against the flag to move it. A rise of self_test
// puts a test round of ten conversions between two channels: the drivers make
// the charge while the top plate is reset, the sampling gates stay shut, and
// the flags and deglitch counts hold until the channels resume. A channel in
// window mode makes a second compare on the same held sample one cycle later,
// against its overvoltage code, and the undervoltage and overvoltage codes
// move into the window by the hysteresis while their flags are set.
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
    input  logic [3:0] overvoltage,
    input  logic [3:0] window,
    input  logic [7:0] threshold_high0,
    input  logic [7:0] threshold_high1,
    input  logic [7:0] threshold_high2,
    input  logic [7:0] threshold_high3,
    input  logic [3:0] trim_high,
    input  logic [2:0] hysteresis,
    input  logic       self_test,
    input  logic       decision,
    output logic [3:0] sel,
    output logic       track,
    output logic       reset_top,
    output logic       dac_drive,
    output logic [7:0] dac_bits,
    output logic       dac_trim,
    output logic       latch_clk,
    output logic [3:0] above,
    output logic [3:0] above_high,
    output logic [7:0] code,
    output logic [1:0] code_channel,
    output logic       code_test,
    output logic       valid,
    output logic [3:0] flag,
    output logic [3:0] under,
    output logic [3:0] over,
    output logic       test_busy,
    output logic       test_fail
);

  typedef enum logic [1:0] {
    IDLE,
    SAMPLE,
    HOLD,
    DECIDE
  } state_t;

  localparam logic [9:0] LFSR_SEED = 10'b10_1101_1001;
  localparam logic [2:0] DEGLITCH_LAST = 3'd7;
  localparam logic [3:0] TEST_LAST = 4'd9;
  localparam logic [3:0] TEST_COMPARE = 4'd7;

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
  logic [7:0] threshold_next;
  logic [7:0] channel_threshold;
  logic       channel_trim;
  logic       channel_overvoltage;
  logic       channel_window;
  logic [7:0] threshold_high_next;
  logic [7:0] channel_threshold_high;
  logic       channel_trim_high;
  logic       window_second;
  logic       first_decision;
  logic [7:0] first_code;
  logic       first_trim;
  logic       decision_under;
  logic       decision_over;
  logic       under_next;
  logic       over_next;
  logic [2:0] under_count[4];
  logic [2:0] over_count[4];
  logic [7:0] bits_next;
  logic       start;
  logic       finish;
  logic       channel_above;
  logic       out_of_range;
  logic [3:0] polarity;
  logic [2:0] disagree_count[4];
  logic       channel_started;
  logic       self_test_before;
  logic       self_test_rise;
  logic       test_request;
  logic       test_begin;
  logic       test_more;
  logic       test_launch;
  logic [3:0] test_step;
  logic [3:0] launched_step;
  logic [7:0] first_trial;
  logic       test_pass;

  // Test round
  // Steps 0 to 6 check the carry of bit 7 down to bit 1: that bit alone is
  // charged, and bits below it must all come out set, one unit of margin at
  // the last trial. Step 7 compares bit 0 alone against code 0. Steps 8 and 9
  // convert two complementary patterns held half a unit above their codes, so
  // a stuck comparator or SAR bit moves one of them by more than a code.
  function automatic logic [7:0] test_pattern(input logic [3:0] step);
    case (step)
      TEST_COMPARE: return 8'h01;
      4'd8:         return 8'h55;
      4'd9:         return 8'hAA;
      default:      return 8'h80 >> step;
    endcase
  endfunction

  function automatic logic [7:0] test_first_trial(input logic [3:0] step);
    return (step > TEST_COMPARE) ? 8'h80 : 8'h40 >> step;
  endfunction

  function automatic logic test_verdict(input logic [3:0] step, input logic [7:0] result,
                                        input logic compared);
    logic [7:0] pattern;
    pattern = test_pattern(step);
    if (step < TEST_COMPARE) return result == pattern - 8'd1;
    if (step == TEST_COMPARE) return compared;
    return (result == pattern) || (result == pattern - 8'd1) || (result == pattern + 8'd1);
  endfunction

  // LFSR 1 + x^3 + x^10
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lfsr <= LFSR_SEED;
    else lfsr <= {lfsr[8:0], lfsr[9] ^ lfsr[2]};
  end

  // Window codes moved by the hysteresis
  // A set flag's code moves into the window, saturating at the ends of the
  // range. Neither moved code passes the window's middle, so the moved
  // undervoltage code stays below the moved overvoltage code and a rail
  // between two close codes can clear both flags.
  function automatic logic [7:0] moved_under(input logic [7:0] low, input logic [7:0] high,
                                             input logic [2:0] steps, input logic set);
    logic [8:0] raised;
    logic [8:0] middle;
    raised = {1'b0, low} + {6'b0, steps};
    middle = ({1'b0, low} + high) >> 1;
    if (!set) return low;
    if (raised > 9'd255) raised = 9'd255;
    if (low < high && raised > middle) raised = middle;
    return raised[7:0];
  endfunction

  function automatic logic [7:0] moved_over(input logic [7:0] low, input logic [7:0] high,
                                            input logic [2:0] steps, input logic set);
    logic [8:0] lowered;
    logic [8:0] middle;
    lowered = (high >= {5'b0, steps}) ? {1'b0, high} - {6'b0, steps} : 9'd0;
    middle  = ({1'b0, low} + high) >> 1;
    if (!set) return high;
    if (low < high && lowered <= middle) lowered = middle + 9'd1;
    return lowered[7:0];
  endfunction

  assign next_channel = channel_started ? channel + 2'd1 : 2'd0;

  always_comb begin
    case (next_channel)
      2'd0: begin
        threshold_next      = threshold0;
        threshold_high_next = threshold_high0;
      end
      2'd1: begin
        threshold_next      = threshold1;
        threshold_high_next = threshold_high1;
      end
      2'd2: begin
        threshold_next      = threshold2;
        threshold_high_next = threshold_high2;
      end
      default: begin
        threshold_next      = threshold3;
        threshold_high_next = threshold_high3;
      end
    endcase
  end

  assign bits_next = (decision ? dac_bits : dac_bits & ~trial) | (trial >> 1);
  assign finish    = (state == DECIDE) && (converting ? trial[0] : (!channel_window || window_second));
  assign start     = (state == IDLE) || finish;

  // A rise of self_test during a round is ignored; one pending before the
  // round starts is served once.
  assign self_test_rise = self_test && !self_test_before;
  assign test_begin     = start && !test_busy && (test_request || self_test_rise);
  assign test_more      = start && test_busy && (test_step != TEST_LAST);
  assign test_launch    = test_begin || test_more;
  assign launched_step  = test_begin ? 4'd0 : test_step + 4'd1;
  assign first_trial    = test_busy ? test_first_trial(test_step) : 8'b1000_0000;
  assign test_pass      = test_verdict(test_step, bits_next, decision);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      self_test_before <= 1'b0;
      test_request     <= 1'b0;
      test_busy        <= 1'b0;
      test_step        <= '0;
      test_fail        <= 1'b0;
    end else begin
      self_test_before <= self_test;
      if (test_begin) test_request <= 1'b0;
      else if (self_test_rise && !test_busy) test_request <= 1'b1;
      if (test_begin) begin
        test_busy <= 1'b1;
        test_step <= '0;
        test_fail <= 1'b0;
      end else begin
        if (test_more) test_step <= launched_step;
        if (finish && test_busy && !test_pass) test_fail <= 1'b1;
        if (finish && test_busy && test_step == TEST_LAST) test_busy <= 1'b0;
      end
    end
  end

  // Channel decision, from the last trial's code when converting
  assign channel_above = converting ? (bits_next >= channel_threshold) : decision;
  assign out_of_range  = (channel_above == channel_overvoltage);

  // Window decisions. The first compare is against the code that the
  // channel's overvoltage pin names, so that decision keeps its 400 ns.
  assign first_code     = (channel_window && channel_overvoltage) ? channel_threshold_high : channel_threshold;
  assign first_trim     = (channel_window && channel_overvoltage) ? channel_trim_high : channel_trim;
  assign decision_under = converting ? (bits_next >= channel_threshold)
                                     : (channel_overvoltage ? decision : first_decision);
  assign decision_over  = converting ? (bits_next >= channel_threshold_high)
                                     : (channel_overvoltage ? first_decision : decision);
  assign under_next = (decision_under == under[channel] && under_count[channel] == DEGLITCH_LAST)
                      ? !decision_under : under[channel];
  assign over_next  = (decision_over != over[channel] && over_count[channel] == DEGLITCH_LAST)
                      ? decision_over : over[channel];

  // Channel settings, held from the channel's start to its last decision
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      converting             <= 1'b0;
      channel_threshold      <= '0;
      channel_trim           <= 1'b0;
      channel_overvoltage    <= 1'b0;
      channel_window         <= 1'b0;
      channel_threshold_high <= '0;
      channel_trim_high      <= 1'b0;
    end else if (test_launch) begin
      converting        <= launched_step != TEST_COMPARE;
      channel_threshold <= '0;
      channel_trim      <= 1'b0;
      channel_window    <= 1'b0;
    end else if (start) begin
      converting          <= mode_convert;
      channel_trim        <= trim_half[next_channel];
      channel_overvoltage <= overvoltage[next_channel];
      channel_window      <= window[next_channel];
      channel_trim_high   <= trim_high[next_channel];
      if (window[next_channel]) begin
        channel_threshold      <= moved_under(threshold_next, threshold_high_next, hysteresis,
                                              under[next_channel]);
        channel_threshold_high <= moved_over(threshold_next, threshold_high_next, hysteresis,
                                             over[next_channel]);
      end else begin
        channel_threshold      <= threshold_next;
        channel_threshold_high <= threshold_high_next;
      end
    end
  end

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      wait_count   <= '0;
      channel      <= '0;
      trial        <= '0;
      sel_rise     <= '0;
      track_rise   <= 1'b0;
      reset_top    <= 1'b0;
      dac_drive    <= 1'b0;
      dac_bits     <= '0;
      dac_trim     <= 1'b0;
      latch_arm    <= 1'b0;
      above        <= '0;
      above_high   <= '0;
      window_second  <= 1'b0;
      first_decision <= 1'b0;
      code         <= '0;
      code_channel <= '0;
      code_test    <= 1'b0;
      valid        <= 1'b0;
      channel_started <= 1'b0;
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
          sel_rise   <= '0;
          track_rise <= 1'b0;
          dac_drive  <= 1'b1;
          dac_bits   <= converting ? first_trial : first_code;
          dac_trim   <= first_trim;
          trial      <= first_trial;
          latch_arm  <= 1'b1;
          window_second <= 1'b0;
        end
        DECIDE: begin
          if (converting) begin
            dac_bits <= bits_next;
            trial    <= trial >> 1;
          end

          // Second compare of a window channel on the same held sample
          if (!converting && channel_window && !window_second) begin
            window_second  <= 1'b1;
            first_decision <= decision;
            if (!test_busy && channel_overvoltage) above_high[channel] <= decision;
            if (!test_busy && !channel_overvoltage) above[channel] <= decision;
            dac_bits       <= channel_overvoltage ? channel_threshold : channel_threshold_high;
            dac_trim       <= channel_overvoltage ? channel_trim : channel_trim_high;
          end
          if (!converting) begin
            code <= test_busy ? {7'b0, decision} : dac_bits;
          end else if (trial[0]) begin
            code <= bits_next;
          end
          if (finish) begin
            if (!test_busy) above[channel] <= channel_window ? decision_under : channel_above;
            if (!test_busy && channel_window) above_high[channel] <= decision_over;
            code_channel   <= test_busy ? 2'd0 : channel;
            code_test      <= test_busy;
            valid          <= 1'b1;
            dac_drive      <= 1'b0;
            latch_arm      <= 1'b0;
          end
        end
        default: ;
      endcase

      // Test step start: the drivers put the pattern on the plates while the
      // top plate is reset, with the sampling gates shut
      if (test_launch) begin
        state      <= SAMPLE;
        wait_count <= 4'd1;
        reset_top  <= 1'b1;
        dac_drive  <= 1'b1;
        dac_bits   <= test_pattern(launched_step);
        dac_trim   <= launched_step > TEST_COMPARE;
        latch_arm  <= 1'b0;

      // Channel start: select, track and reset the top plate at once
      end else if (start) begin
        state           <= SAMPLE;
        channel         <= next_channel;
        channel_started <= 1'b1;
        wait_count      <= (random_enable ? {1'b0, lfsr[2:0]} : 4'd0) + 4'd1;
        sel_rise        <= 4'b0001 << next_channel;
        track_rise      <= 1'b1;
        reset_top       <= 1'b1;
      end
    end
  end

  // Deglitch
  // A flag moves on the eighth decision in a row that disagrees with it. A
  // decision under a new polarity starts a new count, so that decisions of
  // the old sense never add to it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flag     <= '1;
      polarity <= '0;
      for (int index = 0; index < 4; index++) disagree_count[index] <= '0;
    end else if (finish && !test_busy) begin
      polarity[channel] <= channel_overvoltage;
      if (channel_window) begin
        flag[channel]           <= under_next | over_next;
        disagree_count[channel] <= '0;
      end else if (out_of_range == flag[channel]) begin
        disagree_count[channel] <= '0;
      end else if (polarity[channel] != channel_overvoltage) begin
        disagree_count[channel] <= 3'd1;
      end else if (disagree_count[channel] == DEGLITCH_LAST) begin
        flag[channel]           <= out_of_range;
        disagree_count[channel] <= '0;
      end else begin
        disagree_count[channel] <= disagree_count[channel] + 3'd1;
      end
    end
  end

  // Window deglitch, one count a flag: under follows "below" the moved
  // undervoltage code, over follows "above" the moved overvoltage code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      under <= '1;
      over  <= '1;
      for (int index = 0; index < 4; index++) begin
        under_count[index] <= '0;
        over_count[index]  <= '0;
      end
    end else if (finish && !test_busy && channel_window) begin
      under[channel] <= under_next;
      over[channel]  <= over_next;
      under_count[channel] <= (decision_under != under[channel] || under_count[channel] == DEGLITCH_LAST)
                              ? 3'd0 : under_count[channel] + 3'd1;
      over_count[channel]  <= (decision_over == over[channel] || over_count[channel] == DEGLITCH_LAST)
                              ? 3'd0 : over_count[channel] + 3'd1;

    // A channel out of window mode vouches for neither limit, so a switch
    // into window mode waits for eight good decisions before its flag clears.
    end else if (finish && !test_busy) begin
      under[channel]       <= 1'b1;
      over[channel]        <= 1'b1;
      under_count[channel] <= '0;
      over_count[channel]  <= '0;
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
