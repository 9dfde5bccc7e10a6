`timescale 1ns/1ps

// The sequencer with the channel model in its loop, as the transistor benches
// run it: the model's decision feeds the sequencer, whose controls drive the
// model. Testbenches reach the controls as loop.controller.* and the model's
// parameters as loop.channel.*.
module monitor_loop (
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
    input  real        rail0,
    input  real        rail1,
    input  real        rail2,
    input  real        rail3,
    output logic [3:0] above,
    output logic [7:0] code,
    output logic [1:0] code_channel,
    output logic       valid,
    output logic [3:0] flag
);

  logic [3:0] sel;
  logic       track;
  logic       reset_top;
  logic       dac_drive;
  logic [7:0] dac_bits;
  logic       dac_trim;
  logic       latch_clk;
  logic       decision;

  // No test round and no window mode in the model benches
  logic       self_test = 1'b0;
  logic       code_test;
  logic       test_busy;
  logic       test_fail;
  logic [3:0] window = 4'b0000;
  logic [7:0] threshold_high0 = 8'd0;
  logic [7:0] threshold_high1 = 8'd0;
  logic [7:0] threshold_high2 = 8'd0;
  logic [7:0] threshold_high3 = 8'd0;
  logic [3:0] trim_high = 4'b0000;
  logic [2:0] hysteresis = 3'd0;
  logic [3:0] above_high;
  logic [3:0] under;
  logic [3:0] over;

  monitor_ctrl controller (.*);

  monitor_channel channel (.*);

endmodule
