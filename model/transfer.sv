`timescale 1ns/1ps

// Transfer of the model under the sequencer: eight-step conversions on all
// four channels in turn, the divided input stepped evenly from 0 to vref over
// +points=N conversions, each channel's rail set to the next point when its
// last result arrives. Writes one line "VIN CODE" a conversion to the file
// named by +transfer=PATH, VIN in volts, and a closing line "points N".
module transfer;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        rail[4];
  real        applied[4];
  int         points;
  int         next_point = 0;
  int         written = 0;
  int         file;
  real        step;

  logic [3:0] above;
  logic [7:0] result;
  logic [1:0] result_channel;
  logic       valid;

  monitor_loop loop (
      .clk          (clk),
      .rst_n        (rst_n),
      .mode_convert (1'b1),
      .random_enable(1'b0),
      .threshold0   (8'd0),
      .threshold1   (8'd0),
      .threshold2   (8'd0),
      .threshold3   (8'd0),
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
      .flag         ()
  );

  always #50 clk = ~clk;

  function automatic real point(input int index);
    return step * index;
  endfunction

  // Next point onto a channel's rail
  task automatic load(input int k);
    applied[k] = point(next_point);
    rail[k]    = (applied[k] - loop.channel.input_offset[k]) / loop.channel.ratio[k];
    next_point++;
  endtask

  // The model reads its parameters at time 0, so the rails wait 1 ns for them
  initial begin
    string path;
    if (!$value$plusargs("points=%d", points)) $fatal(1, "transfer: no +points=N");
    if (points < 8) $fatal(1, "transfer: %0d points are too few", points);
    if (!$value$plusargs("transfer=%s", path)) $fatal(1, "transfer: no +transfer=PATH");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "transfer: cannot write %s", path);
    #1;
    step = loop.channel.vref / (points - 1);
    for (int k = 0; k < 4; k++) load(k);
    #239 rst_n = 1'b1;
  end

  always @(posedge clk) begin
    int k;
    if (valid) begin
      k = result_channel;
      $fdisplay(file, "%.12e %0d", applied[k], result);
      written++;
      if (written == points) begin
        $fdisplay(file, "points %0d", points);
        $fclose(file);
        $finish;
      end
      if (next_point < points) load(k);
    end
  end

  // Twelve cycles a conversion at most, and twice that as margin
  initial begin
    #(240 + points * 2400.0);
    $fatal(1, "transfer: %0d of %0d conversions after %0d cycles", written, points, points * 24);
  end

endmodule
