`timescale 1ns/1ps

// Reset test of the sequencer: no output bit may be unknown under reset or after it
module reset_test;

  localparam time PERIOD = 100ns;
  localparam int CYCLES_AFTER = 64;
  localparam int REPORTED = 10;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       mode_convert = 1'bx;
  logic       random_enable = 1'bx;
  logic [3:0][7:0] threshold = 'x;
  logic [3:0] trim_half = 4'bx;
  logic [3:0] overvoltage = 4'bx;
  logic       self_test = 1'bx;
  logic [3:0] window = 4'bx;
  logic [3:0][7:0] threshold_high = 'x;
  logic [3:0] trim_high = 4'bx;
  logic [2:0] hysteresis = 3'bx;
  logic       decision = 1'bx;

  logic [3:0] sel;
  logic       track;
  logic       reset_top;
  logic       dac_drive;
  logic [7:0] dac_bits;
  logic       dac_trim;
  logic       latch_clk;
  logic [3:0] above;
  logic [3:0] above_high;
  logic [7:0] code;
  logic [1:0] code_channel;
  logic       code_test;
  logic       valid;
  logic [3:0] flag;
  logic [3:0] under;
  logic [3:0] over;
  logic       test_busy;
  logic       test_fail;

  int unknowns = 0;
  int checks = 0;
  int seed = 7;
  bit checking = 1'b0;
  bit comparator_ready = 1'b0;

  monitor_ctrl controller (
      .clk          (clk),
      .rst_n        (rst_n),
      .mode_convert (mode_convert),
      .random_enable(random_enable),
      .threshold0   (threshold[0]),
      .threshold1   (threshold[1]),
      .threshold2   (threshold[2]),
      .threshold3   (threshold[3]),
      .trim_half    (trim_half),
      .overvoltage  (overvoltage),
      .window       (window),
      .threshold_high0(threshold_high[0]),
      .threshold_high1(threshold_high[1]),
      .threshold_high2(threshold_high[2]),
      .threshold_high3(threshold_high[3]),
      .trim_high    (trim_high),
      .hysteresis   (hysteresis),
      .self_test    (self_test),
      .decision     (decision),
      .sel          (sel),
      .track        (track),
      .reset_top    (reset_top),
      .dac_drive    (dac_drive),
      .dac_bits     (dac_bits),
      .dac_trim     (dac_trim),
      .latch_clk    (latch_clk),
      .above        (above),
      .above_high   (above_high),
      .code         (code),
      .code_channel (code_channel),
      .code_test    (code_test),
      .valid        (valid),
      .flag         (flag),
      .under        (under),
      .over         (over),
      .test_busy    (test_busy),
      .test_fail    (test_fail)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Comparator
  // The SR latch after the StrongARM is not reset, so decision is unknown
  // until the first latch clock of a run has resolved it.
  always @(posedge latch_clk) begin
    if (comparator_ready) decision <= #3ns 1'($random(seed));
  end

  // Output check, every 10 ns while checking
  always #10ns begin
    if (checking) begin
      logic [50:0] outputs;
      outputs = {sel, track, reset_top, dac_drive, dac_bits, dac_trim, latch_clk, above, above_high, code,
                 code_channel, code_test, valid, flag, under, over, test_busy, test_fail};
      checks++;
      for (int index = 0; index < $bits(outputs); index++) begin
        if ($isunknown(outputs[index])) begin
          unknowns++;
          if (unknowns <= REPORTED)
            $display("unknown output bit %0d at %0t ns: %b", index, $time, outputs);
        end
      end
    end
  end

  // Configuration from the SoC's registers, unknown until they are loaded
  task automatic configure(input logic convert, input logic random, input logic test);
    mode_convert  = convert;
    random_enable = random;
    self_test     = test;
    threshold     = {8'd1, 8'd200, 8'd111, 8'd30};
    trim_half     = 4'b0101;
    overvoltage   = 4'b1100;
    window        = 4'b0110;
    threshold_high = {8'd9, 8'd220, 8'd140, 8'd90};
    trim_high     = 4'b0011;
    hysteresis    = 3'd3;
  endtask

  task automatic unconfigure();
    mode_convert  = 1'bx;
    random_enable = 1'bx;
    self_test     = 1'bx;
    threshold     = 'x;
    trim_half     = 4'bx;
    overvoltage   = 4'bx;
    window        = 4'bx;
    threshold_high = 'x;
    trim_high     = 4'bx;
    hysteresis    = 3'bx;
  endtask

  // Reset off the clock edges, configuration lost under it
  task automatic reset_and_release(input logic convert, input logic random, input logic test);
    #37ns rst_n = 1'b0;
    comparator_ready = 1'b0;
    decision = 1'bx;
    #20ns unconfigure();
    repeat (6) @(posedge clk);
    configure(convert, random, test);
    repeat (2) @(posedge clk);
    #5ns rst_n = 1'b1;
    #1ns comparator_ready = 1'b1;
    repeat (CYCLES_AFTER) @(posedge clk);
  endtask

  initial begin
    // Power-on reset with the configuration and comparator unknown
    #1ns rst_n = 1'b0;
    #1ns checking = 1'b1;
    repeat (8) @(posedge clk);
    configure(1'b0, 1'b1, 1'b0);
    repeat (2) @(posedge clk);
    #5ns rst_n = 1'b1;
    #1ns comparator_ready = 1'b1;
    repeat (CYCLES_AFTER) @(posedge clk);

    // Conversions, then a reset in the middle of one, off the clock edges
    configure(1'b1, 1'b1, 1'b0);
    repeat (CYCLES_AFTER / 2) @(posedge clk);
    reset_and_release(1'b1, 1'b0, 1'b1);

    // A test round from that release, then a reset in its middle
    reset_and_release(1'b0, 1'b1, 1'b1);

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
