* Monitor channel, attenuators to the SR latch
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

* routes between the blocks
XCWDIVIDED0 divided0 vss cparasitic c=10f
XCWDIVIDED1 divided1 vss cparasitic c=10f
XCWDIVIDED2 divided2 vss cparasitic c=10f
XCWDIVIDED3 divided3 vss cparasitic c=10f
XCWVIN vin vss cparasitic c=40f
XCWB7 bot7 vss cparasitic c=60f
XCWB6 bot6 vss cparasitic c=30f
XCWB5 bot5 vss cparasitic c=16f
XCWB4 bot4 vss cparasitic c=8f
XCWB3 bot3 vss cparasitic c=5f
XCWB2 bot2 vss cparasitic c=3f
XCWB1 bot1 vss cparasitic c=2f
XCWB0 bot0 vss cparasitic c=2f
XCWD0 botd0 vss cparasitic c=2f
XCWD1 botd1 vss cparasitic c=2f
XCWENABLE dac_enable vss cparasitic c=10f
XCWTOP top vss cparasitic c=15f
XCWREPLICA replica vss cparasitic c=15f
XCWVCM vcm vss cparasitic c=20f
XCWVREF vref vss cparasitic c=40f

.ends channel
