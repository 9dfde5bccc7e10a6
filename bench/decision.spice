titer-rail comparator decision time at 1.75 mV overdrive
.include ../circuit/comparator.spice

* supply, with the comparator's current sensed apart from its load
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vsense vdd vdd_comparator 0
Ibias ibias 0 {ibias}

* inputs from vcm through rcm into the product's loads
* Each 100 ns cycle evaluates in its second half. Presets of -10 mV and
* +10 mV leave q low before the +1.75 mV case and high before the -1.75 mV one.
.param preset=10m overdrive=1.75m
Vip inp_source 0 pwl(0 {vcm - preset / 2} 100n {vcm - preset / 2} 101n {vcm + overdrive / 2}
+ 200n {vcm + overdrive / 2} 201n {vcm + preset / 2} 300n {vcm + preset / 2} 301n {vcm - overdrive / 2})
Vin inn_source 0 pwl(0 {vcm + preset / 2} 100n {vcm + preset / 2} 101n {vcm - overdrive / 2}
+ 200n {vcm - overdrive / 2} 201n {vcm - preset / 2} 300n {vcm - preset / 2} 301n {vcm + overdrive / 2})
Rip inp_source inp {rcm}
Rin inn_source inn {rcm}
Cip inp 0 1p
Cin inn 0 2.2p

* latch clock, high for the second half of each 100 ns cycle
Vclk clk_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
Rclk clk_source clk 100

XDUT inp inn clk q ibias vdd_comparator 0 comparator
Xload q_load q vdd 0 sg13g2_buf_1

.control
save clk q vdd vdd_comparator vsense#branch
tran 0.02n 400n
let half = 0.5 * v(vdd)[0]
* q must start opposite to each decision and end on its side
meas tran before_rise find v(q) at=149n
meas tran after_rise find v(q) at=199.9n
meas tran before_fall find v(q) at=349n
meas tran after_fall find v(q) at=399.9n
let correct = (before_rise lt half) & (after_rise gt half) & (before_fall gt half) & (after_fall lt half)
meas tran delay_rise trig v(clk) val=$&half rise=1 td=140n targ v(q) val=$&half rise=1 td=140n
meas tran delay_fall trig v(clk) val=$&half rise=1 td=340n targ v(q) val=$&half fall=1 td=340n
meas tran current avg vsense#branch from=100n to=400n
meas tran supply avg v(vdd) from=100n to=400n
if correct
  let delay_ns = 1e9 * max(delay_rise, delay_fall)
  let rise_ns = 1e9 * delay_rise
  let fall_ns = 1e9 * delay_fall
  let power_uw = 1e6 * supply * current
  echo "delay_ns = $&delay_ns"
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "power_uw = $&power_uw"
else
  echo "decision: q did not follow the overdrive"
end
.endc
.end
