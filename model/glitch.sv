`timescale 1ns/1ps

// Overvoltage watch on all four channels in fast compares, each rail held
// 2 LSB under its threshold with a 4 LSB sinusoid of 8 clock periods on top,
// at its own phase (+phase0=.. to +phase3=.., in turns). +random=0 fixes the
// sample instant. Prints "decision CHANNEL ABOVE FLAG" for every decision.
module glitch;

  localparam real PERIOD = 800.0;
  localparam real PI = 3.14159265358979;
  localparam logic [7:0] THRESHOLD = 8'd80;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       random_enable;
  real        rail[4];
  real        phase[4];
  int         decisions;
  int         seen[4];

  logic [3:0] above;
  logic [7:0] result;
  logic [1:0] result_channel;
  logic       valid;
  logic [3:0] flag;

  monitor_loop loop (
      .clk          (clk),
      .rst_n        (rst_n),
      .mode_convert (1'b0),
      .random_enable(random_enable),
      .threshold0   (THRESHOLD),
      .threshold1   (THRESHOLD),
      .threshold2   (THRESHOLD),
      .threshold3   (THRESHOLD),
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
    int  setting;
    real value;
    if (!$value$plusargs("random=%d", setting)) $fatal(1, "glitch: no +random=");
    random_enable = setting != 0;
    if (!$value$plusargs("decisions=%d", decisions) || decisions < 1) $fatal(1, "glitch: no +decisions=");
    for (int index = 0; index < 4; index++) begin
      if (!$value$plusargs($sformatf("phase%0d=%%f", index), value))
        $fatal(1, "glitch: no +phase%0d=", index);
      phase[index] = value;
      seen[index] = 0;
      rail[index] = 0.0;
    end
    #240 rst_n = 1'b1;
  end

  // Every sample instant is a rising edge, so the rails are set half a cycle
  // ahead to their value at that edge.
  always @(negedge clk) begin
    real lsb;
    real moment;
    lsb    = loop.channel.vref / 256.0;
    moment = $realtime + 50.0;
    for (int index = 0; index < 4; index++)
      rail[index] = (((THRESHOLD - 2.0) + 4.0 * $sin(2.0 * PI * (moment / PERIOD + phase[index]))) * lsb
                     - loop.channel.input_offset[index]) / loop.channel.ratio[index];
  end

  always @(posedge clk) begin
    if (valid) begin
      $display("decision %0d %0d %0d", result_channel, above[result_channel], flag[result_channel]);
      seen[result_channel]++;
      if (seen[0] >= decisions && seen[1] >= decisions && seen[2] >= decisions && seen[3] >= decisions)
        $finish;
    end
  end

endmodule
