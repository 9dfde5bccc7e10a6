titer-rail sampling pedestal, in-channel gain, driver interlock and DAC settling
.include ../circuit/divider.spice
.include ../circuit/mux.spice
.include ../circuit/sampler.spice
.include ../circuit/dac.spice
.include ../circuit/comparator.spice
.include ../circuit/routes.spice

* supply, references and bias
Vvdd vdd_source 0 dc {vdd}
Rvdd vdd_source vdd 1
Cvdd vdd 0 100p
Vvref vref_source 0 dc {vref}
Rref vref_source vref {rref}
Vvcm vcm_source 0 dc {vcm}
Rcm vcm_source vcm {rcm}
Ibias ibias 0 {ibias}

* rails, channel 0 at 0.25 V and channel 1 at 0.31 V after division
Vrail0 rail0 0 dc 5.0
Vrail1 rail1 0 dc 4.0
Vrail2 rail2 0 dc 1.8
Vrail3 rail3 0 dc 1.2

* sequencer outputs
* Channel 0 starts its two sample cycles at 100 ns and channel 1 at 500 ns.
* Before 100 ns the DAC drives code 0xB8 with the top plate held at vcm as
* the bench reset. From 400 ns it drives code 0x3D (61), 0.2145 V, ten LSB
* below channel 0's input, so the top plate's step gives the in-channel gain.
Vsel0 sel0_logic 0 pwl(0 0 100n 0 100.2n {vdd} 350n {vdd} 350.2n 0)
Vsel1 sel1_logic 0 pwl(0 0 500n 0 500.2n {vdd})
Vsel2 sel2_logic 0 dc 0
Vsel3 sel3_logic 0 dc 0
Vtrack track_logic 0 pwl(0 0 100n 0 100.2n {vdd} 350n {vdd} 350.2n 0 500n 0 500.2n {vdd})
Vreset reset_logic 0 pwl(0 {vdd} 300n {vdd} 300.2n 0 500n 0 500.2n {vdd})
Vdrive drive_logic 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 400n 0 400.2n {vdd} 500n {vdd} 500.2n 0)
Vbit7 bit7_logic 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)
Vbit6 bit6_logic 0 dc 0
Vbit5 bit5_logic 0 dc {vdd}
Vbit4 bit4_logic 0 dc {vdd}
Vbit3 bit3_logic 0 dc {vdd}
Vbit2 bit2_logic 0 pwl(0 0 400n 0 400.2n {vdd})
Vbit1 bit1_logic 0 dc 0
Vbit0 bit0_logic 0 pwl(0 0 400n 0 400.2n {vdd})
Vtrim trim_logic 0 dc 0
Vdrive_early drive_early_logic 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 400n 0 400.2n {vdd} 490n {vdd} 490.2n 0)

* control buffers
* The logic shares the IP's supply, so the controls swing to vdd at each corner.
Xbuf_sel0 sel0 sel0_logic vdd 0 sg13g2_buf_1
Xbuf_sel1 sel1 sel1_logic vdd 0 sg13g2_buf_1
Xbuf_sel2 sel2 sel2_logic vdd 0 sg13g2_buf_1
Xbuf_sel3 sel3 sel3_logic vdd 0 sg13g2_buf_1
Xbuf_track track track_logic vdd 0 sg13g2_buf_1
Xbuf_reset reset_top reset_logic vdd 0 sg13g2_buf_1
Xbuf_drive dac_drive drive_logic vdd 0 sg13g2_buf_1
Xbuf_bit7 bit7 bit7_logic vdd 0 sg13g2_buf_1
Xbuf_bit6 bit6 bit6_logic vdd 0 sg13g2_buf_1
Xbuf_bit5 bit5 bit5_logic vdd 0 sg13g2_buf_1
Xbuf_bit4 bit4 bit4_logic vdd 0 sg13g2_buf_1
Xbuf_bit3 bit3 bit3_logic vdd 0 sg13g2_buf_1
Xbuf_bit2 bit2 bit2_logic vdd 0 sg13g2_buf_1
Xbuf_bit1 bit1 bit1_logic vdd 0 sg13g2_buf_1
Xbuf_bit0 bit0 bit0_logic vdd 0 sg13g2_buf_1
Xbuf_trim trim_half trim_logic vdd 0 sg13g2_buf_1
Xbuf_drive_early drive_early drive_early_logic vdd 0 sg13g2_buf_1

