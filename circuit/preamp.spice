* preamp
.subckt preamp inp inn outp outn ibias vdd vss
* bias mirror, 10 uA in, 40 uA tail
XMB ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; mirror unit, long for matching. At the slow corner the tail keeps 0.32 V across it
XMT1 tail ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; tail unit 1 of 4
XMT2 tail ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; tail unit 2 of 4
XMT3 tail ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; tail unit 3 of 4
XMT4 tail ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; tail unit 4 of 4
* input pair
* The pair sits in its own well tied to the tail, which gains headroom at 1.08 V.
XM1 outn inp tail tail sg13_lv_pmos w=96u l=0.75u ng=12  ; W/L 128 near weak inversion for a gain above 6, W*L 72 um^2 for 0.37 mV offset
XM2 outp inn tail tail sg13_lv_pmos w=96u l=0.75u ng=12  ; W/L 128 near weak inversion for a gain above 6, W*L 72 um^2 for 0.37 mV offset
* loads
XR1 outn vss vss rppd w=1.8u l=115u b=0  ; 16.6 kOhm puts the output common mode at 0.33 V for gain, large area for matching
XR2 outp vss vss rppd w=1.8u l=115u b=0  ; 16.6 kOhm puts the output common mode at 0.33 V for gain, large area for matching
* wire loads
XCW1 tail vss cparasitic c=10f
XCW2 outp vss cparasitic c=8f
XCW3 outn vss cparasitic c=8f
XCW4 ibias vss cparasitic c=5f
.ends preamp
