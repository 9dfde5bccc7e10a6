titer-rail window compares, whole channel with the sequencer in the loop
.include ../circuit/channel.spice
.include controller.spice
.include supplies.spice

* Every channel in window mode at a fixed sample instant, no hysteresis.
* bench/window.py adds the codes and trims (threshold0_7_level and on,
* threshold_high0_7 and on, trim0_level and on, trim_high0 and on), the
* polarities (overvoltage0 and on) and the rail sources (rail0_source and on).
Vlow low 0 0
Vwindow window 0 1
Alevels [low] [low_d] level_receiver
Athresholds [
+ threshold0_7_level threshold0_6_level threshold0_5_level threshold0_4_level
+ threshold0_3_level threshold0_2_level threshold0_1_level threshold0_0_level
+ threshold1_7_level threshold1_6_level threshold1_5_level threshold1_4_level
+ threshold1_3_level threshold1_2_level threshold1_1_level threshold1_0_level
+ threshold2_7_level threshold2_6_level threshold2_5_level threshold2_4_level
+ threshold2_3_level threshold2_2_level threshold2_1_level threshold2_0_level
+ threshold3_7_level threshold3_6_level threshold3_5_level threshold3_4_level
+ threshold3_3_level threshold3_2_level threshold3_1_level threshold3_0_level
+ trim3_level trim2_level trim1_level trim0_level
+ ] [
+ threshold0_7 threshold0_6 threshold0_5 threshold0_4 threshold0_3 threshold0_2 threshold0_1 threshold0_0
+ threshold1_7 threshold1_6 threshold1_5 threshold1_4 threshold1_3 threshold1_2 threshold1_1 threshold1_0
+ threshold2_7 threshold2_6 threshold2_5 threshold2_4 threshold2_3 threshold2_2 threshold2_1 threshold2_0
+ threshold3_7 threshold3_6 threshold3_5 threshold3_4 threshold3_3 threshold3_2 threshold3_1 threshold3_0
+ trim3 trim2 trim1 trim0
+ ] level_receiver
.model level_receiver adc_bridge (in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p)

Xcontroller clk rst_n decision low_d low_d
+ threshold0_7 threshold0_6 threshold0_5 threshold0_4 threshold0_3 threshold0_2 threshold0_1 threshold0_0
+ threshold1_7 threshold1_6 threshold1_5 threshold1_4 threshold1_3 threshold1_2 threshold1_1 threshold1_0
+ threshold2_7 threshold2_6 threshold2_5 threshold2_4 threshold2_3 threshold2_2 threshold2_1 threshold2_0
+ threshold3_7 threshold3_6 threshold3_5 threshold3_4 threshold3_3 threshold3_2 threshold3_1 threshold3_0
+ trim3 trim2 trim1 trim0
+ sel0 sel1 sel2 sel3 track reset_top dac_drive bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half latch_clk
+ above3 above2 above1 above0 code7 code6 code5 code4 code3 code2 code1 code0 code_channel1 code_channel0 valid
+ 0 test_busy test_fail code_test
+ overvoltage3 overvoltage2 overvoltage1 overvoltage0 window window window window
+ trim_high3 trim_high2 trim_high1 trim_high0 0 0 0
+ threshold_high0_7 threshold_high0_6 threshold_high0_5 threshold_high0_4 threshold_high0_3
+ threshold_high0_2 threshold_high0_1 threshold_high0_0 threshold_high1_7 threshold_high1_6
+ threshold_high1_5 threshold_high1_4 threshold_high1_3 threshold_high1_2 threshold_high1_1
+ threshold_high1_0 threshold_high2_7 threshold_high2_6 threshold_high2_5 threshold_high2_4
+ threshold_high2_3 threshold_high2_2 threshold_high2_1 threshold_high2_0 threshold_high3_7
+ threshold_high3_6 threshold_high3_5 threshold_high3_4 threshold_high3_3 threshold_high3_2
+ threshold_high3_1 threshold_high3_0
+ above_high3 above_high2 above_high1 above_high0 vdd_logic 0 controller

Xchannel rail0 rail1 rail2 rail3 vdd 0 vref vcm ibias sel0 sel1 sel2 sel3 track reset_top dac_drive
+ bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half latch_clk decision channel

Rrail0 rail0_source rail0 1
Rrail1 rail1_source rail1 1
Rrail2 rail2_source rail2 1
Rrail3 rail3_source rail3 1

.control
save clk reset_top latch_clk trim_half valid code_channel1 code_channel0
+ code0 code1 code2 code3 code4 code5 code6 code7 above0 above1 above2 above3
+ above_high0 above_high1 above_high2 above_high3
+ rail0 rail1 rail2 rail3 sel0 sel1 sel2 sel3 decision
+ vdd_source vref_source vcm_source vvdd#branch vref#branch vcm#branch

* Four rounds of one window decision a channel, 5 cycles each, from 250 ns
tran 5n 8.4u

* power over the last three rounds, from the end of the first
meas tran round_start when v(valid) = 0.5 rise=4
meas tran round_end when v(valid) = 0.5 rise=16
let analog_power = -(v(vdd_source) * i(vvdd) + v(vref_source) * i(vref) + v(vcm_source) * i(vcm))
meas tran analog_w avg analog_power from=round_start to=round_end
let analog_mw = 1e3 * analog_w
echo "analog_mw = $&analog_mw"

set wr_singlescale
set wr_vecnames
wrdata window.txt clk reset_top latch_clk trim_half valid code_channel1 code_channel0
+ code0 code1 code2 code3 code4 code5 code6 code7 above0 above1 above2 above3
+ above_high0 above_high1 above_high2 above_high3 rail0 rail1 rail2 rail3 sel0 sel1 sel2 sel3 decision
.endc
.end
