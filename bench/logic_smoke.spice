titer-rail sequencer and fast-compare stimulus, logic only
.include controller.spice

* logic supply, 10 MHz clock and a reset released after two cycles
Vlogic logic_source 0 {vdd}
Rlogic logic_source vdd_logic 0.5
Clogic vdd_logic 0 200p
Vclk clk_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 240n 0 240.2n {vdd})
Rrst rst_source rst_n 50

* The stimulus runs the four fast-compare rounds, and its done output
* switches the sequencer to conversions afterwards.
Xcontroller clk rst_n decision done random_enable
+ threshold0_7 threshold0_6 threshold0_5 threshold0_4 threshold0_3 threshold0_2 threshold0_1 threshold0_0
+ threshold1_7 threshold1_6 threshold1_5 threshold1_4 threshold1_3 threshold1_2 threshold1_1 threshold1_0
+ threshold2_7 threshold2_6 threshold2_5 threshold2_4 threshold2_3 threshold2_2 threshold2_1 threshold2_0
+ threshold3_7 threshold3_6 threshold3_5 threshold3_4 threshold3_3 threshold3_2 threshold3_1 threshold3_0
+ trim3 trim2 trim1 trim0
+ sel0 sel1 sel2 sel3 track reset_top dac_drive bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half latch_clk
+ above3 above2 above1 above0 code7 code6 code5 code4 code3 code2 code1 code0 code_channel1 code_channel0 valid
+ vdd_logic 0 controller

* stimulus
Aread [rst_n] [rst_n_d] logic_receiver
.model logic_receiver adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
Astatus_read [valid code_channel1 code_channel0] [valid_d code_channel1_d code_channel0_d] status_receiver
.model status_receiver adc_bridge (in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p)
Astimulus [rst_n_d valid_d code_channel1_d code_channel0_d]
+ [trim3 trim2 trim1 trim0 mode_stimulus random_enable rails_on shift done
+ threshold0_7 threshold0_6 threshold0_5 threshold0_4 threshold0_3 threshold0_2 threshold0_1 threshold0_0
+ threshold1_7 threshold1_6 threshold1_5 threshold1_4 threshold1_3 threshold1_2 threshold1_1 threshold1_0
+ threshold2_7 threshold2_6 threshold2_5 threshold2_4 threshold2_3 threshold2_2 threshold2_1 threshold2_0
+ threshold3_7 threshold3_6 threshold3_5 threshold3_4 threshold3_3 threshold3_2 threshold3_1 threshold3_0]
+ stimulus
.model stimulus d_cosim (simulation="$ROOT/build/fast_stimulus.so" delay=150p irreversible=2)
Arails [rails_on shift done] [rails_on_a shift_a done_a] level
.model level dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=0.2n t_fall=0.2n)

* Behavioural stand-in for the analog path, in code units of 1 V / 256. Each
* input sits a quarter LSB above its code so that conversions land clear of
* a transition.
Bbus bus 0 v = (v(sel0) * 29.25
+ + v(sel1) * (112.25 + 0.5 * v(shift_a)) * v(rails_on_a)
+ + v(sel2) * 30.25 * v(rails_on_a)
+ + v(sel3) * (111.25 + 0.5 * v(shift_a)) * v(rails_on_a)) / ({vdd} * 256)
Shold bus held reset_top 0 hold_switch
.model hold_switch sw (vt={vdd/2} vh=0 ron=100 roff=1e12)
Chold held 0 1p
Bdac dac_level 0 v = (128 * v(bit7) + 64 * v(bit6) + 32 * v(bit5) + 16 * v(bit4) + 8 * v(bit3)
+ + 4 * v(bit2) + 2 * v(bit1) + v(bit0) + 0.5 * v(trim_half)) / ({vdd} * 256)
Bcompare decision_source 0 v = {vdd} * 0.5 * (1 + tanh(1e5 * (v(held) - v(dac_level))))
Rdecision decision_source decision 1k

.control
save clk reset_top track dac_drive latch_clk valid code_channel1 code_channel0 done_a
+ above0 above1 above2 above3 code0 code1 code2 code3 code4 code5 code6 code7
tran 1n 26u

