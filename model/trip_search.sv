`timescale 1ns/1ps

// Trip search of the model under the sequencer: fast compares with a fixed
// sample instant, each channel at its own threshold code (+code0=.. to
// +code3=..), its rail bisected over the whole window between its compares.
// Prints one line "trip CHANNEL CODE RAIL" a channel, RAIL in volts.
module trip_search;

  localparam int STEPS = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] code[4];
  real        rail[4];
  real        low[4];
  real        high[4];
  int         step[4];
  int         failures = 0;

  logic [3:0] above;
  logic [7:0] result;
  logic [1:0] result_channel;
  logic       valid;
  logic [3:0] flag;

  monitor_loop loop (
      .clk          (clk),
      .rst_n        (rst_n),
      .mode_convert (1'b0),
      .random_enable(1'b0),
      .threshold0   (code[0]),
      .threshold1   (code[1]),
      .threshold2   (code[2]),
      .threshold3   (code[3]),
      .trim_half    (4'b0000),
      .overvoltage  (4'b1111),
      .rail0        (rail[0]),
      .rail1        (rail[1]),
      .rail2        (rail[2]),
      .rail3        (rail[3]),
      .above        (above),
      .code         (result),
      .code_channel (result_channel),
      .valid        (valid),
      .flag         (flag)
  );

  always #50 clk = ~clk;

  // Bracket: the first compare at the bottom of the range, the second at its top
  initial begin
    int value;
    for (int channel_index = 0; channel_index < 4; channel_index++) begin
      if (!$value$plusargs($sformatf("code%0d=%%d", channel_index), value))
        $fatal(1, "trip search: no +code%0d=", channel_index);
      if (value < 0 || value > 255) $fatal(1, "trip search: code %0d out of range", value);
      code[channel_index] = value[7:0];
      low[channel_index]  = 0.0;
      high[channel_index] = 0.0;
      step[channel_index] = 0;
      rail[channel_index] = 0.0;
    end
    #240 rst_n = 1'b1;
  end

  always @(posedge clk) begin
    int  k;
    real span;

    if (valid) begin
      k    = result_channel;
      span = loop.channel.vref / loop.channel.ratio[k];

      case (step[k])
        0: begin
          if (above[k]) begin
            $display("trip search: channel %0d reads above with its rail at 0 V", k);
            failures++;
          end
          rail[k] = span;
        end
        1: begin
          if (!above[k]) begin
            $display("trip search: channel %0d reads below with its rail at %g V", k, span);
            failures++;
          end
          low[k]  = 0.0;
          high[k] = span;
          rail[k] = 0.5 * span;
        end
        default: begin
          if (above[k]) high[k] = rail[k];
          else low[k] = rail[k];
          rail[k] = 0.5 * (low[k] + high[k]);
        end
      endcase
      step[k]++;

      if (step[0] > STEPS && step[1] > STEPS && step[2] > STEPS && step[3] > STEPS) begin
        for (int channel_index = 0; channel_index < 4; channel_index++)
          $display("trip %0d %0d %.9e", channel_index, code[channel_index],
                   0.5 * (low[channel_index] + high[channel_index]));
        if (failures != 0) $fatal(1, "trip search: %0d failures", failures);
        $finish;
      end
    end
  end

  initial begin
    #1ms;
    $fatal(1, "trip search: no result in 1 ms");
  end

endmodule
