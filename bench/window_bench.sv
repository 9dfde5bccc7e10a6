`timescale 1ns/1ps

// Self-checking bench of the sequencer's window mode around the channel model.
// Five cases run in turn, each from its own reset: a rail swept slowly through
// both limits and back, two codes closer than twice the hysteresis, settings
// changed one cycle into a channel's sampling, a test round in the middle of a
// window run, and the two trims set differently. A reference deglitch of the
// bench's own judges under, over, flag, above and above_high after every decision.
module window_bench;

  localparam time PERIOD = 100ns;
  localparam real LSB = 0.9 / 256.0;
  localparam int DEGLITCH = 8;
  localparam int SCRIPT_LENGTH = 512;
  localparam int EVENT_LIMIT = 16;
  localparam int STALL_CYCLES = 40;
  localparam int ROUND_LIMIT = 200;
  localparam int CYCLE_LIMIT = 50000;
  localparam int TEST_CONVERSIONS = 10;

  // A fast compare closer than this to its trip level is a fault of the bench
  localparam real MARGIN = 0.2;

  // Sweep of case 1: each level held for this many decisions
  localparam int HOLD = 10;

  // Inputs
  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       mode_convert = 1'b0;
  logic       random_enable = 1'b1;
  logic [7:0] threshold[4] = '{8'd0, 8'd0, 8'd0, 8'd0};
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
  int release_cycle = 0;
  bit restart_pending = 1'b0;
  string case_name = "power-on";

  // Channel records, from the bench's own inputs at the channel's start
  bit  in_flight[4];
  bit  sampled[4];
  int  start_cycle[4];
  int  sample_cycle[4];
  int  latches[4];
  real sampled_position[4];
  bit  started_convert[4];
  bit  started_random[4];
  bit  started_window[4];
  bit  started_overvoltage[4];
  int  started_threshold[4];
  int  started_under_code[4];
  int  started_over_code[4];
  bit  started_trim[4];
  bit  started_trim_high[4];
  int  seen_bits[4][2];
  int  expected_channel = 0;
  int  last_started = 0;
  int  deciding_channel = -1;
  logic [3:0] sel_before = 4'b0000;

  // What each channel decided last
  int   decisions[4];
  int   case_decisions[4];
  int   decided_latches[4];
  int   decided_gap[4];
  int   decided_bits[4][2];
  int   decided_channel;
  event start_event;
  event decision_event;

  // Reference deglitch
  logic [3:0] reference_under;
  logic [3:0] reference_over;
  logic [3:0] reference_flag;
  logic [3:0] reference_above;
  logic [3:0] reference_above_high;
  int         under_count[4];
  int         over_count[4];
  int         plain_count[4];
  bit         plain_polarity[4];
  bit         polarity_known[4];

  // Divided input of each decision, in LSB, one entry per decision
  real script_position[4][SCRIPT_LENGTH];
  int  script_length[4];
  int  script_next[4];

  // Flag changes with the level and the decision within the level
  logic last_seen[4][3];
  int   current_level[4];
  int   level_hold[4];
  int   change_count[4];
  int   change_signal[4][EVENT_LIMIT];
  int   change_value[4][EVENT_LIMIT];
  int   change_level[4][EVENT_LIMIT];
  int   change_hold[4][EVENT_LIMIT];

  // Test round
  int         test_rounds = 0;
  int         test_conversions = 0;
  int         round_start = 0;
  int         channel_before_round = -1;
  logic [3:0] held_flag;
  logic [3:0] held_under;
  logic [3:0] held_over;
  logic [3:0] held_above;
  logic [3:0] held_above_high;

  // Coverage
  int window_decisions = 0;
  int high_first_decisions = 0;
  int plain_decisions = 0;
  int window_conversions = 0;
  int window_gap_least = 0;
  int window_gap_most = 0;
  int under_moves = 0;
  int over_moves = 0;
  int clamped_starts = 0;
  int saturated_starts = 0;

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
      $display("FAIL %t: %s: %s: expected %s, seen %s", $realtime, case_name, what, expected, seen);
    end
  endtask

  task automatic check_value(input string what, input int expected, input logic [31:0] seen);
    check(seen === expected, what, $sformatf("%0d", expected), $sformatf("%0d", seen));
  endtask

  function automatic string bits(input logic [3:0] value);
    return $sformatf("%b", value);
  endfunction

  // Ideal decision and code of a divided input given in LSB
  function automatic bit ideal_above(input real position, input int level, input bit trim);
    return position > level + 0.5 * trim;
  endfunction

  function automatic real distance(input real position, input int level, input bit trim);
    real difference;
    difference = position - level - 0.5 * trim;
    return (difference < 0.0) ? -difference : difference;
  endfunction

  function automatic int ideal_code(input real position, input bit trim);
    int result;
    result = $rtoi($floor(position - 0.5 * trim));
    if (result < 0) result = 0;
    if (result > 255) result = 255;
    return result;
  endfunction

  // Codes that the DAC receives while a flag is set
  function automatic int moved_undervoltage(input int low, input int high, input int steps, input bit set);
    int result;
    if (!set) return low;
    result = low + steps;
    if (result > 255) result = 255;
    if (low < high && result > (low + high) / 2) result = (low + high) / 2;
    return result;
  endfunction

  function automatic int moved_overvoltage(input int low, input int high, input int steps, input bit set);
    int result;
    if (!set) return high;
    result = high - steps;
    if (result < 0) result = 0;
    if (low < high && result < (low + high) / 2 + 1) result = (low + high) / 2 + 1;
    return result;
  endfunction

  // Code and trim of a window channel's first (0) and second (1) compare
  function automatic int compare_code(input int index, input int position);
    return (started_overvoltage[index] == (position == 0)) ? started_over_code[index]
                                                           : started_under_code[index];
  endfunction

  function automatic bit compare_trim(input int index, input int position);
    return (started_overvoltage[index] == (position == 0)) ? started_trim_high[index]
                                                           : started_trim[index];
  endfunction

  // A window channel converts with the trim of the code its overvoltage pin names
  function automatic bit conversion_trim(input int index);
    return (started_window[index] && started_overvoltage[index]) ? started_trim_high[index]
                                                                  : started_trim[index];
  endfunction

  task automatic set_position(input int index, input real position);
    rail[index] = position * LSB / ratio[index];
  endtask

  task automatic append_level(input int index, input real position, input int count);
    for (int entry = 0; entry < count; entry++) begin
      if (script_length[index] >= SCRIPT_LENGTH) $fatal(1, "window bench: script of channel %0d too long", index);
      script_position[index][script_length[index]] = position;
      script_length[index]++;
    end
  endtask

  task automatic apply_entry(input int index);
    if (script_next[index] >= script_length[index]) return;
    set_position(index, script_position[index][script_next[index]]);
    script_next[index]++;
  endtask

  // Reference state at reset
  task automatic reference_reset();
    for (int index = 0; index < 4; index++) begin
      reference_under[index]      = 1'b1;
      reference_over[index]       = 1'b1;
      reference_flag[index]       = 1'b1;
      reference_above[index]      = 1'b0;
      reference_above_high[index] = 1'b0;
      under_count[index]          = 0;
      over_count[index]           = 0;
      plain_count[index]          = 0;
      polarity_known[index]       = 1'b0;
      in_flight[index]            = 1'b0;
      sampled[index]              = 1'b0;
      case_decisions[index]       = 0;
      script_length[index]        = 0;
      script_next[index]          = 0;
      current_level[index]        = -1;
      level_hold[index]           = 0;
      change_count[index]         = 0;
      for (int signal = 0; signal < 3; signal++) last_seen[index][signal] = 1'b1;
    end
    expected_channel = 0;
    deciding_channel = -1;
  endtask

  // Window deglitch of the reference: under follows "below" the moved
  // undervoltage code, over follows "above" the moved overvoltage code
  task automatic window_deglitch(input int index, input bit above_under_code, input bit above_over_code);
    if (!above_under_code == reference_under[index]) begin
      under_count[index] = 0;
    end else begin
      under_count[index]++;
      if (under_count[index] == DEGLITCH) begin
        reference_under[index] = !above_under_code;
        under_count[index]     = 0;
        under_moves++;
      end
    end
    if (above_over_code == reference_over[index]) begin
      over_count[index] = 0;
    end else begin
      over_count[index]++;
      if (over_count[index] == DEGLITCH) begin
        reference_over[index] = above_over_code;
        over_count[index]     = 0;
        over_moves++;
      end
    end
    reference_flag[index] = reference_under[index] | reference_over[index];
    plain_count[index]    = 0;
    plain_polarity[index] = started_overvoltage[index];
    polarity_known[index] = 1'b1;
  endtask

  // Deglitch of a channel out of window mode, as before the window mode
  task automatic plain_deglitch(input int index, input bit out_of_range, input bit polarity);
    if (out_of_range == reference_flag[index]) begin
      plain_count[index] = 0;
    end else begin
      if (polarity_known[index] && plain_polarity[index] != polarity) plain_count[index] = 0;
      plain_count[index]++;
      if (plain_count[index] == DEGLITCH) begin
        reference_flag[index] = out_of_range;
        plain_count[index]    = 0;
      end
    end
    plain_polarity[index] = polarity;
    polarity_known[index] = 1'b1;
  endtask

  always @(posedge clk) begin
    cycle++;
    if (rst_n === 1'b1) idle_cycles++;
    if (idle_cycles > STALL_CYCLES) begin
      check(1'b0, "sequencer activity", $sformatf("a decision within %0d cycles", STALL_CYCLES), "none");
      $display("failures = %0d", failures);
      $finish;
    end
  end

  // Channel start: sel rises on the starting edge
  always @(sel) begin
    if (rst_n === 1'b1 && sel_before === 4'b0000 && sel !== 4'b0000) begin
      int index;
      int low;
      int high;
      index = expected_channel;
      check(sel === 4'b0001 << index, "channel start, sel", bits(4'b0001 << index), bits(sel));
      check(!in_flight[index], $sformatf("start of channel %0d", index), "its last decision first",
            "a new start");
      if (restart_pending) begin
        check_value("first start after reset release, cycles from release", 1, cycle - release_cycle);
        restart_pending = 1'b0;
      end
      low  = threshold[index];
      high = threshold_high[index];
      in_flight[index]           = 1'b1;
      sampled[index]             = 1'b0;
      start_cycle[index]         = cycle;
      latches[index]             = 0;
      started_convert[index]     = mode_convert;
      started_random[index]      = random_enable;
      started_window[index]      = window[index];
      started_overvoltage[index] = overvoltage[index];
      started_threshold[index]   = low;
      started_trim[index]        = trim_half[index];
      started_trim_high[index]   = trim_high[index];
      if (window[index]) begin
        started_under_code[index] = moved_undervoltage(low, high, hysteresis, reference_under[index]);
        started_over_code[index]  = moved_overvoltage(low, high, hysteresis, reference_over[index]);
        if ((reference_under[index] && started_under_code[index] < low + hysteresis)
            || (reference_over[index] && started_over_code[index] > high - hysteresis)) begin
          if (low < high) clamped_starts++;
          else saturated_starts++;
        end
      end else begin
        started_under_code[index] = low;
        started_over_code[index]  = high;
      end
      last_started     = index;
      expected_channel = (index + 1) % 4;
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
      check(offset >= 0 && offset <= 7, $sformatf("sample offset of channel %0d", index), "0 to 7 cycles",
            $sformatf("%0d", offset));
      if (!started_random[index])
        check_value($sformatf("sample offset of channel %0d with random_enable low", index), 0, offset);
      sampled[index]          = 1'b1;
      sample_cycle[index]     = cycle;
      sampled_position[index] = rail[index] * ratio[index] / LSB;
      deciding_channel        = index;
    end
  end

  // DAC controls at each comparison
  always @(posedge latch_clk) begin
    if (rst_n === 1'b1 && test_busy !== 1'b1) begin
      int index;
      int position;
      string name;
      index = deciding_channel;
      check(index >= 0, "latch_clk", "after a sample instant", "before one");
      if (index >= 0) begin
        position = latches[index];
        name = $sformatf("channel %0d decision %0d comparison %0d", index, decisions[index], position);
        check(dac_drive === 1'b1, {name, ", dac_drive"}, "1", $sformatf("%b", dac_drive));
        check_value({name, ", cycles from the sample instant"}, position + 1, cycle - sample_cycle[index]);
        if (started_convert[index]) begin
          check(dac_trim === conversion_trim(index), {name, ", dac_trim of a conversion"},
                $sformatf("%b", conversion_trim(index)), $sformatf("%b", dac_trim));
          if (position == 0) check_value({name, ", dac_bits of the first trial"}, 128, dac_bits);
        end else if (started_window[index]) begin
          if (position < 2) begin
            check_value({name, ", dac_bits of a window compare"}, compare_code(index, position), dac_bits);
            check(dac_trim === compare_trim(index, position), {name, ", dac_trim of a window compare"},
                  $sformatf("%b", compare_trim(index, position)), $sformatf("%b", dac_trim));
            seen_bits[index][position] = dac_bits;
          end
        end else begin
          check_value({name, ", dac_bits of a plain compare"}, started_threshold[index], dac_bits);
          check(dac_trim === started_trim[index], {name, ", dac_trim of a plain compare"},
                $sformatf("%b", started_trim[index]), $sformatf("%b", dac_trim));
          if (position == 0) seen_bits[index][0] = dac_bits;
        end
        latches[index]++;
      end
    end
  end

  // Flag changes of a channel, with the level and the decision within the level
  task automatic note_changes(input int index, input real position);
    logic seen[3];
    int level;
    level = $rtoi($floor(position));
    if (level == current_level[index]) begin
      level_hold[index]++;
    end else begin
      current_level[index] = level;
      level_hold[index]    = 1;
    end
    seen[0] = under[index];
    seen[1] = over[index];
    seen[2] = flag[index];
    for (int signal = 0; signal < 3; signal++) begin
      if (seen[signal] !== last_seen[index][signal]) begin
        if (change_count[index] < EVENT_LIMIT) begin
          change_signal[index][change_count[index]] = signal;
          change_value[index][change_count[index]]  = seen[signal];
          change_level[index][change_count[index]]  = level;
          change_hold[index][change_count[index]]   = level_hold[index];
        end
        change_count[index]++;
        last_seen[index][signal] = seen[signal];
      end
    end
  endtask

  // Test round, its conversions judged by the self-test bench
  always @(posedge test_busy) begin
    if (rst_n === 1'b1) begin
      test_rounds++;
      round_start          = cycle;
      test_conversions     = 0;
      channel_before_round = last_started;
      held_flag            = flag;
      held_under           = under;
      held_over            = over;
      held_above           = above;
      held_above_high      = above_high;
    end
  end

  always @(negedge clk) begin
    if (rst_n === 1'b1 && test_busy === 1'b1) begin
      check({flag, under, over, above, above_high} === {held_flag, held_under, held_over, held_above,
                                                         held_above_high},
            "flag, under, over, above and above_high in the round",
            {bits(held_flag), " ", bits(held_under), " ", bits(held_over), " ", bits(held_above), " ",
             bits(held_above_high)},
            {bits(flag), " ", bits(under), " ", bits(over), " ", bits(above), " ", bits(above_high)});
      check(cycle - round_start <= ROUND_LIMIT, "round length", $sformatf("at most %0d cycles", ROUND_LIMIT),
            $sformatf("%0d", cycle - round_start));
    end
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
      bit above_under_code;
      bit above_over_code;
      real position;
      string name;

      idle_cycles = 0;
      index = deciding_channel;
      check(valid === 1'b1 && index >= 0, "valid", "after a sample instant", $sformatf("%b", valid));
      if (index >= 0) begin
        name = $sformatf("channel %0d decision %0d", index, decisions[index]);
        position = sampled_position[index];
        gap = cycle - sample_cycle[index];
        check_value({name, ", code_channel"}, index, code_channel);
        if (started_convert[index]) begin
          check_value({name, " (conversion), comparisons"}, 8, latches[index]);
          check_value({name, " (conversion), cycles from sample instant to valid"}, 9, gap);
          ideal = ideal_code(position, conversion_trim(index));
          check(code !== 'x && (int'(code) - ideal <= 1) && (ideal - int'(code) <= 1), {name, ", conversion code"},
                $sformatf("%0d within 1 LSB", ideal), $sformatf("%0d", code));
          above_under_code = int'(code) >= started_under_code[index];
          above_over_code  = int'(code) >= started_over_code[index];
          if (started_window[index]) window_conversions++;
        end else if (started_window[index]) begin
          check_value({name, " (window), comparisons"}, 2, latches[index]);
          check_value({name, " (window), cycles from sample instant to valid"}, 3, gap);
          check_value({name, " (window), code"}, compare_code(index, 1), code);
          for (int compare = 0; compare < 2; compare++)
            check(distance(position, compare_code(index, compare), compare_trim(index, compare)) >= MARGIN,
                  $sformatf("%s, margin of compare %0d", name, compare), $sformatf("at least %.1f LSB", MARGIN),
                  $sformatf("input %.2f LSB against code %0d trim %0d", position, compare_code(index, compare),
                            compare_trim(index, compare)));
          above_under_code = ideal_above(position, started_under_code[index], started_trim[index]);
          above_over_code  = ideal_above(position, started_over_code[index], started_trim_high[index]);
          if (window_decisions == 0 || gap < window_gap_least) window_gap_least = gap;
          if (gap > window_gap_most) window_gap_most = gap;
          window_decisions++;
          if (started_overvoltage[index]) high_first_decisions++;
        end else begin
          check_value({name, " (plain), comparisons"}, 1, latches[index]);
          check_value({name, " (plain), cycles from sample instant to valid"}, 2, gap);
          check_value({name, " (plain), code"}, started_threshold[index], code);
          check(distance(position, started_threshold[index], started_trim[index]) >= MARGIN,
                {name, ", margin of the compare"}, $sformatf("at least %.1f LSB", MARGIN),
                $sformatf("input %.2f LSB against code %0d", position, started_threshold[index]));
          above_under_code = ideal_above(position, started_threshold[index], started_trim[index]);
          above_over_code  = reference_above_high[index];
          plain_decisions++;
        end

        if (started_window[index]) begin
          window_deglitch(index, above_under_code, above_over_code);
          reference_above_high[index] = above_over_code;
        end else begin
          plain_deglitch(index, above_under_code == started_overvoltage[index], started_overvoltage[index]);
          reference_under[index] = 1'b1;
          reference_over[index]  = 1'b1;
          under_count[index]     = 0;
          over_count[index]      = 0;
        end
        reference_above[index] = above_under_code;
        check(above === reference_above, {name, ", above"}, bits(reference_above), bits(above));
        check(above_high === reference_above_high, {name, ", above_high"}, bits(reference_above_high),
              bits(above_high));
        check(under === reference_under, {name, ", under"}, bits(reference_under), bits(under));
        check(over === reference_over, {name, ", over"}, bits(reference_over), bits(over));
        check(flag === reference_flag, {name, ", flag"}, bits(reference_flag), bits(flag));
        note_changes(index, position);
        if (case_name == "sweep" && index == 0)
          $display("sweep trace %.2f %b %b %b", position, under[0], over[0], flag[0]);

        decided_latches[index] = latches[index];
        decided_gap[index]     = gap;
        decided_bits[index][0] = seen_bits[index][0];
        decided_bits[index][1] = started_window[index] ? seen_bits[index][1] : -1;
        decided_channel        = index;
        decisions[index]++;
        case_decisions[index]++;
        in_flight[index]       = 1'b0;
        sampled[index]         = 1'b0;
        deciding_channel       = -1;
        apply_entry(index);
        ->decision_event;
      end
    end
  end

  task automatic wait_decision(input int index);
    do @(decision_event); while (decided_channel != index);
  endtask

  task automatic wait_decisions(input int index, input int count);
    repeat (count) wait_decision(index);
  endtask

  task automatic wait_case_decisions(input int index, input int count);
    while (case_decisions[index] < count) @(decision_event);
  endtask

  task automatic wait_all_decide(input int count);
    int target[4];
    for (int index = 0; index < 4; index++) target[index] = decisions[index] + count;
    while (decisions[0] < target[0] || decisions[1] < target[1] || decisions[2] < target[2]
           || decisions[3] < target[3])
      @(decision_event);
  endtask

  // One cycle into the sampling of a channel, while its compare under way
  // holds the settings it started with
  task automatic into_sampling(input int index);
    do @(start_event); while (last_started != index);
    @(posedge clk);
    #30ns;
  endtask

  // Reset off the clock edges and outside a sampling, so the model sees no
  // sample instant; the caller sets the case up before release
  task automatic hold_reset(input string name);
    do @(posedge clk); while (reset_top !== 1'b0);
    #37ns rst_n = 1'b0;
    case_name = name;
    reference_reset();
    self_test     = 1'b0;
    mode_convert  = 1'b0;
    random_enable = 1'b1;
    repeat (2) @(posedge clk);
  endtask

  task automatic release_reset();
    for (int index = 0; index < 4; index++) apply_entry(index);
    @(posedge clk);
    #30ns;
    release_cycle   = cycle;
    restart_pending = 1'b1;
    idle_cycles     = 0;
    rst_n           = 1'b1;
  endtask

  task automatic set_channel(input int index, input bit windowed, input bit polarity, input int low, input int high,
                             input real position);
    window[index]         = windowed;
    overvoltage[index]    = polarity;
    threshold[index]      = low;
    threshold_high[index] = high;
    trim_half[index]      = 1'b0;
    trim_high[index]      = 1'b0;
    set_position(index, position);
  endtask

  function automatic string signal_name(input int signal);
    case (signal)
      0:       return "under";
      1:       return "over";
      default: return "flag";
    endcase
  endfunction

  // Case 1: down from mid-window to below the undervoltage code, up past the
  // overvoltage code and back, one code at a time
  task automatic sweep();
    int expected_signal[11] = '{0, 1, 2, 0, 2, 0, 2, 1, 2, 1, 2};
    int expected_value[11]  = '{0, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0};
    int expected_level[11]  = '{46, 46, 46, 39, 39, 43, 43, 52, 52, 48, 48};

    hold_reset("sweep");
    hysteresis = 3'd3;
    set_channel(0, 1'b1, 1'b0, 40, 52, 46.5);
    set_channel(1, 1'b1, 1'b1, 40, 52, 46.5);
    set_channel(2, 1'b0, 1'b1, 90, 0, 80.5);
    set_channel(3, 1'b1, 1'b0, 100, 110, 115.5);
    for (int index = 0; index < 2; index++) begin
      append_level(index, 46.5, HOLD);
      for (int level = 45; level >= 37; level--) append_level(index, level + 0.5, HOLD);
      for (int level = 38; level <= 54; level++) append_level(index, level + 0.5, HOLD);
      for (int level = 53; level >= 46; level--) append_level(index, level + 0.5, HOLD);
    end
    release_reset();
    wait_case_decisions(0, script_length[0]);
    wait_case_decisions(1, script_length[1]);

    // Each flag moves on the eighth decision at its first level past the code
    for (int index = 0; index < 2; index++) begin
      check_value($sformatf("channel %0d's flag changes in the sweep", index), 11, change_count[index]);
      for (int change = 0; change < 11 && change < change_count[index]; change++)
        check(change_signal[index][change] == expected_signal[change]
              && change_value[index][change] == expected_value[change]
              && change_level[index][change] == expected_level[change] && change_hold[index][change] == DEGLITCH,
              $sformatf("channel %0d's flag change %0d in the sweep", index, change),
              $sformatf("%s to %0d at level %0d, decision %0d there", signal_name(expected_signal[change]),
                        expected_value[change], expected_level[change], DEGLITCH),
              $sformatf("%s to %0d at level %0d, decision %0d there", signal_name(change_signal[index][change]),
                        change_value[index][change], change_level[index][change], change_hold[index][change]));
    end
    check(flag[3] === 1'b1 && over[3] === 1'b1 && under[3] === 1'b0, "channel 3 above its window",
          "over and flag set, under clear", $sformatf("under %b over %b flag %b", under[3], over[3], flag[3]));
  endtask

  // Case 2: codes 65 and 72 with hysteresis 4 would move past each other
  // without the clamp; codes at the ends of the range saturate
  task automatic clamp();
    hold_reset("clamp");
    hysteresis = 3'd4;
    set_channel(0, 1'b1, 1'b0, 252, 2, 100.5);
    set_channel(1, 1'b1, 1'b0, 100, 100, 100.5);
    set_channel(2, 1'b1, 1'b1, 65, 72, 1.2 * ratio[3] / LSB);
    set_channel(3, 1'b1, 1'b0, 65, 72, 0.0);
    rail[3] = 1.2;
    release_reset();

    wait_case_decisions(3, 1);
    check(decided_bits[3][0] == 68 && decided_bits[3][1] == 69, "channel 3's codes with both flags set",
          "68 then 69", $sformatf("%0d then %0d", decided_bits[3][0], decided_bits[3][1]));
    wait_case_decisions(2, 1);
    check(decided_bits[2][0] == 69 && decided_bits[2][1] == 68, "channel 2's codes with both flags set",
          "69 then 68", $sformatf("%0d then %0d", decided_bits[2][0], decided_bits[2][1]));
    check(decided_bits[0][0] == 255 && decided_bits[0][1] == 0, "channel 0's codes, 252 and 2 moved by 4",
          "255 then 0", $sformatf("%0d then %0d", decided_bits[0][0], decided_bits[0][1]));
    check(decided_bits[1][0] == 104 && decided_bits[1][1] == 96, "channel 1's codes, 100 and 100 moved by 4",
          "104 then 96", $sformatf("%0d then %0d", decided_bits[1][0], decided_bits[1][1]));
    for (int index = 2; index < 4; index++) begin
      wait_case_decisions(index, DEGLITCH - 1);
      check(under[index] === 1'b1 && over[index] === 1'b1,
            $sformatf("channel %0d at 1.2 V on rail 3's ratio, 7 decisions from reset", index), "under and over set",
            $sformatf("under %b over %b", under[index], over[index]));
      wait_case_decisions(index, DEGLITCH);
      check(under[index] === 1'b0 && over[index] === 1'b0 && flag[index] === 1'b0,
            $sformatf("channel %0d at 1.2 V on rail 3's ratio, 8 decisions from reset", index),
            "under, over and flag clear", $sformatf("under %b over %b flag %b", under[index], over[index], flag[index]));
    end
    wait_all_decide(2 * DEGLITCH);
    check(under[3:2] === 2'b00 && over[3:2] === 2'b00 && flag[3:2] === 2'b00, "channels 2 and 3, 16 decisions on",
          "under, over and flag clear", $sformatf("under %b over %b flag %b", under, over, flag));
    check(decided_bits[3][0] == 65 && decided_bits[3][1] == 72, "channel 3's codes with both flags clear",
          "65 then 72", $sformatf("%0d then %0d", decided_bits[3][0], decided_bits[3][1]));
    check(under[1:0] === 2'b11 && over[1:0] === 2'b11, "channels 0 and 1 inside their moved codes",
          "under and over set", $sformatf("under %b over %b", under, over));
  endtask

  // Case 3: settings changed one cycle into a channel's sampling
  task automatic changes();
    hold_reset("changes");
    hysteresis = 3'd3;
    set_channel(0, 1'b1, 1'b0, 40, 52, 46.5);
    set_channel(1, 1'b1, 1'b1, 40, 52, 46.5);
    set_channel(2, 1'b1, 1'b1, 60, 90, 75.5);
    set_channel(3, 1'b0, 1'b0, 110, 0, 115.5);
    trim_high[1] = 1'b1;
    release_reset();
    wait_all_decide(DEGLITCH + 2);
    check(flag === 4'b0000, "flags inside the windows", "0000", bits(flag));

    // Window switched off
    into_sampling(0);
    window[0] = 1'b0;
    wait_decision(0);
    check(decided_latches[0] == 2 && decided_gap[0] == 3, "window switched off, the compare under way",
          "2 comparisons, 3 cycles", $sformatf("%0d comparisons, %0d cycles", decided_latches[0], decided_gap[0]));
    wait_decision(0);
    check(decided_latches[0] == 1 && decided_gap[0] == 2 && decided_bits[0][0] == 40,
          "window switched off, the next compare", "1 comparison against 40, 2 cycles",
          $sformatf("%0d comparisons against %0d, %0d cycles", decided_latches[0], decided_bits[0][0],
                    decided_gap[0]));
    set_position(0, 38.5);
    wait_decisions(0, DEGLITCH);
    check(flag[0] === 1'b1 && under[0] === 1'b1 && over[0] === 1'b1, "out of window mode, 8 decisions below 40",
          "flag set, under and over set", $sformatf("flag %b under %b over %b", flag[0], under[0], over[0]));
    set_position(0, 46.5);
    wait_decisions(0, DEGLITCH);
    check_value("out of window mode, 8 decisions above 40, flag", 0, flag[0]);

    // Window switched on
    into_sampling(0);
    window[0] = 1'b1;
    wait_decision(0);
    check(decided_latches[0] == 1 && decided_gap[0] == 2, "window switched on, the compare under way",
          "1 comparison, 2 cycles", $sformatf("%0d comparisons, %0d cycles", decided_latches[0], decided_gap[0]));
    wait_decision(0);
    check(decided_latches[0] == 2 && decided_gap[0] == 3 && decided_bits[0][0] == 43 && decided_bits[0][1] == 49,
          "window switched on, the next compare, both flags standing set", "43 then 49, 3 cycles",
          $sformatf("%0d then %0d, %0d cycles", decided_bits[0][0], decided_bits[0][1], decided_gap[0]));
    wait_decisions(0, DEGLITCH - 2);
    check_value("window switched on, flag after 7 window decisions inside the window", 1, flag[0]);
    wait_decision(0);
    check_value("window switched on, flag after 8 window decisions inside the window", 0, flag[0]);

    // Overvoltage code moved below the rail, then back
    into_sampling(1);
    threshold_high[1] = 8'd45;
    wait_decision(1);
    check(above_high[1] === 1'b0 && decided_bits[1][0] == 52, "overvoltage code 52 to 45, the compare under way",
          "against 52, above_high 0", $sformatf("against %0d, above_high %b", decided_bits[1][0], above_high[1]));
    wait_decision(1);
    check(above_high[1] === 1'b1 && decided_bits[1][0] == 45, "overvoltage code 52 to 45, the next compare",
          "against 45, above_high 1", $sformatf("against %0d, above_high %b", decided_bits[1][0], above_high[1]));
    wait_decisions(1, DEGLITCH - 2);
    check_value("overvoltage code 45, over after 7 decisions above it", 0, over[1]);
    wait_decision(1);
    check_value("overvoltage code 45, over after 8 decisions above it", 1, over[1]);
    wait_decision(1);
    check_value("overvoltage code 45 moved by 3 with undervoltage code 40, clamped", 43, decided_bits[1][0]);
    threshold_high[1] = 8'd52;
    wait_decisions(1, DEGLITCH);
    check_value("overvoltage code back to 52, over after 8 decisions", 0, over[1]);

    // Undervoltage code moved above the rail, then back
    into_sampling(0);
    threshold[0] = 8'd48;
    wait_decision(0);
    check(above[0] === 1'b1 && decided_bits[0][0] == 40, "undervoltage code 40 to 48, the compare under way",
          "against 40, above 1", $sformatf("against %0d, above %b", decided_bits[0][0], above[0]));
    wait_decision(0);
    check(above[0] === 1'b0 && decided_bits[0][0] == 48, "undervoltage code 40 to 48, the next compare",
          "against 48, above 0", $sformatf("against %0d, above %b", decided_bits[0][0], above[0]));
    wait_decisions(0, DEGLITCH - 1);
    check_value("undervoltage code 48, under after 8 decisions below it", 1, under[0]);
    wait_decision(0);
    check_value("undervoltage code 48 moved by 3 with overvoltage code 52, clamped", 50, decided_bits[0][0]);
    threshold[0] = 8'd40;
    wait_decisions(0, DEGLITCH);
    check_value("undervoltage code back to 40, under after 8 decisions", 0, under[0]);

    // Hysteresis changed while under is set
    set_position(0, 38.5);
    wait_decisions(0, DEGLITCH + 1);
    set_position(0, 41.5);
    wait_decisions(0, 2);
    check_value("rail between 40 and 43 with under set, under", 1, under[0]);
    into_sampling(0);
    hysteresis = 3'd1;
    wait_decision(0);
    check(above[0] === 1'b0 && decided_bits[0][0] == 43, "hysteresis 3 to 1, the compare under way",
          "against 43, above 0", $sformatf("against %0d, above %b", decided_bits[0][0], above[0]));
    wait_decision(0);
    check(above[0] === 1'b1 && decided_bits[0][0] == 41, "hysteresis 3 to 1, the next compare",
          "against 41, above 1", $sformatf("against %0d, above %b", decided_bits[0][0], above[0]));
    wait_decisions(0, DEGLITCH - 1);
    check_value("hysteresis 1, under after 8 decisions above 41", 0, under[0]);
    hysteresis = 3'd3;

    // Window conversions, each judging both codes on its code
    wait_all_decide(2);
    into_sampling(1);
    mode_convert = 1'b1;
    wait_decision(1);
    check(decided_latches[1] == 2 && decided_gap[1] == 3, "mode_convert raised, the window compare under way",
          "2 comparisons, 3 cycles", $sformatf("%0d comparisons, %0d cycles", decided_latches[1], decided_gap[1]));
    wait_decision(2);
    check(decided_latches[2] == 8 && decided_gap[2] == 9, "mode_convert raised, the next window channel",
          "8 comparisons, 9 cycles", $sformatf("%0d comparisons, %0d cycles", decided_latches[2], decided_gap[2]));
    set_position(2, 94.5);
    wait_all_decide(DEGLITCH + 1);
    check(over[2] === 1'b1 && above_high[2] === 1'b1, "window conversions above channel 2's overvoltage code",
          "over and above_high set", $sformatf("over %b above_high %b", over[2], above_high[2]));
    into_sampling(2);
    mode_convert = 1'b0;
    wait_decision(2);
    check_value("mode_convert lowered, comparisons of the conversion under way", 8, decided_latches[2]);
    wait_decision(3);
    check_value("mode_convert lowered, comparisons of the next plain channel", 1, decided_latches[3]);
    wait_all_decide(2);
  endtask

  // Case 4: a test round with both deglitch counts of two channels part way
  task automatic round();
    hold_reset("test round");
    hysteresis = 3'd3;
    set_channel(0, 1'b1, 1'b0, 40, 52, 46.5);
    set_channel(1, 1'b1, 1'b1, 40, 52, 46.5);
    set_channel(2, 1'b1, 1'b0, 60, 90, 55.5);
    set_channel(3, 1'b0, 1'b0, 110, 0, 115.5);
    release_reset();
    wait_case_decisions(0, 4);
    #30ns self_test = 1'b1;
    @(posedge test_busy);
    #1ns check(valid === 1'b1 && code_test === 1'b0, "round start", "on the edge of a channel's decision",
               $sformatf("valid %b code_test %b", valid, code_test));
    @(negedge test_busy);
    #60ns;
    check_value("test_fail after a round in a window run", 0, test_fail);
    check_value("test conversions of the round", TEST_CONVERSIONS, test_conversions);
    self_test = 1'b0;

    // The next channel starts on the edge that ends the round
    check_value("first channel after the round", (channel_before_round + 1) % 4, last_started);
    check(in_flight[last_started], "first channel after the round", "started as the round ends", "not started");

    // The counts go on from where the round found them
    for (int index = 0; index < 4; index++) begin
      wait_case_decisions(index, DEGLITCH - 1);
      check(flag[index] === 1'b1 && under[index] === 1'b1 && over[index] === 1'b1,
            $sformatf("channel %0d, 7 decisions across the round", index), "flags still set",
            $sformatf("under %b over %b flag %b", under[index], over[index], flag[index]));
    end
    for (int index = 0; index < 4; index++) wait_case_decisions(index, DEGLITCH);
    check(flag === 4'b0100 && under === 4'b1100 && over === 4'b1000, "8 decisions across the round",
          "flag 0100, under 1100, over 1000", $sformatf("flag %b, under %b, over %b", flag, under, over));
    check_value("test rounds in the case", 1, test_rounds);
  endtask

  // Case 5: the divided input between code + 0 and code + 0.5, so the trim
  // of each compare decides it
  task automatic trims();
    hold_reset("trims");
    hysteresis = 3'd0;
    set_channel(0, 1'b1, 1'b0, 40, 52, 46.5);
    set_channel(1, 1'b1, 1'b1, 60, 90, 60.25);
    set_channel(2, 1'b1, 1'b0, 60, 90, 60.25);
    set_channel(3, 1'b0, 1'b0, 110, 0, 115.5);
    trim_half = 4'b0100;
    trim_high = 4'b0010;
    release_reset();

    // Undervoltage code 60 at 60.25 LSB
    wait_all_decide(DEGLITCH + 2);
    check(above[2:1] === 2'b01 && under[2:1] === 2'b10, "60.25 LSB, channel 2 trim_half 1, channel 1 trim_half 0",
          "above 01, under 10", $sformatf("above %b, under %b", above[2:1], under[2:1]));
    trim_half = 4'b0010;
    trim_high = 4'b0100;
    wait_all_decide(DEGLITCH + 2);
    check(above[2:1] === 2'b10 && under[2:1] === 2'b01, "60.25 LSB, channel 2 trim_half 0, channel 1 trim_half 1",
          "above 10, under 01", $sformatf("above %b, under %b", above[2:1], under[2:1]));

    // Overvoltage code 90 at 90.25 LSB
    set_position(1, 90.25);
    set_position(2, 90.25);
    wait_all_decide(DEGLITCH + 2);
    check(above_high[2:1] === 2'b01 && over[2:1] === 2'b01,
          "90.25 LSB, channel 2 trim_high 1, channel 1 trim_high 0", "above_high 01, over 01",
          $sformatf("above_high %b, over %b", above_high[2:1], over[2:1]));
    trim_half = 4'b0100;
    trim_high = 4'b0010;
    wait_all_decide(DEGLITCH + 2);
    check(above_high[2:1] === 2'b10 && over[2:1] === 2'b10,
          "90.25 LSB, channel 2 trim_high 0, channel 1 trim_high 1", "above_high 10, over 10",
          $sformatf("above_high %b, over %b", above_high[2:1], over[2:1]));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    ratio = '{1.0 / 20.0, 1.0 / 13.0, 1.0 / 7.0, 1.0 / 5.0};
    for (int index = 0; index < 4; index++) begin
      decisions[index] = 0;
      rail[index]      = 0.0;
    end
    reference_reset();
    #1ns rst_n = 1'b0;

    sweep();
    clamp();
    changes();
    round();
    trims();

    // Coverage
    check(window_decisions > 0 && high_first_decisions > 0 && high_first_decisions < window_decisions,
          "window compares", "both orders", $sformatf("%0d, %0d with the overvoltage code first", window_decisions,
                                                    high_first_decisions));
    check(window_conversions > 0, "window conversions", "seen", "never");
    check(clamped_starts > 0, "codes clamped at the window's middle", "seen", "never");
    check(saturated_starts > 0, "codes saturated at 0 and 255", "seen", "never");
    $display("window bench: %0d window compares (%0d with the overvoltage code first), %0d plain, %0d window conversions, under moved %0d times, over %0d",
             window_decisions, high_first_decisions, plain_decisions, window_conversions, under_moves, over_moves);
    $display("window bench: %0d to %0d cycles from sample instant to valid in window compares", window_gap_least,
             window_gap_most);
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
