`timescale 1ns/1ps

// Real-number model of the analog channel, driven by the same controls as the
// transistors. The selected rail is divided by its ratio, shifted by the
// front end's input offset, and tracked on the bottom plates; the top plate's
// charge is fixed when reset_top falls, and kT/C noise is drawn then. In a
// test round the drivers hold a pattern on the plates instead, and that
// pattern's charge is held. With the drivers on, the top plate moves by
// charge sharing, and each rise of latch_clk compares replica against top
// with the comparator's offset and noise. The numbers come from one
// parameter set, a file of "name value" lines named by +parameters=PATH.
module monitor_channel (
    input  real        rail0,
    input  real        rail1,
    input  real        rail2,
    input  real        rail3,
    input  logic [3:0] sel,
    input  logic       track,
    input  logic       reset_top,
    input  logic       dac_drive,
    input  logic [7:0] dac_bits,
    input  logic       dac_trim,
    input  logic       latch_clk,
    output logic       decision
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam int COUNT = 26;

  // Parameter set
  real ratio[4];
  real input_offset[4];
  real capacitance[8];
  real dummy0;
  real dummy1;
  real parasitic;
  real replica_capacitance;
  real vref;
  real vcm;
  real offset;
  real noise;
  real temperature;
  real delay;
  bit  noiseless;
  int  seed;

  // Derived
  real array_capacitance;
  real gain;
  real top_sigma;
  real replica_sigma;

  // State
  logic reset_top_before;
  real vin;
  real sampled;
  real top_noise;
  real replica_noise;
  real dac_voltage;
  real top;
  real replica;

  function automatic real normal();
    return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  function automatic string parameter_name(input int position);
    case (position)
      0:  return "ratio0";
      1:  return "ratio1";
      2:  return "ratio2";
      3:  return "ratio3";
      12: return "dummy0";
      13: return "dummy1";
      14: return "parasitic";
      15: return "replica";
      16: return "vref";
      17: return "vcm";
      18: return "offset";
      19: return "noise";
      20: return "temperature";
      21: return "delay";
      22: return "input_offset0";
      23: return "input_offset1";
      24: return "input_offset2";
      25: return "input_offset3";
      default: return $sformatf("capacitance%0d", position - 4);
    endcase
  endfunction

  function automatic int parameter_index(input string name);
    for (int position = 0; position < COUNT; position++)
      if (name == parameter_name(position)) return position;
    return -1;
  endfunction

  function automatic real dac_output(input logic [7:0] bits, input logic trim);
    real charge;
    charge = trim ? dummy1 * vref : 0.0;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (bits[bit_index]) charge += capacitance[bit_index] * vref;
    return charge / array_capacitance;
  endfunction

  // Read the parameter set
  initial begin
    string path;
    string line;
    string name;
    real   value;
    int    file;
    int    fields;
    int    index;
    bit    seen[COUNT];
    real   values[COUNT];

    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: no +parameters=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noiseless = $test$plusargs("noiseless");

    foreach (seen[position]) seen[position] = 1'b0;
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) $fatal(1, "model: cannot read line \"%s\" of %s", line, path);
      index = parameter_index(name);
      if (index < 0) $fatal(1, "model: unknown parameter %s in %s", name, path);
      values[index] = value;
      if (seen[index]) $fatal(1, "model: %s given twice in %s", name, path);
      seen[index] = 1'b1;
    end
    $fclose(file);
    foreach (seen[position])
      if (!seen[position]) $fatal(1, "model: %s lacks %s", path, parameter_name(position));

    foreach (ratio[channel_index]) ratio[channel_index] = values[channel_index];
    foreach (input_offset[channel_index]) input_offset[channel_index] = values[22 + channel_index];
    foreach (capacitance[bit_index]) capacitance[bit_index] = values[4 + bit_index];
    dummy0              = values[12];
    dummy1              = values[13];
    parasitic           = values[14];
    replica_capacitance = values[15];
    vref                = values[16];
    vcm                 = values[17];
    offset              = values[18];
    noise               = values[19];
    temperature         = values[20];
    delay               = values[21];

    array_capacitance = dummy0 + dummy1;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      array_capacitance += capacitance[bit_index];
    if (array_capacitance <= 0.0 || replica_capacitance <= 0.0 || parasitic < 0.0)
      $fatal(1, "model: capacitances in %s are not physical", path);

    // kT/C of the top plate and of the replica, at their pins
    gain          = array_capacitance / (array_capacitance + parasitic);
    top_sigma     = $sqrt(BOLTZMANN * (temperature + 273.15) / (array_capacitance + parasitic));
    replica_sigma = $sqrt(BOLTZMANN * (temperature + 273.15) / replica_capacitance);

    sampled       = 0.0;
    top_noise     = 0.0;
    replica_noise = 0.0;
    decision      = 1'b0;
  end

  // Mux and divider, holding while nothing is selected. The offset is the
  // leakage into the tracked input through the divider at hot corners, which
  // falls as the input rises, so each channel is affine, not proportional.
  always @* begin
    case (sel)
      4'b0001: vin = rail0 * ratio[0] + input_offset[0];
      4'b0010: vin = rail1 * ratio[1] + input_offset[1];
      4'b0100: vin = rail2 * ratio[2] + input_offset[2];
      4'b1000: vin = rail3 * ratio[3] + input_offset[3];
      default: vin = vin;
    endcase
  end

  // Sample instant: the top plate's charge is fixed while the bottom plates
  // track, or while the drivers hold a test pattern on them. The edge out of
  // an unknown level at reset is no sample.
  always @(reset_top) begin
    if (reset_top === 1'b0 && reset_top_before === 1'b1) begin
      if (track === dac_drive)
        $display("model: %t: reset_top fell with track %b and dac_drive %b", $realtime, track, dac_drive);
      sampled       = dac_drive ? dac_output(dac_bits, dac_trim) : vin;
      top_noise     = noiseless ? 0.0 : top_sigma * normal();
      replica_noise = noiseless ? 0.0 : replica_sigma * normal();
    end
    reset_top_before = reset_top;
  end

  // Charge sharing onto the top plate
  always @* begin
    dac_voltage = dac_output(dac_bits, dac_trim);
    if (reset_top) begin
      top     = vcm;
      replica = vcm;
    end else if (dac_drive) begin
      top     = vcm + gain * (dac_voltage - sampled) + top_noise;
      replica = vcm + replica_noise;
    end else begin
      top     = vcm + top_noise;
      replica = vcm + replica_noise;
    end
  end

  // StrongARM and SR latch
  always @(posedge latch_clk) begin
    real difference;
    difference = replica - top + offset + (noiseless ? 0.0 : noise * normal());
    decision <= #(delay * 1.0e9) (difference > 0.0);
  end

endmodule
