* latch
.subckt latch inp inn clk q vdd vss
* local inverted clock
XMCN clkb clk vss vss sg13_lv_nmos w=0.6u l=0.13u  ; drives tail and reset gates
XMCP clkb clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; fast fall of clkb starts evaluation
* StrongARM
XMT tail clkb vdd vdd sg13_lv_pmos w=0.5u l=0.26u  ; weak tail: less current lengthens integration, more gain ahead of the cross-coupled pairs
XM1 d1 inp tail vdd sg13_lv_pmos w=8u l=0.5u ng=2  ; W*L 4 um^2 for 1.1 mV a device before the preamp gain, PMOS because inputs sit at 0.33 V
XM2 d2 inn tail vdd sg13_lv_pmos w=8u l=0.5u ng=2  ; W*L 4 um^2 for 1.1 mV a device before the preamp gain, PMOS because inputs sit at 0.33 V
XM3 o1 o2 d1 vdd sg13_lv_pmos w=4u l=0.5u  ; cross-coupled, W*L 2 um^2 for matching
XM4 o2 o1 d2 vdd sg13_lv_pmos w=4u l=0.5u  ; cross-coupled, W*L 2 um^2 for matching
XM5 o1 o2 vss vss sg13_lv_nmos w=4u l=0.5u  ; cross-coupled, W*L 2 um^2: at minimum size this pair set most of the offset
XM6 o2 o1 vss vss sg13_lv_nmos w=4u l=0.5u  ; cross-coupled, W*L 2 um^2: at minimum size this pair set most of the offset
* reset low while clk is low
XMR1 o1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum size, 50 ns of reset is ample
XMR2 o2 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum size, 50 ns of reset is ample
XMR3 d1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum size, 50 ns of reset is ample
XMR4 d2 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum size, 50 ns of reset is ample
* output buffers
* The SR latch loads its inputs differently in each state. Driven straight
* from o1 and o2 it favoured the opposite of the last decision by 0.2 mV at
* the input, so two inverters a side keep that load off the StrongARM.
XMI1 o1b o1 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum load on o1, same on both sides
XMI2 o1b o1 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; twice the NMOS width for even edges
XMI3 s1 o1b vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum size, drives one NOR input
XMI4 s1 o1b vdd vdd sg13_lv_pmos w=1u l=0.13u  ; twice the NMOS width for even edges
XMI5 o2b o2 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum load on o2, same on both sides
XMI6 o2b o2 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; twice the NMOS width for even edges
XMI7 s2 o2b vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum size, drives one NOR input
XMI8 s2 o2b vdd vdd sg13_lv_pmos w=1u l=0.13u  ; twice the NMOS width for even edges
* NOR SR latch, s2 sets q
XMA1 q s1 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum size
XMA2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum size
XMA3 qa s1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; series pair, twice the width
XMA4 q qb qa vdd sg13_lv_pmos w=1.5u l=0.13u  ; series pair, twice the width
XMB1 qb s2 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum size
XMB2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum size
XMB3 qba s2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; series pair, twice the width
XMB4 qb q qba vdd sg13_lv_pmos w=1.5u l=0.13u  ; series pair, twice the width
.ends latch
