* Monitor channel, attenuators to the SR latch
* The drawn macro's extraction carries the routes between the blocks; a deck
* that builds the channel from its leaves adds their estimates from routes.spice.
.include divider.spice
.include mux.spice
.include sampler.spice
.include dac.spice
.include comparator.spice

.subckt channel rail0 rail1 rail2 rail3 vdd vss vref vcm ibias sel0 sel1 sel2 sel3 track reset_top dac_drive
+ bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half latch_clk decision

XDIVIDER rail0 rail1 rail2 rail3 divided0 divided1 divided2 divided3 vss divider
XMUX divided0 divided1 divided2 divided3 vin sel0 sel1 sel2 sel3 vdd vss mux
XSAMPLER vin bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1 top replica vcm track reset_top dac_enable vdd vss sampler
XDAC bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1 top bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half
+ dac_drive dac_enable vref vdd vss dac

* The top plate falls as the input rises, so it goes to inn and q is 1 above threshold.
XCOMPARATOR replica top latch_clk decision ibias vdd vss comparator

.ends channel
