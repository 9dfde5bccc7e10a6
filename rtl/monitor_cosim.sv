`timescale 1ns/1ps

// The generated simulation model reorders ports, so the d_cosim instance in
// bench/controller.spice reaches the sequencer through vectors, most
// significant bit first. No vector is wider than 32 bits, because ngspice's
// shim sets and reads port bits with a 32-bit shift.
module monitor_cosim (
    input  logic [24:0] control,
    input  logic [31:0] thresholds,
    input  logic [31:0] thresholds_high,
    output logic [31:0] outputs,
    output logic [6:0]  status
);

  logic [3:0] sel;
  logic       track;
  logic       reset_top;
  logic       dac_drive;
  logic [7:0] dac_bits;
  logic       dac_trim;
  logic       latch_clk;
  logic [3:0] above;
  logic [7:0] code;
  logic [1:0] code_channel;
  logic       valid;

  // The analog benches judge the raw decisions, so the flags stay inside.
  monitor_ctrl controller (
      .clk          (control[24]),
      .rst_n        (control[23]),
      .decision     (control[22]),
      .self_test    (control[21]),
      .mode_convert (control[20]),
      .random_enable(control[19]),
      .trim_half    (control[18:15]),
      .overvoltage  (control[14:11]),
      .window       (control[10:7]),
      .trim_high    (control[6:3]),
      .hysteresis   (control[2:0]),
      .threshold_high0(thresholds_high[31:24]),
      .threshold_high1(thresholds_high[23:16]),
      .threshold_high2(thresholds_high[15:8]),
      .threshold_high3(thresholds_high[7:0]),
      .threshold0   (thresholds[31:24]),
      .threshold1   (thresholds[23:16]),
      .threshold2   (thresholds[15:8]),
      .threshold3   (thresholds[7:0]),
      .sel          (sel),
      .track        (track),
      .reset_top    (reset_top),
      .dac_drive    (dac_drive),
      .dac_bits     (dac_bits),
      .dac_trim     (dac_trim),
      .latch_clk    (latch_clk),
      .above        (above),
      .above_high   (status[6:3]),
      .code         (code),
      .code_channel (code_channel),
      .code_test    (status[0]),
      .valid        (valid),
      .flag         (),
      .under        (),
      .over         (),
      .test_busy    (status[2]),
      .test_fail    (status[1])
  );

  // sel0 comes first in the node list
  assign outputs = {sel[0], sel[1], sel[2], sel[3], track, reset_top, dac_drive,
                    dac_bits, dac_trim, latch_clk, above, code, code_channel, valid};

endmodule
