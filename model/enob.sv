`timescale 1ns/1ps

// A full-scale sine on all four channels, divided input 0.45 V +- 0.44 V at
// +frequency=.. (Hz), converted with random sample instants. Prints
// "conversion CHANNEL TIME CODE" for every conversion, TIME its sample
// instant in seconds.
module enob;

  localparam real PI = 3.14159265358979;
  localparam real MIDDLE = 0.45;
  localparam real AMPLITUDE = 0.44;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       random_enable = 1'b1;
  real        rail[4];
  real        frequency;
  real        sampled_at[4];
  int         conversions;
  int         seen[4];

  logic [3:0] above;
  logic [7:0] result;
  logic [1:0] result_channel;
  logic       valid;
  logic [3:0] flag;

  monitor_loop loop (
      .clk          (clk),
      .rst_n        (rst_n),
      .mode_convert (1'b1),
      .random_enable(random_enable),
      .threshold0   (8'd128),
      .threshold1   (8'd128),
      .threshold2   (8'd128),
      .threshold3   (8'd128),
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

  initial begin
    if (!$value$plusargs("frequency=%f", frequency) || frequency <= 0.0) $fatal(1, "enob: no +frequency=");
    if (!$value$plusargs("conversions=%d", conversions) || conversions < 1) $fatal(1, "enob: no +conversions=");
    for (int index = 0; index < 4; index++) begin
      seen[index] = 0;
      rail[index] = 0.0;
    end
    #240 rst_n = 1'b1;
  end

  // Every sample instant is a rising edge, so the rails are set half a cycle
  // ahead to their value at that edge.
  always @(negedge clk) begin
    real moment;
    moment = ($realtime + 50.0) * 1.0e-9;
    for (int index = 0; index < 4; index++)
      rail[index] = (MIDDLE + AMPLITUDE * $sin(2.0 * PI * frequency * moment) - loop.channel.input_offset[index])
                    / loop.channel.ratio[index];
  end

  always @(negedge loop.reset_top) begin
    for (int index = 0; index < 4; index++)
      if (loop.sel[index]) sampled_at[index] = $realtime * 1.0e-9;
  end

  always @(posedge clk) begin
    if (valid) begin
      $display("conversion %0d %.12e %0d", result_channel, sampled_at[result_channel], result);
      seen[result_channel]++;
      if (seen[0] >= conversions && seen[1] >= conversions && seen[2] >= conversions && seen[3] >= conversions)
        $finish;
    end
  end

endmodule
