titer-rail transistor trip points, whole channel with the sequencer in the loop
.include ../circuit/channel.spice
.include controller.spice
.include supplies.spice

* Fast compares at a fixed sample instant, no trim. bench/trip.py adds the
* threshold levels (threshold0_7_level and on) and the rail sources
* (rail0_source and on), four rounds of one compare a channel.
Vlow low 0 0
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
+ ] [
+ threshold0_7 threshold0_6 threshold0_5 threshold0_4 threshold0_3 threshold0_2 threshold0_1 threshold0_0
+ threshold1_7 threshold1_6 threshold1_5 threshold1_4 threshold1_3 threshold1_2 threshold1_1 threshold1_0
+ threshold2_7 threshold2_6 threshold2_5 threshold2_4 threshold2_3 threshold2_2 threshold2_1 threshold2_0
+ threshold3_7 threshold3_6 threshold3_5 threshold3_4 threshold3_3 threshold3_2 threshold3_1 threshold3_0
+ ] level_receiver
.model level_receiver adc_bridge (in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p)

Xcontroller clk rst_n decision low_d low_d
+ threshold0_7 threshold0_6 threshold0_5 threshold0_4 threshold0_3 threshold0_2 threshold0_1 threshold0_0
+ threshold1_7 threshold1_6 threshold1_5 threshold1_4 threshold1_3 threshold1_2 threshold1_1 threshold1_0
+ threshold2_7 threshold2_6 threshold2_5 threshold2_4 threshold2_3 threshold2_2 threshold2_1 threshold2_0
+ threshold3_7 threshold3_6 threshold3_5 threshold3_4 threshold3_3 threshold3_2 threshold3_1 threshold3_0
+ low_d low_d low_d low_d
+ sel0 sel1 sel2 sel3 track reset_top dac_drive bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half latch_clk
+ above3 above2 above1 above0 code7 code6 code5 code4 code3 code2 code1 code0 code_channel1 code_channel0 valid
+ 0 test_busy test_fail code_test
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ above_high3 above_high2 above_high1 above_high0 vdd_logic 0 controller

Xchannel rail0 rail1 rail2 rail3 vdd 0 vref vcm ibias sel0 sel1 sel2 sel3 track reset_top dac_drive
+ bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half latch_clk decision channel

Rrail0 rail0_source rail0 1
Rrail1 rail1_source rail1 1
Rrail2 rail2_source rail2 1
Rrail3 rail3_source rail3 1

* the fast bench's table reader wants the random_enable level
Vrandom random_level 0 0

.control
save clk reset_top latch_clk trim_half valid code_channel1 code_channel0
+ code0 code1 code2 code3 code4 code5 code6 code7 above0 above1 above2 above3
+ rail0 rail1 rail2 rail3 sel0 sel1 sel2 sel3 random_level decision
+ xchannel.replica xchannel.top xchannel.vin
tran 5n 6.75u
set wr_singlescale
set wr_vecnames
wrdata trip.txt clk reset_top latch_clk trim_half valid code_channel1 code_channel0
+ code0 code1 code2 code3 code4 code5 code6 code7 above0 above1 above2 above3 rail0 rail1 rail2 rail3
+ sel0 sel1 sel2 sel3 random_level decision xchannel.replica xchannel.top xchannel.vin
echo "trip_table = 1"
.endc
