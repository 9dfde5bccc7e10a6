`timescale 1ns/1ps

// The generated simulation model reorders ports, so the d_cosim instance in
// bench/controller.spice reaches the sequencer through vectors, most
// significant bit first. No vector is wider than 32 bits, because ngspice's
// shim sets and reads port bits with a 32-bit shift.
module monitor_cosim (
    input  logic [9:0]  control,
    input  logic [31:0] thresholds,
    output logic [31:0] outputs,
    output logic [2:0]  test_status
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

  // The outputs vector has no spare bit, and the analog benches judge the raw
  // decisions, so the polarity is tied and the flags stay inside.
  monitor_ctrl controller (
      .clk          (control[9]),
      .rst_n        (control[8]),
      .decision     (control[7]),
      .self_test    (control[6]),
      .mode_convert (control[5]),
      .random_enable(control[4]),
      .trim_half    (control[3:0]),
      .overvoltage  (4'b0000),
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
      .code         (code),
      .code_channel (code_channel),
      .code_test    (test_status[0]),
      .valid        (valid),
      .flag         (),
      .test_busy    (test_status[2]),
      .test_fail    (test_status[1])
  );

  // sel0 comes first in the node list
  assign outputs = {sel[0], sel[1], sel[2], sel[3], track, reset_top, dac_drive,
                    dac_bits, dac_trim, latch_clk, above, code, code_channel, valid};

endmodule
