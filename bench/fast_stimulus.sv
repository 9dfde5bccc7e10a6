`timescale 1ns/1ps

// Thresholds, trim and rail settings for the fast-compare bench, in five
// rounds of one compare per channel. A round ends at the valid of channel 3.
// valid and code_channel change on the same clock edge, so the channel of
// each valid is read at its falling edge, when code_channel is settled, and
// the round advances at the rising edge of the next one.
module fast_stimulus (
    input  logic [3:0]  inputs,
    output logic [8:0]  settings,
    output logic [31:0] thresholds
);

  // Channel input codes, the rails give vin = code * LSB
  localparam logic [7:0] CODE0 = 8'd29;
  localparam logic [7:0] CODE1 = 8'd112;
  localparam logic [7:0] CODE2 = 8'd30;
  localparam logic [7:0] CODE3 = 8'd111;

  logic       rst_n;
  logic       valid;
  logic [1:0] code_channel;
  logic [1:0] next_channel;
  logic [2:0] round;
  logic [3:0] trim;
  logic       rails_on;
  logic       shift;
  logic       random_enable;
  logic       done;

  assign {rst_n, valid, code_channel} = inputs;

  // Reset values are all zero, the state the model starts in
  always_ff @(negedge valid or negedge rst_n) begin
    if (!rst_n) next_channel <= 2'd0;
    else next_channel <= code_channel + 2'd1;
  end

  always_ff @(posedge valid or negedge rst_n) begin
    if (!rst_n) round <= 3'd0;
    else if (next_channel == 2'd3 && !done) round <= round + 3'd1;
  end

  always_comb begin
    trim     = 4'b0000;
    rails_on = 1'b1;
    shift    = 1'b0;
    case (round)
      // A: inputs 1 LSB above
      3'd0: thresholds = {CODE0 - 8'd1, CODE1 - 8'd1, CODE2 - 8'd1, CODE3 - 8'd1};
      // B: inputs 1 LSB below
      3'd1: thresholds = {CODE0 + 8'd1, CODE1 + 8'd1, CODE2 + 8'd1, CODE3 + 8'd1};
      // C: rails 1 to 3 at 0 V
      3'd2: begin
        thresholds = {CODE0 - 8'd1, CODE1 - 8'd1, CODE2 - 8'd1, CODE3 - 8'd1};
        rails_on   = 1'b0;
      end
      // D: half-LSB trim on channels 3 and 1, rails 1 and 3 half an LSB up
      3'd3: begin
        thresholds = {CODE0 + 8'd1, CODE1 - 8'd1, CODE2 + 8'd1, CODE3 + 8'd1};
        trim       = 4'b1010;
        shift      = 1'b1;
      end
      // E: fixed sample instant, channels 0 and 2 above, 1 and 3 below
      default: thresholds = {CODE0 - 8'd1, CODE1 + 8'd1, CODE2 - 8'd1, CODE3 + 8'd1};
    endcase
  end

  // The sequencer reads random_enable on the edge that starts a channel, which
  // comes before the round advances, so the fixed instant is set while
  // channel 3 of round D runs and channel 0 of round E starts without offset.
  assign random_enable = !(round >= 3'd4 || (round == 3'd3 && code_channel == 2'd2));

  assign done = (round == 3'd5);

  // mode_convert 0
  assign settings = {trim, 1'b0, random_enable, rails_on, shift, done};

endmodule
