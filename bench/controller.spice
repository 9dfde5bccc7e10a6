* titer-rail sequencer in d_cosim, with bridges and kit buffers

.subckt controller clk rst_n decision mode_convert random_enable
+ threshold0_7 threshold0_6 threshold0_5 threshold0_4 threshold0_3 threshold0_2 threshold0_1 threshold0_0
+ threshold1_7 threshold1_6 threshold1_5 threshold1_4 threshold1_3 threshold1_2 threshold1_1 threshold1_0
+ threshold2_7 threshold2_6 threshold2_5 threshold2_4 threshold2_3 threshold2_2 threshold2_1 threshold2_0
+ threshold3_7 threshold3_6 threshold3_5 threshold3_4 threshold3_3 threshold3_2 threshold3_1 threshold3_0
+ trim3 trim2 trim1 trim0
+ sel0 sel1 sel2 sel3 track reset_top dac_drive bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half latch_clk
+ above3 above2 above1 above0 code7 code6 code5 code4 code3 code2 code1 code0 code_channel1 code_channel0 valid
+ self_test test_busy test_fail code_test
+ overvoltage3 overvoltage2 overvoltage1 overvoltage0 window3 window2 window1 window0 trim_high3 trim_high2 trim_high1 trim_high0 hysteresis2
+ hysteresis1 hysteresis0
+ threshold_high0_7 threshold_high0_6 threshold_high0_5 threshold_high0_4 threshold_high0_3
+ threshold_high0_2 threshold_high0_1 threshold_high0_0 threshold_high1_7 threshold_high1_6
+ threshold_high1_5 threshold_high1_4 threshold_high1_3 threshold_high1_2 threshold_high1_1
+ threshold_high1_0 threshold_high2_7 threshold_high2_6 threshold_high2_5 threshold_high2_4
+ threshold_high2_3 threshold_high2_2 threshold_high2_1 threshold_high2_0 threshold_high3_7
+ threshold_high3_6 threshold_high3_5 threshold_high3_4 threshold_high3_3 threshold_high3_2
+ threshold_high3_1 threshold_high3_0
+ above_high3 above_high2 above_high1 above_high0 vdd_logic vss

* receivers, each loaded like a standard-cell input
Xload_clk clk vss cparasitic c=3f
Xload_rst rst_n vss cparasitic c=3f
Xload_decision decision vss cparasitic c=3f
Xload_self_test self_test vss cparasitic c=3f
Areceive [clk rst_n decision self_test] [clk_d rst_n_d decision_d self_test_d] receiver
.model receiver adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

* polarity, window settings and overvoltage codes, static levels of 0 or 1 V
Aconfigure [
+ overvoltage3 overvoltage2 overvoltage1 overvoltage0 window3 window2 window1 window0 trim_high3 trim_high2 trim_high1 trim_high0 hysteresis2
+ hysteresis1 hysteresis0
+ threshold_high0_7 threshold_high0_6 threshold_high0_5 threshold_high0_4 threshold_high0_3
+ threshold_high0_2 threshold_high0_1 threshold_high0_0 threshold_high1_7 threshold_high1_6
+ threshold_high1_5 threshold_high1_4 threshold_high1_3 threshold_high1_2 threshold_high1_1
+ threshold_high1_0 threshold_high2_7 threshold_high2_6 threshold_high2_5 threshold_high2_4
+ threshold_high2_3 threshold_high2_2 threshold_high2_1 threshold_high2_0 threshold_high3_7
+ threshold_high3_6 threshold_high3_5 threshold_high3_4 threshold_high3_3 threshold_high3_2
+ threshold_high3_1 threshold_high3_0
+ ] [
+ overvoltage3_d overvoltage2_d overvoltage1_d overvoltage0_d window3_d window2_d window1_d window0_d trim_high3_d trim_high2_d trim_high1_d trim_high0_d
+ hysteresis2_d hysteresis1_d hysteresis0_d
+ threshold_high0_7_d threshold_high0_6_d threshold_high0_5_d threshold_high0_4_d
+ threshold_high0_3_d threshold_high0_2_d threshold_high0_1_d threshold_high0_0_d
+ threshold_high1_7_d threshold_high1_6_d threshold_high1_5_d threshold_high1_4_d
+ threshold_high1_3_d threshold_high1_2_d threshold_high1_1_d threshold_high1_0_d
+ threshold_high2_7_d threshold_high2_6_d threshold_high2_5_d threshold_high2_4_d
+ threshold_high2_3_d threshold_high2_2_d threshold_high2_1_d threshold_high2_0_d
+ threshold_high3_7_d threshold_high3_6_d threshold_high3_5_d threshold_high3_4_d
+ threshold_high3_3_d threshold_high3_2_d threshold_high3_1_d threshold_high3_0_d
+ ] configuration
.model configuration adc_bridge (in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p)