* expected decisions of rounds A to D, then the conversion codes
compose expected_above values 1 1 1 1 0 0 0 0 1 0 0 0 0 1 0 0
compose expected_code values 29 112 30 111
let wrong = 0
let valids = 0
let n = 1
while n le 20
  let t_valid = 0
  meas tran t_valid when v(valid) = 0.5 rise=$&n
  if t_valid gt 0
    let valids = valids + 1
  end
  let t_read = t_valid + 50n
  meas tran bit1 find v(code_channel1) at=$&t_read
  meas tran bit0 find v(code_channel0) at=$&t_read
  let channel = 2 * (bit1 gt 0.5) + (bit0 gt 0.5)
  meas tran c7 find v(code7) at=$&t_read
  meas tran c6 find v(code6) at=$&t_read
  meas tran c5 find v(code5) at=$&t_read
  meas tran c4 find v(code4) at=$&t_read
  meas tran c3 find v(code3) at=$&t_read
  meas tran c2 find v(code2) at=$&t_read
  meas tran c1 find v(code1) at=$&t_read
  meas tran c0 find v(code0) at=$&t_read
  let code = 128 * (c7 gt 0.5) + 64 * (c6 gt 0.5) + 32 * (c5 gt 0.5) + 16 * (c4 gt 0.5)
  let code = code + 8 * (c3 gt 0.5) + 4 * (c2 gt 0.5) + 2 * (c1 gt 0.5) + (c0 gt 0.5)
  if channel eq 0
    meas tran above find v(above0) at=$&t_read
  end
  if channel eq 1
    meas tran above find v(above1) at=$&t_read
  end
  if channel eq 2
    meas tran above find v(above2) at=$&t_read
  end
  if channel eq 3
    meas tran above find v(above3) at=$&t_read
  end
  let above = above gt 0.5
  let k = n - 1
  let expected_channel = k - 4 * floor(k / 4)
  if channel ne expected_channel
    let wrong = wrong + 1
  end
  if n le 16
    if above ne expected_above[k]
      let wrong = wrong + 1
    end
  else
    if code ne expected_code[k - 16]
      let wrong = wrong + 1
    end
  end
  let t_us = t_valid * 1e6
  echo "valid $&n at $&t_us us: channel $&channel above $&above code $&code"
  let n = n + 1
end
let wrong = wrong + 20 - valids
echo "valids = $&valids"
echo "wrong = $&wrong"

* Sequence of the first fast compare and of the first conversion, relative to
* the start of their two sample cycles. The clock crosses vdd/2 at 50.1 ns
* plus whole cycles.
let pass = 1
while pass le 2
  if pass eq 1
    let n = 1
    let latch = 1
    echo "fast compare (channel visit 1)"
  else
    let n = 17
    let latch = 17
    echo "conversion (channel visit 17)"
  end
  meas tran t_start when v(track) = 0.6 rise=$&n
  meas tran t_reset when v(reset_top) = 0.6 fall=$&n
  meas tran t_track when v(track) = 0.6 fall=$&n
  meas tran t_drive when v(dac_drive) = 0.6 rise=$&n
  meas tran t_latch when v(latch_clk) = 0.6 rise=$&latch
  meas tran t_valid when v(valid) = 0.5 rise=$&n
  let edge = 50.1n + 100n * floor((t_reset - 50.1n) / 100n)
  let t_zero = edge - 200n
  let offset = floor((t_zero - t_start) / 100n + 0.5)
  let reset_ns = (t_reset - t_zero) * 1e9
  let track_ns = (t_track - t_zero) * 1e9
  let drive_ns = (t_drive - t_zero) * 1e9
  let latch_ns = (t_latch - t_zero) * 1e9
  let valid_ns = (t_valid - t_zero) * 1e9
  let cycles = floor((t_valid - t_zero) / 100n)
  if pass eq 1
    echo "fast_offset_cycles = $&offset"
    echo "fast_reset_top_fall_ns = $&reset_ns"
    echo "fast_track_fall_ns = $&track_ns"
    echo "fast_dac_drive_rise_ns = $&drive_ns"
    echo "fast_latch_clk_rise_ns = $&latch_ns"
    echo "fast_valid_ns = $&valid_ns"
    echo "fast_cycles = $&cycles"
  else
    echo "convert_offset_cycles = $&offset"
    echo "convert_reset_top_fall_ns = $&reset_ns"
    echo "convert_track_fall_ns = $&track_ns"
    echo "convert_dac_drive_rise_ns = $&drive_ns"
    echo "convert_latch_clk_rise_ns = $&latch_ns"
    let last = latch + 7
    meas tran t_last when v(latch_clk) = 0.6 rise=$&last
    let last_ns = (t_last - t_zero) * 1e9
    echo "convert_last_latch_clk_rise_ns = $&last_ns"
    echo "convert_valid_ns = $&valid_ns"
    echo "convert_cycles = $&cycles"
  end
  let pass = pass + 1
end
.endc
.end