* front end, comparator as the gate load with its latch in reset
Xdivider rail0 rail1 rail2 rail3 divided0 divided1 divided2 divided3 0 divider
Xmux divided0 divided1 divided2 divided3 vin sel0 sel1 sel2 sel3 vdd 0 mux
Xsampler vin bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1 top replica vcm track reset_top dac_enable vdd 0 sampler
Xdac bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1 top bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half
+ dac_drive dac_enable_out dac_vref dac_vdd dac_vss dac

* DAC supply currents
* A second DAC, whose plates and top plate follow the first's, lets its
* drivers go 10 ns before the first's let go at 500 ns. Its vref, vdd and vss
* currents then hold the plates' own charging through junctions and wiring,
* and that of stack nodes just let go, which the first DAC's currents less
* these leave out. The current that the sampler's interlock NOR kicks into
* the first DAC's enable net is sensed too. The ohm behind each follower
* keeps ngspice from iterating three times as often.
Vsense_vref vref dac_vref dc 0
Vsense_vdd vdd dac_vdd dc 0
Vsense_vss dac_vss 0 dc 0
Vsense_enable dac_enable_out dac_enable dc 0
Xdac_early early_bot7 early_bot6 early_bot5 early_bot4 early_bot3 early_bot2 early_bot1 early_bot0 early_botd0 early_botd1 early_top
+ bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half drive_early early_enable early_vref early_vdd early_vss dac
Vsense_early_vref vref early_vref dc 0
Vsense_early_vdd vdd early_vdd dc 0
Vsense_early_vss early_vss 0 dc 0
Efollow_bot7 follow_bot7 0 bot7 0 1
Rfollow_bot7 follow_bot7 early_bot7 1
Efollow_bot6 follow_bot6 0 bot6 0 1
Rfollow_bot6 follow_bot6 early_bot6 1
Efollow_bot5 follow_bot5 0 bot5 0 1
Rfollow_bot5 follow_bot5 early_bot5 1
Efollow_bot4 follow_bot4 0 bot4 0 1
Rfollow_bot4 follow_bot4 early_bot4 1
Efollow_bot3 follow_bot3 0 bot3 0 1
Rfollow_bot3 follow_bot3 early_bot3 1
Efollow_bot2 follow_bot2 0 bot2 0 1
Rfollow_bot2 follow_bot2 early_bot2 1
Efollow_bot1 follow_bot1 0 bot1 0 1
Rfollow_bot1 follow_bot1 early_bot1 1
Efollow_bot0 follow_bot0 0 bot0 0 1
Rfollow_bot0 follow_bot0 early_bot0 1
Efollow_botd0 follow_botd0 0 botd0 0 1
Rfollow_botd0 follow_botd0 early_botd0 1
Efollow_botd1 follow_botd1 0 botd1 0 1
Rfollow_botd1 follow_botd1 early_botd1 1
Efollow_top follow_top 0 top 0 1
Rfollow_top follow_top early_top 1

Vclk clk_source 0 dc 0
Rclk clk_source latch_clk 100
Xcomparator replica top latch_clk decision ibias vdd 0 comparator

* estimated routes between the leaves
Xroutes divided0 divided1 divided2 divided3 vin bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1 dac_enable
+ top replica vcm vref 0 routes

