* preamp
.subckt preamp inp inn outp outn ibias vdd vss
* bias mirror, 10 uA in, 40 uA tail
XMB ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; unit: Vov near 0.15 V keeps the tail in saturation at 1.08 V
XMT1 tail ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; tail unit 1 of 4
XMT2 tail ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; tail unit 2 of 4
XMT3 tail ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; tail unit 3 of 4
XMT4 tail ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; tail unit 4 of 4
* input pair
* The pair sits in its own well tied to the tail, which gains headroom at 1.08 V.
XM1 outn inp tail tail sg13_lv_pmos w=64u l=0.75u ng=8  ; W/L 85 near weak inversion for a gain of 5, W*L 48 um^2 for 0.45 mV offset
XM2 outp inn tail tail sg13_lv_pmos w=64u l=0.75u ng=8  ; W/L 85 near weak inversion for a gain of 5, W*L 48 um^2 for 0.45 mV offset
* loads
XR1 outn vss vss rppd w=1.8u l=102u b=0  ; 15 kOhm sets 0.3 V output common mode, large area for matching
XR2 outp vss vss rppd w=1.8u l=102u b=0  ; 15 kOhm sets 0.3 V output common mode, large area for matching
* wire loads
XCW1 tail vss cparasitic c=10f
XCW2 outp vss cparasitic c=8f
XCW3 outn vss cparasitic c=8f
XCW4 ibias vss cparasitic c=5f
.ends preamp
