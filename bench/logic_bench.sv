`timescale 1ns/1ps

// Self-checking bench of the sequencer driving the channel model
module logic_bench;

  localparam time PERIOD = 100ns;
  localparam real LSB = 0.9 / 256.0;
  localparam int DEGLITCH = 8;
  localparam int SCRIPT_LENGTH = 96;
  localparam int STALL_CYCLES = 40;
  localparam int CYCLE_LIMIT = 20000;
  localparam int REMEMBERED_OFFSETS = 8;

  // Inputs
  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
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

  // Tally
  int checks = 0;
  int failures = 0;
  int cycle = 0;
  int idle_cycles = 0;

  // Channel records, from the bench's own inputs at the channel's start
  bit         in_flight[4];
  bit         sampled[4];
  int         start_cycle[4];
  int         latches[4];
  int         sample_cycle[4];
  real        sampled_vin[4];
  bit         started_convert[4];
  bit         started_random[4];
  logic [7:0] started_threshold[4];
  bit         started_trim[4];
  bit         started_overvoltage[4];
  int         expected_channel = 0;
  int         last_started = 0;
  int         deciding_channel = -1;
  logic [3:0] sel_before = 4'b0000;

  // What each channel decided last
  logic [7:0] decided_code[4];
  int         decided_gap[4];
  int         decisions[4];
  int         decided_channel;
  event       start_event;
  event       sample_event;
  event       decision_event;

  // Reference deglitch
  logic [3:0] reference_flag;
  logic [3:0] reference_above;
  int         reference_count[4];
  bit         reference_polarity[4];
  bit         polarity_known[4];

  // Scripts, one entry per decision of a channel
  int         script_step[4][SCRIPT_LENGTH];
  logic [7:0] script_threshold[4][SCRIPT_LENGTH];
  bit         script_trim[4][SCRIPT_LENGTH];
  bit         script_overvoltage[4][SCRIPT_LENGTH];
  int         script_length[4];
  int         script_position[4];

  // Coverage
  int offsets_seen[8];
  int fixed_instants = 0;
  int fast_above[4];
  int fast_below[4];
  int conversions[4];
  int sevens_held[4];
  int eights_moved[4];
  int flips[2][2];
  int polarity_restarts = 0;
  int releases = 0;
  int test_rounds = 0;
  int test_conversions = 0;
  int release_offsets[2][REMEMBERED_OFFSETS];
  int release_offset_count[2];
  bit restart_pending = 1'b0;
  int release_cycle = 0;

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
      .dac_bits (dac_bits),
      .dac_trim (dac_trim),
      .latch_clk(latch_clk),
      .decision (decision)
  );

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

  // Ideal decision and code of a divided input
  function automatic bit ideal_above(input real vin, input logic [7:0] level, input bit trim);
    return vin > (level + 0.5 * trim) * LSB;
  endfunction

  function automatic int ideal_code(input real vin, input bit trim);
    int result;
    result = $rtoi($floor(vin / LSB - 0.5 * trim));
    if (result < 0) result = 0;
    if (result > 255) result = 255;
    return result;
  endfunction

  // The rail that puts the divided input in the middle of code level + step
  function automatic real rail_for(input int index, input logic [7:0] level, input int step,
                                   input bit trim);
    return (level + step + 0.5 + 0.5 * trim) * LSB / ratio[index];
  endfunction

  function automatic string bits(input logic [3:0] value);
    return $sformatf("%b", value);
  endfunction

  // Scripts
  function automatic void append(input int index, input int step, input bit trim,
                                 input bit polarity);
    int position;
    position = script_length[index];
    if (position >= SCRIPT_LENGTH) $fatal(1, "logic bench: script of channel %0d too long", index);
    script_step[index][position]        = step;
    script_threshold[index][position]   = threshold[index];
    script_trim[index][position]        = trim;
    script_overvoltage[index][position] = polarity;
    script_length[index]++;
  endfunction

  // Inputs several LSB inside or outside the range, at varied codes
  function automatic void append_run(input int index, input bit out_of_range, input int count,
                                     input bit polarity);
    int magnitude[5] = '{3, 4, 6, 9, 12};
    int step;
    bit trim;
    for (int entry = 0; entry < count; entry++) begin
      step = magnitude[(script_length[index] + entry) % 5];
      trim = ((script_length[index] + entry + index) % 4) == 1;
      append(index, (out_of_range == polarity) ? step : -step - 1, trim, polarity);
    end
  endfunction

  task automatic apply_entry(input int index);
    int position;
    position = script_position[index];
    if (position >= script_length[index]) return;
    threshold[index]   = script_threshold[index][position];
    trim_half[index]   = script_trim[index][position];
    overvoltage[index] = script_overvoltage[index][position];
    rail[index]        = rail_for(index, threshold[index], script_step[index][position],
                                  trim_half[index]);
    script_position[index]++;
  endtask

  function automatic bit scripts_done();
    for (int index = 0; index < 4; index++)
      if (script_position[index] < script_length[index]) return 1'b0;
    return 1'b1;
  endfunction

  // Reference state at reset
  task automatic reference_reset();
    for (int index = 0; index < 4; index++) begin
      reference_flag[index]  = 1'b1;
      reference_count[index] = 0;
      polarity_known[index]  = 1'b0;
      reference_above[index] = 1'b0;
      in_flight[index]       = 1'b0;
      sampled[index]         = 1'b0;
    end
    expected_channel = 0;
    deciding_channel = -1;
  endtask

  // Deglitch of the reference, one decision of a channel
  task automatic reference_deglitch(input int index, input bit out_of_range, input bit polarity);
    if (out_of_range == reference_flag[index]) begin
      if (reference_count[index] == DEGLITCH - 1) sevens_held[index]++;
      reference_count[index] = 0;
    end else begin
      if (polarity_known[index] && reference_polarity[index] != polarity) begin
        if (reference_count[index] > 0) polarity_restarts++;
        reference_count[index] = 0;
      end
      reference_count[index]++;
      if (reference_count[index] == DEGLITCH) begin
        reference_flag[index]  = out_of_range;
        reference_count[index] = 0;
        eights_moved[index]++;
        flips[polarity][out_of_range]++;
      end
    end
    reference_polarity[index] = polarity;
    polarity_known[index]     = 1'b1;
  endtask

  always @(posedge clk) begin
    cycle++;
    if (rst_n === 1'b1) idle_cycles++;
    if (idle_cycles > STALL_CYCLES) begin
      check(1'b0, "sequencer activity", $sformatf("a decision within %0d cycles", STALL_CYCLES),
            "none");
      $display("failures = %0d", failures);
      $finish;
    end
  end

  // Channel start: sel rises on the starting edge
  always @(sel) begin
    if (rst_n === 1'b1 && sel_before === 4'b0000 && sel !== 4'b0000) begin
      int index;
      index = expected_channel;
      check(sel === 4'b0001 << index, "channel start, sel", bits(4'b0001 << index), bits(sel));
      check(!in_flight[index], $sformatf("start of channel %0d", index), "its last decision first",
            "a new start");
      if (restart_pending) begin
        check_value("first start after reset release, cycles from release", 1,
                    cycle - release_cycle);
        check_value("first channel after reset release", 0, index);
        restart_pending = 1'b0;
      end
      in_flight[index]           = 1'b1;
      sampled[index]             = 1'b0;
      start_cycle[index]         = cycle;
      latches[index]             = 0;
      started_convert[index]     = mode_convert;
      started_random[index]      = random_enable;
      started_threshold[index]   = threshold[index];
      started_trim[index]        = trim_half[index];
      started_overvoltage[index] = overvoltage[index];
      last_started               = index;
      expected_channel           = (index + 1) % 4;
      ->start_event;
    end
    sel_before = sel;
  end

  // Sample instant: reset_top falls
  always @(negedge reset_top) begin
    if (rst_n === 1'b1 && test_busy !== 1'b1) begin
      int index;
      int offset;
      index = last_started;
      check(in_flight[index] && !sampled[index], $sformatf("sample instant of channel %0d", index),
            "one after its start", "another");
      offset = cycle - start_cycle[index] - 2;
      check(offset >= 0 && offset <= 7, $sformatf("sample offset of channel %0d", index),
            "0 to 7 cycles", $sformatf("%0d", offset));
      if (!started_random[index]) begin
        check_value($sformatf("sample offset of channel %0d with random_enable low", index), 0,
                    offset);
        fixed_instants++;
      end else if (offset >= 0 && offset <= 7) begin
        offsets_seen[offset]++;
        if (releases <= 2 && release_offset_count[releases - 1] < REMEMBERED_OFFSETS) begin
          release_offsets[releases - 1][release_offset_count[releases - 1]] = offset;
          release_offset_count[releases - 1]++;
        end
      end
      sampled[index]      = 1'b1;
      sample_cycle[index] = cycle;
      sampled_vin[index]  = rail[index] * ratio[index];
      deciding_channel    = index;
      ->sample_event;
    end
  end

  // DAC controls at each comparison
  always @(posedge latch_clk) begin
    if (rst_n === 1'b1 && test_busy !== 1'b1) begin
      int index;
      string name;
      index = deciding_channel;
      check(index >= 0, "latch_clk", "after a sample instant", "before one");
      if (index >= 0) begin
        name = $sformatf("channel %0d decision %0d comparison %0d", index, decisions[index],
                         latches[index]);
        check(dac_drive === 1'b1, {name, ", dac_drive"}, "1", $sformatf("%b", dac_drive));
        check(dac_trim === started_trim[index], {name, ", dac_trim"},
              $sformatf("%b", started_trim[index]), $sformatf("%b", dac_trim));
        if (!started_convert[index])
          check_value({name, ", dac_bits"}, started_threshold[index], dac_bits);
        else if (latches[index] == 0)
          check_value({name, ", dac_bits of the first trial"}, 128, dac_bits);
        latches[index]++;
      end
    end
  end

  // Test round, its conversions judged by the self-test bench
  always @(posedge test_busy) test_rounds++;

  always @(negedge clk) begin
    if (rst_n === 1'b1 && valid === 1'b1 && code_test === 1'b1) begin
      idle_cycles = 0;
      test_conversions++;
    end
  end

  // Decision: valid is read half a cycle after the edge that set it
  always @(negedge clk) begin
    if (rst_n === 1'b1 && valid !== 1'b0 && code_test !== 1'b1) begin
      int index;
      int gap;
      int ideal;
      bit expected_above;
      string name;

      idle_cycles = 0;
      index = deciding_channel;
      check(valid === 1'b1 && index >= 0, "valid", "after a sample instant",
            $sformatf("%b", valid));
      if (index >= 0) begin
        name = $sformatf("channel %0d decision %0d", index, decisions[index]);
        check_value({name, ", code_channel"}, index, code_channel);
        gap = cycle - sample_cycle[index];
        check_value({name, ", comparisons"}, started_convert[index] ? 8 : 1, latches[index]);
        check_value({name, started_convert[index] ? " (conversion)" : " (fast)",
                     ", cycles from sample instant to valid"}, started_convert[index] ? 9 : 2, gap);

        expected_above = ideal_above(sampled_vin[index], started_threshold[index],
                                     started_trim[index]);
        ideal = ideal_code(sampled_vin[index], started_trim[index]);
        if (started_convert[index]) begin
          check(code !== 'x && (int'(code) - ideal <= 1) && (ideal - int'(code) <= 1),
                {name, ", conversion code"}, $sformatf("%0d within 1 LSB", ideal),
                $sformatf("%0d", code));
          conversions[index]++;
        end else begin
          check_value({name, ", fast-compare code"}, started_threshold[index], code);
          if (expected_above) fast_above[index]++;
          else fast_below[index]++;
        end

        reference_above[index] = expected_above;
        check(above === reference_above, {name, ", above"}, bits(reference_above),
              bits(above));
        reference_deglitch(index, expected_above == started_overvoltage[index],
                           started_overvoltage[index]);
        check(flag === reference_flag, {name, ", flag"}, bits(reference_flag),
              bits(flag));

        decided_code[index] = code;
        decided_gap[index]  = gap;
        decided_channel     = index;
        decisions[index]++;
        in_flight[index]    = 1'b0;
        sampled[index]      = 1'b0;
        deciding_channel    = -1;
        apply_entry(index);
        ->decision_event;
      end
    end
  end

  task automatic wait_decision(input int index);
    do @(decision_event); while (decided_channel != index);
  endtask

  task automatic wait_all_decide(input int count);
    int target[4];
    for (int index = 0; index < 4; index++) target[index] = decisions[index] + count;
    while (decisions[0] < target[0] || decisions[1] < target[1] || decisions[2] < target[2]
           || decisions[3] < target[3])
      @(decision_event);
  endtask

  task automatic check_reset_outputs(input string when);
    check(sel === 4'b0000, {when, ", sel"}, "0000", bits(sel));
    check(track === 1'b0, {when, ", track"}, "0", $sformatf("%b", track));
    check(reset_top === 1'b0, {when, ", reset_top"}, "0", $sformatf("%b", reset_top));
    check(dac_drive === 1'b0, {when, ", dac_drive"}, "0", $sformatf("%b", dac_drive));
    check(dac_bits === 8'd0, {when, ", dac_bits"}, "00000000", $sformatf("%b", dac_bits));
    check(dac_trim === 1'b0, {when, ", dac_trim"}, "0", $sformatf("%b", dac_trim));
    check(latch_clk === 1'b0, {when, ", latch_clk"}, "0", $sformatf("%b", latch_clk));
    check(above === 4'b0000, {when, ", above"}, "0000", bits(above));
    check(code === 8'd0, {when, ", code"}, "00000000", $sformatf("%b", code));
    check(code_channel === 2'd0, {when, ", code_channel"}, "00", $sformatf("%b", code_channel));
    check(valid === 1'b0, {when, ", valid"}, "0", $sformatf("%b", valid));
    check(flag === 4'b1111, {when, ", flag (safe value)"}, "1111", bits(flag));
  endtask

  // A threshold that turns the decision of a channel's present input around
  function automatic logic [7:0] opposite_threshold(input int index);
    int vin_code;
    vin_code = ideal_code(rail[index] * ratio[index], trim_half[index]);
    return (vin_code >= threshold[index]) ? 8'(vin_code + 4) : 8'(vin_code - 4);
  endfunction

  task automatic release_reset();
    @(posedge clk);
    #30ns;
    releases++;
    release_cycle   = cycle;
    restart_pending = 1'b1;
    idle_cycles     = 0;
    rst_n           = 1'b1;
  endtask

  initial begin
    int index;
    logic [7:0] original;
    logic [7:0] changed;

    $timeformat(-9, 1, " ns", 10);
    ratio = '{1.0 / 20.0, 1.0 / 13.0, 1.0 / 7.0, 1.0 / 5.0};
    threshold = '{8'd40, 8'd64, 8'd90, 8'd110};
    reference_reset();

    // Scripts: channels 0 and 2 watch for overvoltage, 1 and 3 for undervoltage
    for (index = 0; index < 4; index++) begin
      bit polarity;
      polarity = (index % 2) == 0;

      // Fast compares from reset: 7 in range hold the flag, 8 clear it
      append_run(index, 1'b0, 7, polarity);
      append_run(index, 1'b1, 1, polarity);
      append_run(index, 1'b0, 8, polarity);
      append_run(index, 1'b1, 7, polarity);
      append_run(index, 1'b0, 1, polarity);
      append_run(index, 1'b1, 8, polarity);
      append_run(index, 1'b0, 8, polarity);

      // Conversions
      append_run(index, 1'b1, 8, polarity);
      append_run(index, 1'b0, 8, polarity);

      // A polarity change after 5 of a run must restart the count
      append_run(index, 1'b1, 5, polarity);
      append_run(index, 1'b1, 7, !polarity);
      append_run(index, 1'b1, 1, !polarity);
      append_run(index, 1'b0, 8, !polarity);
      append_run(index, 1'b0, 8, polarity);
    end

    // Power-on reset
    for (index = 0; index < 4; index++) apply_entry(index);
    #1ns rst_n = 1'b0;
    #1ns check_reset_outputs("power-on reset");
    repeat (3) @(negedge clk);
    check_reset_outputs("power-on reset, three cycles on");
    release_reset();

    // Fast compares, random sample instants, with a test round in the middle
    while (script_position[0] < 20) @(decision_event);
    #30ns self_test = 1'b1;
    @(negedge test_busy);
    check_value("test_fail after a round of a good channel", 0, test_fail);
    #60ns check_value("test conversions of the round", 10, test_conversions);
    self_test = 1'b0;
    while (script_position[0] < 40 || script_position[1] < 40 || script_position[2] < 40
           || script_position[3] < 40)
      @(decision_event);
    check_value("test rounds", 1, test_rounds);

    // Conversions
    mode_convert = 1'b1;
    while (script_position[0] < 56 || script_position[1] < 56 || script_position[2] < 56
           || script_position[3] < 56)
      @(decision_event);

    // Fast compares at a fixed sample instant
    mode_convert  = 1'b0;
    random_enable = 1'b0;
    while (!scripts_done()) @(decision_event);
    wait_all_decide(1);
    random_enable = 1'b1;
    wait_all_decide(1);

    // Threshold and trim change one cycle into a fast compare's sampling
    @(start_event);
    index = last_started;
    @(posedge clk);
    #30ns;
    original = threshold[index];
    changed  = opposite_threshold(index);
    threshold[index] = changed;
    trim_half[index] = !trim_half[index];
    wait_decision(index);
    check_value($sformatf("threshold changed during channel %0d's sampling, code of that compare",
                          index), original, decided_code[index]);
    wait_decision(index);
    check_value($sformatf("threshold changed during channel %0d's sampling, code of its next compare",
                          index), changed, decided_code[index]);
    threshold[index] = original;
    trim_half[index] = !trim_half[index];
    wait_all_decide(DEGLITCH);

    // Polarity change one cycle into a fast compare's sampling, rail in range before it
    @(start_event);
    index = last_started;
    @(posedge clk);
    #30ns;
    check_value($sformatf("channel %0d's flag before its polarity changes", index), 0, flag[index]);
    overvoltage[index] = !overvoltage[index];
    repeat (DEGLITCH) wait_decision(index);
    check_value($sformatf("channel %0d's flag, the compare under way and 7 under the new polarity",
                          index), 0, flag[index]);
    wait_decision(index);
    check_value($sformatf("channel %0d's flag, 8 compares under the new polarity", index), 1,
                flag[index]);
    overvoltage[index] = !overvoltage[index];
    wait_all_decide(DEGLITCH + 1);

    // Polarity flipped during the eighth of a run and back after it, so only
    // a sequencer that reads it mid-channel sees the run broken
    @(start_event);
    index = (last_started + 1) % 4;
    wait_decision(index);
    rail[index] = rail_for(index, threshold[index], overvoltage[index] ? 4 : -5, trim_half[index]);
    repeat (DEGLITCH - 1) wait_decision(index);
    check_value($sformatf("channel %0d's flag after 7 compares out of range", index), 0,
                flag[index]);
    do @(start_event); while (last_started != index);
    @(posedge clk);
    #30ns;
    overvoltage[index] = !overvoltage[index];
    wait_decision(index);
    overvoltage[index] = !overvoltage[index];
    check_value($sformatf("channel %0d's flag after 8 compares out of range, polarity flipped during the eighth",
                          index), 1, flag[index]);
    rail[index] = rail_for(index, threshold[index], overvoltage[index] ? -5 : 4, trim_half[index]);
    wait_all_decide(DEGLITCH + 1);

    // Mode change one cycle into a fast compare's sampling
    @(start_event);
    index = last_started;
    @(posedge clk);
    #30ns;
    mode_convert = 1'b1;
    wait_decision(index);
    check_value($sformatf("mode changed during channel %0d's sampling, cycles of that compare",
                          index), 2, decided_gap[index]);
    wait_decision((index + 1) % 4);
    check_value($sformatf("mode changed during channel %0d's sampling, cycles of the next channel",
                          index), 9, decided_gap[(index + 1) % 4]);

    // Mode and threshold change in the middle of a conversion's bit trials
    @(start_event);
    index = last_started;
    @(sample_event);
    repeat (3) @(posedge clk);
    #30ns;
    mode_convert = 1'b0;
    original = threshold[index];
    changed  = opposite_threshold(index);
    threshold[index] = changed;
    wait_decision(index);
    check_value($sformatf("mode changed during channel %0d's bit trials, cycles of that conversion",
                          index), 9, decided_gap[index]);
    wait_decision((index + 1) % 4);
    check_value($sformatf("mode changed during channel %0d's bit trials, cycles of the next channel",
                          index), 2, decided_gap[(index + 1) % 4]);
    wait_decision(index);
    check_value($sformatf("threshold changed during channel %0d's bit trials, code of its next compare",
                          index), changed, decided_code[index]);
    threshold[index] = original;
    wait_all_decide(DEGLITCH);

    // Asynchronous reset in the middle of a conversion
    mode_convert = 1'b1;
    wait_all_decide(1);
    @(start_event);
    @(sample_event);
    repeat (2) @(posedge clk);
    #37ns;
    rst_n = 1'b0;
    reference_reset();
    #1ns;
    check_reset_outputs("asynchronous reset in a conversion");
    mode_convert = 1'b0;
    repeat (3) @(negedge clk);
    check_reset_outputs("asynchronous reset in a conversion, three cycles on");
    release_reset();

    // Clean restart: the power-on offsets again, and 8 decisions in range clear every flag
    wait_all_decide(DEGLITCH);
    check(flag === 4'b0000, "flags after 8 decisions in range following the reset", "0000",
          bits(flag));
    for (int position = 0; position < REMEMBERED_OFFSETS; position++)
      check_value($sformatf("sample offset %0d after the second release", position),
                  release_offsets[0][position], release_offsets[1][position]);

    // Coverage
    for (int offset = 0; offset < 8; offset++)
      check(offsets_seen[offset] > 0, $sformatf("sample offset %0d", offset), "seen", "never");
    check(fixed_instants >= 4, "compares at a fixed sample instant", "at least 4",
          $sformatf("%0d", fixed_instants));
    for (index = 0; index < 4; index++) begin
      check(fast_above[index] > 0, $sformatf("fast compare above channel %0d's threshold", index),
            "seen", "never");
      check(fast_below[index] > 0, $sformatf("fast compare below channel %0d's threshold", index),
            "seen", "never");
      check(conversions[index] > 0, $sformatf("conversion of channel %0d", index), "seen", "never");
      check(sevens_held[index] > 0, $sformatf("7 decisions against channel %0d's flag", index),
            "seen, flag held", "never");
      check(eights_moved[index] > 0, $sformatf("8 decisions against channel %0d's flag", index),
            "seen, flag moved", "never");
    end
    for (int polarity = 0; polarity < 2; polarity++)
      for (int level = 0; level < 2; level++)
        check(flips[polarity][level] > 0,
              $sformatf("flag moved to %0d with overvoltage %0d", level, polarity), "seen", "never");
    check(polarity_restarts > 0, "polarity change in the middle of a run", "seen", "never");

    $display("offsets seen %0d %0d %0d %0d %0d %0d %0d %0d, fixed instants %0d, flags moved %0d %0d %0d %0d",
             offsets_seen[0], offsets_seen[1], offsets_seen[2], offsets_seen[3], offsets_seen[4],
             offsets_seen[5], offsets_seen[6], offsets_seen[7], fixed_instants, eights_moved[0],
             eights_moved[1], eights_moved[2], eights_moved[3]);
    $display("cycles = %0d", cycle);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    wait (cycle >= CYCLE_LIMIT);
    check(1'b0, "bench length", $sformatf("done within %0d cycles", CYCLE_LIMIT), "not done");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
