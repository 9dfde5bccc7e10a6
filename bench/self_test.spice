titer-rail self-test round, whole channel with the sequencer in the loop
.include ../circuit/channel.spice
.include controller.spice
.include supplies.spice

* self_test is high from power-on, so the round runs at reset release
Vself_test self_test_source 0 pwl(0 0 100n 0 100.2n {vdd})
Rself_test self_test_source self_test 50
Vhigh high 0 1
Alevels [high 0] [high_d low_d] level_receiver
.model level_receiver adc_bridge (in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p)

Xcontroller clk rst_n decision low_d low_d
+ low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+ low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+ low_d low_d low_d low_d
+ sel0 sel1 sel2 sel3 track reset_top dac_drive bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half latch_clk
+ above3 above2 above1 above0 code7 code6 code5 code4 code3 code2 code1 code0 code_channel1 code_channel0 valid
+ self_test test_busy test_fail code_test
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ above_high3 above_high2 above_high1 above_high0 vdd_logic 0 controller

Xchannel rail0 rail1 rail2 rail3 vdd 0 vref vcm ibias sel0 sel1 sel2 sel3 track reset_top dac_drive
+ bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half latch_clk decision channel

* Rails mid-window. The sampling gates stay shut through the round, so the
* dividers only load the mux's off inputs.
Vrail0 rail0_source 0 {20 * 71.3 * vref / 256}
Vrail1 rail1_source 0 {13 * 80.6 * vref / 256}
Vrail2 rail2_source 0 {7 * 66.45 * vref / 256}
Vrail3 rail3_source 0 {5 * 75.8 * vref / 256}
Rrail0 rail0_source rail0 1
Rrail1 rail1_source rail1 1
Rrail2 rail2_source rail2 1
Rrail3 rail3_source rail3 1

.control
save clk test_busy test_fail code_test valid code0 code1 code2 code3 code4 code5 code6 code7
+ latch_clk xchannel.replica xchannel.top

* The round starts at the first edge after reset release, 250 ns, and takes
* 75 cycles.
tran 5n 8u
set wr_singlescale
set wr_vecnames
wrdata self_test.txt clk test_busy test_fail code_test valid code0 code1 code2 code3 code4 code5 code6 code7
+ latch_clk xchannel.replica xchannel.top
.endc
.end
