titer-rail preamp gain, pole and power with its latch load, on the schematic
.include ../circuit/preamp.spice
.include ../circuit/latch.spice

* supplies, the preamp and bias on their own
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vpre pre_source 0 {vdd}
Rpre pre_source vdd_pre 1
Ibias ibias 0 {ibias}

* inputs at vcm through the bench's source impedance
Vip inp_source 0 dc {vcm} ac 0.5
Vin inn_source 0 dc {vcm} ac 0.5 180
Rip inp_source inp {rcm}
Rin inn_source inn {rcm}
Cip inp 0 1p
Cin inn 0 2.2p

* latch held in reset
Vclk clk_source 0 0
Rclk clk_source clk 100
XPRE inp inn outp outn ibias vdd_pre 0 preamp
XLAT outp outn clk q vdd 0 latch
* estimated wire loads of the preamp and latch, whose schematics leave them to extraction
XCW1 xpre.tail 0 cparasitic c=10f
XCW2 outp 0 cparasitic c=8f
XCW3 outn 0 cparasitic c=8f
XCW4 ibias 0 cparasitic c=5f
XCW5 xlat.o1 0 cparasitic c=2f
XCW6 xlat.o2 0 cparasitic c=2f
XCW7 xlat.tail 0 cparasitic c=2f
XCW8 xlat.clkb 0 cparasitic c=3f
XCW9 q 0 cparasitic c=3f
Xload q_load q vdd 0 sg13g2_buf_1

.control
op
* Devices are renumbered at signoff, so the tail current comes from the
* preamp's own supply less the mirrored bias unit.
let supply_a = -i(Vpre)
let power_uw = 1e6 * v(vdd_pre) * supply_a
let tail_ua = 1e6 * supply_a - 1e6 * @Ibias[dc]
let out_cm = 0.5 * (v(outp) + v(outn))
echo "power_uw = $&power_uw"
echo "tail_ua = $&tail_ua"
echo "out_cm_v = $&out_cm"
ac dec 20 1e3 1e10
* gain from the preamp's own inputs, leaving out the source RC
let gain_v = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain find gain_v at=1e3
let corner_v = gain / sqrt(2)
meas ac f3db when gain_v = corner_v fall=1
let pole_ns = 1e9 / (2 * pi * f3db)
echo "gain = $&gain"
echo "pole_ns = $&pole_ns"
.endc
.end
