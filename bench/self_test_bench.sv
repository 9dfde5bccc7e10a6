`timescale 1ns/1ps

// Self-checking bench of the sequencer's test round around the channel model.
// +scenario=round runs one round from reset release and prints its verdict,
// the form in which every fault case runs; +scenario=sequence runs the round
// between channels, with its start, hold and reset cases. A fault sits between
// the sequencer and the model: +stuck_decision=V holds the comparator's
// output, +stuck_bit=N with +stuck_value=V one DAC bit.
module self_test_bench;

  localparam time PERIOD = 100ns;
  localparam real LSB = 0.9 / 256.0;
  localparam int DEGLITCH = 8;
  localparam int ROUND_LIMIT = 200;
  localparam int TEST_CONVERSIONS = 10;

  // Inputs
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       mode_convert = 1'b0;
  logic       random_enable = 1'b1;
  logic [7:0] threshold[4];
  logic [3:0] trim_half = 4'b0000;
  logic [3:0] overvoltage = 4'b0000;
  logic       self_test = 1'b0;
  logic [3:0] window = 4'b0000;
  logic [7:0] threshold_high[4] = '{8'd0, 8'd0, 8'd0, 8'd0};
  logic [3:0] trim_high = 4'b0000;
  logic [2:0] hysteresis = 3'd0;
  real        rail[4];
  real        ratio[4];

  // Outputs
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
  logic       decision;

  // Fault between the sequencer and the model
  logic       model_decision;
  logic [7:0] model_bits;
  int         stuck_decision = -1;
  int         stuck_bit = -1;
  int         stuck_value = 0;

  // Tally
  int checks = 0;
  int failures = 0;
  int cycle = 0;
  int round_start = 0;
  int release_cycle = 0;
  int round_end = 0;
  int rounds = 0;
  int conversions = 0;
  int channel_decisions[4];
  int last_channel = -1;
  logic [3:0] flag_at_round;
  string scenario;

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

  monitor_channel channel (
      .rail0    (rail[0]),
      .rail1    (rail[1]),
      .rail2    (rail[2]),
      .rail3    (rail[3]),
      .sel      (sel),
      .track    (track),
      .reset_top(reset_top),
      .dac_drive(dac_drive),
      .dac_bits (model_bits),
      .dac_trim (dac_trim),
      .latch_clk(latch_clk),
      .decision (model_decision)
  );

  always_comb begin
    model_bits = dac_bits;
    if (stuck_bit >= 0) model_bits[stuck_bit] = 1'(stuck_value);
    decision = (stuck_decision >= 0) ? 1'(stuck_decision) : model_decision;
  end

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit pass, input string what, input string expected, input string seen);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %t: %s: expected %s, seen %s", $realtime, what, expected, seen);
    end
  endtask

  task automatic check_value(input string what, input int expected, input logic [31:0] seen);
    check(seen === expected, what, $sformatf("%0d", expected), $sformatf("%0d", seen));
  endtask

  always @(posedge clk) cycle++;

  // Round boundaries
  always @(posedge test_busy) begin
    rounds++;
    round_start   = cycle;
    conversions   = 0;
    flag_at_round = flag;
  end

  // The last conversion is read at the next falling edge
  always @(negedge test_busy) begin
    if (rst_n === 1'b1) begin
      round_end = cycle;
      #60ns check_value("test conversions in the round", TEST_CONVERSIONS, conversions);
      check(flag === flag_at_round, "flags through the round", $sformatf("%b", flag_at_round),
            $sformatf("%b", flag));
    end
  end

  // Sampling gates shut and every charge made by the drivers during a round
  always @(negedge clk) begin
    if (rst_n === 1'b1 && test_busy === 1'b1) begin
      check(track === 1'b0 && sel === 4'b0000, "sampling gates in the round", "shut",
            $sformatf("track %b sel %b", track, sel));
      check(flag === flag_at_round, "flags in the round", $sformatf("%b", flag_at_round),
            $sformatf("%b", flag));
      check(cycle - round_start <= ROUND_LIMIT, "round length", $sformatf("at most %0d cycles", ROUND_LIMIT),
            $sformatf("%0d", cycle - round_start));
    end
  end

  always @(negedge reset_top) begin
    if (rst_n === 1'b1 && test_busy === 1'b1)
      check(dac_drive === 1'b1, "top-plate reset opening in the round", "with the drivers on",
            $sformatf("dac_drive %b", dac_drive));
  end

  // Conversions and decisions, read half a cycle after the edge that set them
  always @(negedge clk) begin
    if (rst_n === 1'b1 && valid === 1'b1) begin
      if (code_test === 1'b1) begin
        $display("test conversion %0d: code %0d", conversions, code);
        conversions++;
      end else begin
        channel_decisions[code_channel]++;
        last_channel = code_channel;
      end
    end
  end

  task automatic set_rails();
    // Every rail 5 LSB inside its threshold, above it
    for (int index = 0; index < 4; index++)
      rail[index] = (threshold[index] + 5.5) * LSB / ratio[index];
  endtask

  task automatic release_reset();
    @(posedge clk);
    #30ns rst_n = 1'b1;
    release_cycle = cycle;
  endtask

  // Inputs change 20 ns after an edge, never on it
  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
    #20ns;
  endtask

  task automatic wait_round_end(input string what);
    int waited;
    waited = 0;
    while (test_busy !== 1'b0 && waited < ROUND_LIMIT + 20) begin
      @(posedge clk);
      #1ns waited++;
    end
    check(test_busy === 1'b0, {what, ", end of the round"}, "within the limit", "none");
  endtask

  task automatic wait_decisions(input int index, input int count);
    int target;
    target = channel_decisions[index] + count;
    while (channel_decisions[index] < target) begin
      @(negedge clk);
      #1ns;
    end
  endtask

  // One round from reset release, with self_test high at the release
  task automatic round();
    self_test = 1'b1;
    release_reset();
    wait_cycles(2);
    check_value("round start, cycles from reset release", 1, round_start - release_cycle);
    wait_round_end("round from reset release");
    $display("round_cycles = %0d", round_end - round_start);
    $display("test_fail = %0d", test_fail);
  endtask

  task automatic rounds_between_channels();
    int index;
    int previous;
    logic [3:0] held;

    // Round from reset release, then channel 0 first
    self_test = 1'b1;
    release_reset();
    wait_cycles(1);
    #1ns check(test_busy === 1'b1, "self_test high at reset release", "a round at once",
          $sformatf("test_busy %b", test_busy));
    wait_round_end("round from reset release");
    check_value("test_fail of a good channel", 0, test_fail);
    check(sel === 4'b0001, "first channel after the round from reset release", "0001",
          $sformatf("%b", sel));

    // self_test held high gives no second round
    wait_decisions(3, 2);
    check_value("rounds with self_test held high", 1, rounds);

    // From a fresh reset each channel makes 5 decisions against its flag, then a round
    rst_n = 1'b0;
    self_test = 1'b0;
    wait_cycles(2);
    for (index = 0; index < 4; index++) channel_decisions[index] = 0;
    release_reset();
    wait_decisions(3, 5);
    check(flag === 4'b1111, "flags after 5 decisions against them", "1111", $sformatf("%b", flag));
    wait_cycles(1);
    self_test = 1'b1;
    @(posedge test_busy);
    held = flag;
    #1ns;
    check(valid === 1'b1 && code_test === 1'b0, "round start", "on the edge of a channel's decision",
          $sformatf("valid %b code_test %b", valid, code_test));
    #59ns previous = last_channel;

    // A second rise during the round is ignored
    wait_cycles(10);
    self_test = 1'b0;
    wait_cycles(3);
    self_test = 1'b1;
    wait_round_end("round between channels");
    check_value("test_fail of a good channel between channels", 0, test_fail);
    check(flag === held, "flags held by the round", $sformatf("%b", held), $sformatf("%b", flag));
    check(sel === 4'b0001 << ((previous + 1) % 4), "channel after the round", "the next in turn",
          $sformatf("sel %b after channel %0d", sel, previous));

    // Every channel's count goes on from 5: its eighth decision moves its flag
    for (index = 0; index < 4; index++) begin
      while (channel_decisions[index] < 7) @(negedge clk);
      #1ns check_value($sformatf("channel %0d's flag after 7 decisions across the round", index), 1,
                       flag[index]);
    end
    wait_decisions(3, 1);
    check(flag === 4'b0000, "flags after 8 decisions across the round", "0000", $sformatf("%b", flag));
    wait_cycles(ROUND_LIMIT);
    check_value("rounds after a rise during a round", 2, rounds);

    // Reset falling in the middle of a round
    self_test = 1'b0;
    wait_cycles(5);
    self_test = 1'b1;
    @(posedge test_busy);
    wait_cycles(30);
    #37ns rst_n = 1'b0;
    #1ns;
    check(test_busy === 1'b0 && test_fail === 1'b0 && dac_drive === 1'b0 && reset_top === 1'b0,
          "reset in a round", "test_busy, test_fail, dac_drive and reset_top low",
          $sformatf("%b %b %b %b", test_busy, test_fail, dac_drive, reset_top));
    check(flag === 4'b1111, "flags under reset", "1111", $sformatf("%b", flag));
    self_test = 1'b0;
    wait_cycles(3);
    previous = rounds;
    release_reset();
    wait_cycles(1);
    #1ns;
    check(sel === 4'b0001 && test_busy === 1'b0, "release after a reset in a round, self_test low",
          "channel 0 and no round", $sformatf("sel %b test_busy %b", sel, test_busy));
    wait_cycles(40);
    check_value("rounds after a release with self_test low", previous, rounds);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "self_test_bench: no +scenario=round|sequence");
    void'($value$plusargs("stuck_decision=%d", stuck_decision));
    void'($value$plusargs("stuck_bit=%d", stuck_bit));
    void'($value$plusargs("stuck_value=%d", stuck_value));
    ratio = '{1.0 / 20.0, 1.0 / 13.0, 1.0 / 7.0, 1.0 / 5.0};
    threshold = '{8'd40, 8'd64, 8'd90, 8'd110};
    set_rails();
    for (int index = 0; index < 4; index++) channel_decisions[index] = 0;
    wait_cycles(3);
    if (scenario == "round") round();
    else if (scenario == "sequence") rounds_between_channels();
    else $fatal(1, "self_test_bench: unknown scenario %s", scenario);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 3000);
    check(1'b0, "bench length", "done within 3000 cycles", "not done");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
