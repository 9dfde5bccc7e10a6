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
  logic [2:0] upcoming;
  logic [3:0] trim;
  logic       rails_on;
  logic       shift;
  logic       random_enable;
  logic       done;

  logic [31:0] present_codes;
  logic [31:0] upcoming_codes;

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

  function automatic logic [31:0] round_thresholds(logic [2:0] number);
    case (number)
      // A: inputs 1 LSB above
      3'd0: return {CODE0 - 8'd1, CODE1 - 8'd1, CODE2 - 8'd1, CODE3 - 8'd1};
      // B: inputs 1 LSB below
      3'd1: return {CODE0 + 8'd1, CODE1 + 8'd1, CODE2 + 8'd1, CODE3 + 8'd1};
      // C: rails 1 to 3 at 0 V
      3'd2: return {CODE0 - 8'd1, CODE1 - 8'd1, CODE2 - 8'd1, CODE3 - 8'd1};
      // D: half-LSB trim on channels 3 and 1, rails 1 and 3 half an LSB up
      3'd3: return {CODE0 + 8'd1, CODE1 - 8'd1, CODE2 + 8'd1, CODE3 + 8'd1};
      // E: fixed sample instant, channels 0 and 2 above, 1 and 3 below
      default: return {CODE0 - 8'd1, CODE1 + 8'd1, CODE2 - 8'd1, CODE3 + 8'd1};
    endcase
  endfunction

  always_comb begin
    trim     = 4'b0000;
    rails_on = 1'b1;
    shift    = 1'b0;
    case (round)
      3'd2: rails_on = 1'b0;
      3'd3: begin
        trim  = 4'b1010;
        shift = 1'b1;
      end
      default: ;
    endcase
  end

  // The sequencer registers its settings on the edge that starts a channel,
  // which comes before the round advances. Channel 0's threshold and the
  // fixed instant of round E are therefore taken from the coming round while
  // channel 3 runs.
  assign upcoming       = (code_channel == 2'd2) ? round + 3'd1 : round;
  assign present_codes  = round_thresholds(round);
  assign upcoming_codes = round_thresholds(upcoming);
  assign thresholds     = {upcoming_codes[31:24], present_codes[23:0]};
  assign random_enable  = (upcoming < 3'd4);

  assign done = (round == 3'd5);

  // mode_convert 0
  assign settings = {trim, 1'b0, random_enable, rails_on, shift, done};

endmodule
