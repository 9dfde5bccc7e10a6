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
* 16.5 kOhm a load puts the output common mode at 0.33 V for gain, large area for matching.
* Each load is four series segments, which interdigitate with the other load's
* in the layout. Four segments of 28.55 um equal one of 115 um within 0.1 %.
XR1A outn load1a vss rppd w=1.8u l=28.55u b=0  ; segment 1 of 4
XR1B load1a load1b vss rppd w=1.8u l=28.55u b=0  ; segment 2 of 4
XR1C load1b load1c vss rppd w=1.8u l=28.55u b=0  ; segment 3 of 4
XR1D load1c vss vss rppd w=1.8u l=28.55u b=0  ; segment 4 of 4
XR2A outp load2a vss rppd w=1.8u l=28.55u b=0  ; segment 1 of 4
XR2B load2a load2b vss rppd w=1.8u l=28.55u b=0  ; segment 2 of 4
XR2C load2b load2c vss rppd w=1.8u l=28.55u b=0  ; segment 3 of 4
XR2D load2c vss vss rppd w=1.8u l=28.55u b=0  ; segment 4 of 4
.ends preamp
