titer-rail tracked input against the rail, whole channel held in its tracking state
.include ../circuit/channel.spice

* supplies and references through their source impedances
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 0.5
Vref vref_source 0 {vref}
Rref vref_source vref {rref}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm {rcm}
Ibias ibias 0 {ibias}

* tracking: one select, sampling gates on, top plate reset, drivers off
Vrail0 rail0 0 dc 0
Vrail1 rail1 0 dc 0
Vrail2 rail2 0 dc 0
Vrail3 rail3 0 dc 0
Vsel0 sel0 0 dc 0
Vsel1 sel1 0 dc 0
Vsel2 sel2 0 dc 0
Vsel3 sel3 0 dc 0
Vtrack track 0 dc {vdd}
Vreset reset_top 0 dc {vdd}
Vdrive dac_drive 0 dc 0
Vtrim trim_half 0 dc 0
Vclk latch_clk 0 dc 0

* DAC bits, set for each code below. The sequencer leaves the previous
* channel's code on them while a channel tracks, and the leakage of the off
* drivers into the tracked input follows that code.
Vbit7 bit7 0 dc 0
Vbit6 bit6 0 dc 0
Vbit5 bit5 0 dc 0
Vbit4 bit4 0 dc 0
Vbit3 bit3 0 dc 0
Vbit2 bit2 0 dc 0
Vbit1 bit1 0 dc 0
Vbit0 bit0 0 dc 0
Xchannel rail0 rail1 rail2 rail3 vdd 0 vref vcm ibias sel0 sel1 sel2 sel3 track reset_top dac_drive
+ bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half latch_clk decision channel

.csparam supply = {vdd}
.csparam lsb = {vref / 256}

.control
* Every rail sits at the level of one code through its own ratio, and each
* channel is selected in turn. Codes 30 and 112 are near the ends of the
* 0.1 to 0.4 V window. In the trip bench a channel near one end follows a
* channel near the other, so the bits hold the other end's code.
compose ratios values 20 13 7 5
foreach code 30 112
  if $code = 30
    let held = 112
  else
    let held = 30
  end
  foreach bit 7 6 5 4 3 2 1 0
    let bit_level = supply * (floor(held / 2^$bit) % 2)
    alter Vbit$bit dc = bit_level
  end
  let level = $code * lsb * ratios
  alter Vrail0 dc = level[0]
  alter Vrail1 dc = level[1]
  alter Vrail2 dc = level[2]
  alter Vrail3 dc = level[3]
  foreach channel 0 1 2 3
    alter Vsel$channel dc = supply
    op
    let rail = level[$channel]
    let tracked = v(xchannel.vin)
    echo "rail{$channel}_$code = $&rail"
    echo "tracked{$channel}_$code = $&tracked"
    alter Vsel$channel dc = 0
  end
end
.endc
.end
