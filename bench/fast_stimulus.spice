* Fast-compare rounds: thresholds, trim and rails from bench/fast_stimulus.sv

* status back into the stimulus
Astimulus_reset [rst_n] [rst_n_d] stimulus_receiver
.model stimulus_receiver adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
Astimulus_status [valid code_channel1 code_channel0] [valid_d code_channel1_d code_channel0_d] status_receiver
.model status_receiver adc_bridge (in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p)

Astimulus [rst_n_d valid_d code_channel1_d code_channel0_d]
+ [trim3 trim2 trim1 trim0 mode_convert random_enable rails_on shift done
+ threshold0_7 threshold0_6 threshold0_5 threshold0_4 threshold0_3 threshold0_2 threshold0_1 threshold0_0
+ threshold1_7 threshold1_6 threshold1_5 threshold1_4 threshold1_3 threshold1_2 threshold1_1 threshold1_0
+ threshold2_7 threshold2_6 threshold2_5 threshold2_4 threshold2_3 threshold2_2 threshold2_1 threshold2_0
+ threshold3_7 threshold3_6 threshold3_5 threshold3_4 threshold3_3 threshold3_2 threshold3_1 threshold3_0]
+ stimulus
.model stimulus d_cosim (simulation="$ROOT/build/fast_stimulus.so" delay=150p irreversible=2)

* Rail settings move with 20 ns edges, like a supply stepping under load.
Arail_settings [rails_on shift done] [rails_on_level shift_level done_level] rail_setting
.model rail_setting dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=20n t_fall=20n)

* random_enable for the bench's table
Arandom_level [random_enable] [random_level] status_level
.model status_level dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=0.2n t_fall=0.2n)

* Rails in divider ratio times LSB times the input code: 29, 112, 30 and 111,
* alternately near the bottom and the top of the window. shift raises the
* odd rails by half an LSB for the trim_half round.
Brail0 rail0_source 0 v = 20 * {vref / 256} * 29
Brail1 rail1_source 0 v = 13 * {vref / 256} * (112 + 0.5 * v(shift_level)) * v(rails_on_level)
Brail2 rail2_source 0 v = 7 * {vref / 256} * 30 * v(rails_on_level)
Brail3 rail3_source 0 v = 5 * {vref / 256} * (111 + 0.5 * v(shift_level)) * v(rails_on_level)
Vrail0 rail0_source rail0_feed 0
Vrail1 rail1_source rail1_feed 0
Vrail2 rail2_source rail2_feed 0
Vrail3 rail3_source rail3_feed 0
Rrail0 rail0_feed rail0 1
Rrail1 rail1_feed rail1 1
Rrail2 rail2_feed rail2 1
Rrail3 rail3_feed rail3 1
