* channel, extracted by Magic
.subckt channel rail0 rail1 rail2 rail3 vdd vss vref vcm ibias sel0 sel1 sel2 sel3 track reset_top dac_drive
+ bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half latch_clk decision
X0 vin sel0 divided0 vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.5u
X1 top vcm reset_top vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1.86u l=0.13u
X2 top bot7 cap_cmim l=2.28u w=2.28u
X3 replica vss cap_cmim l=25u w=25u
X4 decision latch_clk vdd vdd sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u
Cw0 track top 4e-16
Cw1 replica track 1e-16
Cw2 dac_drive top 5e-17
Cw3 replica dac_drive 3e-16
Cw4 top bit7 2e-16
Cw5 latch_clk top 1e-16
Cw6 latch_clk replica 1e-16
Cw7 reset_top top 2e-17
Cw8 replica reset_top 1e-17
Cw9 top vss 2.1e-15
Cw10 vin top 5e-16
Cw11 replica vcm 3e-16
Cw12 top replica 7e-17
Cw13 track vss 1.2e-15
Cw14 bit7 bot7 4.4e-16
.ends channel