* Sequencer. Its inputs follow the model's ports, the 25-bit control vector
* before the thresholds and the overvoltage codes, and its outputs the 7-bit
* status before the rest. Another d_cosim instance in the same run needs an
* irreversible value other than 1.
Asequencer [
+ clk_d rst_n_d decision_d self_test_d mode_convert random_enable trim3 trim2 trim1 trim0
+ overvoltage3_d overvoltage2_d overvoltage1_d overvoltage0_d window3_d window2_d window1_d window0_d trim_high3_d trim_high2_d trim_high1_d trim_high0_d
+ hysteresis2_d hysteresis1_d hysteresis0_d
+ threshold0_7
+ threshold0_6 threshold0_5 threshold0_4 threshold0_3 threshold0_2 threshold0_1 threshold0_0
+ threshold1_7 threshold1_6 threshold1_5 threshold1_4 threshold1_3 threshold1_2 threshold1_1
+ threshold1_0 threshold2_7 threshold2_6 threshold2_5 threshold2_4 threshold2_3 threshold2_2
+ threshold2_1 threshold2_0 threshold3_7 threshold3_6 threshold3_5 threshold3_4 threshold3_3
+ threshold3_2 threshold3_1 threshold3_0
+ threshold_high0_7_d threshold_high0_6_d threshold_high0_5_d threshold_high0_4_d
+ threshold_high0_3_d threshold_high0_2_d threshold_high0_1_d threshold_high0_0_d
+ threshold_high1_7_d threshold_high1_6_d threshold_high1_5_d threshold_high1_4_d
+ threshold_high1_3_d threshold_high1_2_d threshold_high1_1_d threshold_high1_0_d
+ threshold_high2_7_d threshold_high2_6_d threshold_high2_5_d threshold_high2_4_d
+ threshold_high2_3_d threshold_high2_2_d threshold_high2_1_d threshold_high2_0_d
+ threshold_high3_7_d threshold_high3_6_d threshold_high3_5_d threshold_high3_4_d
+ threshold_high3_3_d threshold_high3_2_d threshold_high3_1_d threshold_high3_0_d
+ ]
+ [
+ above_high3_d above_high2_d above_high1_d above_high0_d test_busy_d test_fail_d code_test_d
+ sel0_d sel1_d sel2_d sel3_d track_d reset_top_d dac_drive_d bit7_d bit6_d bit5_d bit4_d bit3_d
+ bit2_d bit1_d bit0_d trim_half_d latch_clk_d above3_d above2_d above1_d above0_d code7_d code6_d
+ code5_d code4_d code3_d code2_d code1_d code0_d code_channel1_d code_channel0_d valid_d
+ ] sequencer
.model sequencer d_cosim (simulation="$ROOT/build/monitor_cosim.so" delay=150p irreversible=1)

* Analog controls through kit buffers. The bridge swings to {vdd}, the corner's
* logic supply, so that each buffer sees full levels when vdd_logic is fed from {vdd}.
Adrive [
+ sel0_d sel1_d sel2_d sel3_d track_d reset_top_d dac_drive_d bit7_d bit6_d bit5_d bit4_d bit3_d
+ bit2_d bit1_d bit0_d trim_half_d latch_clk_d
+ ]
+ [
+ sel0_a sel1_a sel2_a sel3_a track_a reset_top_a dac_drive_a bit7_a bit6_a bit5_a bit4_a bit3_a
+ bit2_a bit1_a bit0_a trim_half_a latch_clk_a
+ ] drive
.model drive dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n)
Xbuffer_sel0 sel0 sel0_a vdd_logic vss sg13g2_buf_1
Xbuffer_sel1 sel1 sel1_a vdd_logic vss sg13g2_buf_1
Xbuffer_sel2 sel2 sel2_a vdd_logic vss sg13g2_buf_1
Xbuffer_sel3 sel3 sel3_a vdd_logic vss sg13g2_buf_1
Xbuffer_track track track_a vdd_logic vss sg13g2_buf_1
Xbuffer_reset_top reset_top reset_top_a vdd_logic vss sg13g2_buf_1
Xbuffer_dac_drive dac_drive dac_drive_a vdd_logic vss sg13g2_buf_1
Xbuffer_bit7 bit7 bit7_a vdd_logic vss sg13g2_buf_1
Xbuffer_bit6 bit6 bit6_a vdd_logic vss sg13g2_buf_1
Xbuffer_bit5 bit5 bit5_a vdd_logic vss sg13g2_buf_1
Xbuffer_bit4 bit4 bit4_a vdd_logic vss sg13g2_buf_1
Xbuffer_bit3 bit3 bit3_a vdd_logic vss sg13g2_buf_1
Xbuffer_bit2 bit2 bit2_a vdd_logic vss sg13g2_buf_1
Xbuffer_bit1 bit1 bit1_a vdd_logic vss sg13g2_buf_1
Xbuffer_bit0 bit0 bit0_a vdd_logic vss sg13g2_buf_1
Xbuffer_trim_half trim_half trim_half_a vdd_logic vss sg13g2_buf_1
Xbuffer_latch_clk latch_clk latch_clk_a vdd_logic vss sg13g2_buf_1

* status for the bench's tables, 0 or 1 V
Astatus [
+ above3_d above2_d above1_d above0_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ code_channel1_d code_channel0_d valid_d test_busy_d test_fail_d code_test_d
+ above_high3_d above_high2_d above_high1_d above_high0_d
+ ]
+ [
+ above3 above2 above1 above0 code7 code6 code5 code4 code3 code2 code1 code0 code_channel1
+ code_channel0 valid test_busy test_fail code_test above_high3 above_high2 above_high1 above_high0
+ ] status
.model status dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=0.2n t_fall=0.2n)
.ends controller
