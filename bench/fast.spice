titer-rail fast compare, whole channel with the sequencer in the loop
.include ../circuit/channel.spice
.include controller.spice
.include supplies.spice

* sequencer
Xcontroller clk rst_n decision mode_convert random_enable
+ threshold0_7 threshold0_6 threshold0_5 threshold0_4 threshold0_3 threshold0_2 threshold0_1 threshold0_0
+ threshold1_7 threshold1_6 threshold1_5 threshold1_4 threshold1_3 threshold1_2 threshold1_1 threshold1_0
+ threshold2_7 threshold2_6 threshold2_5 threshold2_4 threshold2_3 threshold2_2 threshold2_1 threshold2_0
+ threshold3_7 threshold3_6 threshold3_5 threshold3_4 threshold3_3 threshold3_2 threshold3_1 threshold3_0
+ trim3 trim2 trim1 trim0
+ sel0 sel1 sel2 sel3 track reset_top dac_drive bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half latch_clk
+ above3 above2 above1 above0 code7 code6 code5 code4 code3 code2 code1 code0 code_channel1 code_channel0 valid
+ 0 test_busy test_fail code_test
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ above_high3 above_high2 above_high1 above_high0 vdd_logic 0 controller

* channel under test
Xchannel rail0 rail1 rail2 rail3 vdd 0 vref vcm ibias sel0 sel1 sel2 sel3 track reset_top dac_drive
+ bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half latch_clk decision channel

* rounds of thresholds, trim and rails
.include fast_stimulus.spice

.control
save clk rst_n reset_top latch_clk trim_half valid code_channel1 code_channel0
+ code0 code1 code2 code3 code4 code5 code6 code7 above0 above1 above2 above3
+ rail0 rail1 rail2 rail3 vdd_source vref_source vcm_source
+ rail0_source rail1_source rail2_source rail3_source
+ vvdd#branch vref#branch vcm#branch vrail0#branch vrail1#branch vrail2#branch vrail3#branch
+ sel0 sel1 sel2 sel3 random_level decision xchannel.replica xchannel.top xchannel.vin
* The LFSR draw of the reset state ends round D near 12 us, and round E
* takes 1.6 us more.
tran 5n 13.75u

* power over whole rounds, from the end of the first to the end of the last
meas tran round_start when v(valid) = 0.5 rise=4
meas tran round_end when v(valid) = 0.5 rise=16
let analog_power = -(v(vdd_source) * i(vvdd) + v(vref_source) * i(vref) + v(vcm_source) * i(vcm))
let divider_power = (v(rail0_source) * i(vrail0) + v(rail1_source) * i(vrail1) + v(rail2_source) * i(vrail2) + v(rail3_source) * i(vrail3))
meas tran analog_w avg analog_power from=round_start to=round_end
meas tran divider_w avg divider_power from=round_start to=round_end
let analog_mw = 1e3 * analog_w
let divider_mw = 1e3 * divider_w
echo "analog_mw = $&analog_mw"
echo "divider_mw = $&divider_mw"

set wr_singlescale
set wr_vecnames
wrdata fast.txt clk reset_top latch_clk trim_half valid code_channel1 code_channel0
+ code0 code1 code2 code3 code4 code5 code6 code7 above0 above1 above2 above3 rail0 rail1 rail2 rail3
+ sel0 sel1 sel2 sel3 random_level decision xchannel.replica xchannel.top xchannel.vin
.endc
.end