.csparam supply = {vdd}
.save v(top) v(replica) v(divided0) v(bot7) v(vref) v(xsampler.sample_p) v(dac_enable) v(xdac.enable_b)
.save i(vsense_vref) i(vsense_vdd) i(vsense_vss) i(vsense_enable) i(vsense_early_vref) i(vsense_early_vdd) i(vsense_early_vss)
.control
tran 20p 530n

* pedestal at the sample instant
* The top plate first jumps about three times further, while the bottom
* plates ride on the 5 kOhm input path, and settles within about 30 ns. It
* is read just before track falls.
meas tran top_before find v(top) at=299.5n
meas tran replica_before find v(replica) at=299.5n
meas tran top_after find v(top) at=349.5n
meas tran replica_after find v(replica) at=349.5n
let top_step = top_after - top_before
let differential = top_step - (replica_after - replica_before)
let pedestal_mv = 1e3 * abs(differential)
let top_pedestal_mv = 1e3 * abs(top_step)
echo "pedestal_mv = $&pedestal_mv"
echo "top_pedestal_mv = $&top_pedestal_mv"

* tracking at the sample instant
meas tran track_input find v(divided0) at=299.5n
meas tran track_plate find v(bot7) at=299.5n
let track_mv = 1e3 * abs(track_input - track_plate)
echo "track_mv = $&track_mv"

* top plate 50 ns after dac_drive rises
meas tran settle_early find v(top) at=450n
meas tran settle_final find v(top) at=499.5n
let settle_mv = 1e3 * abs(settle_early - settle_final)
echo "settle_mv = $&settle_mv"

* in-channel gain
* Step of top minus replica from just before track falls to the end of the
* code, over the code's voltage from vref less the input held when reset_top
* fell. The sampling gates' charge, left on the floating bottom plates when
* track falls, is taken back when the drivers take the plates, so the step is
* not read from just before dac_drive rises. The replica takes the tail's
* share of the top plate's step through the pair, and the difference is what
* the comparator sees.
meas tran replica_final find v(replica) at=499.5n
meas tran vref_final find v(vref) at=499.5n
let code_volts = 61 * vref_final / 256
let comparator_step = (settle_final - replica_final) - (top_after - replica_after)
let gain = comparator_step / (code_volts - track_plate)
echo "gain = $&gain"

* interlock margin
* From the later of the two driver enables letting go to the PMOS sampling
* gates starting to fall, each 0.2 V from its rail.
let rail_near = supply - 0.2
meas tran nmos_off when v(dac_enable)=0.2 fall=1 td=500n
meas tran pmos_off when v(xdac.enable_b)=$&rail_near rise=1 td=500n
meas tran gates_open when v(xsampler.sample_p)=$&rail_near fall=1 td=500n
let drivers_off = nmos_off
if pmos_off > nmos_off
  let drivers_off = pmos_off
end
let interlock_ns = 1e9 * (gates_open - drivers_off)
echo "interlock_ns = $&interlock_ns"

* driver current once the sampling gates open
* From the moment the sampling gates start to open, so the drivers' own
* turn-off charge is left out. Less the second DAC's currents and the enable
* net's, what stays is the current that the plate drivers pass because they
* let go late. With the interlock working, a residue stays for a fraction
* of a nanosecond, about 0.2 uA of the NOR's kick with the DAC's schematic
* and 1.7 to 2.9 uA with the drawn DAC; drivers let go 1.4 ns late gave
* 0.56 mA.
let vref_current = abs(i(vsense_vref) - i(vsense_early_vref))
let vss_current = abs(i(vsense_vss) - i(vsense_early_vss) - i(vsense_vdd) + i(vsense_early_vdd) + i(vsense_enable))
let window_end = gates_open + 20n
meas tran vref_peak max vref_current from=$&gates_open to=$&window_end
meas tran vss_peak max vss_current from=$&gates_open to=$&window_end
let overlap_ua = 1e6 * vref_peak
if vss_peak > vref_peak
  let overlap_ua = 1e6 * vss_peak
end
echo "overlap_ua = $&overlap_ua"
.endc
.end
