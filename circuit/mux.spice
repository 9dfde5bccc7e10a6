* 4:1 transmission-gate input multiplexer

.subckt mux in0 in1 in2 in3 vin sel0 sel1 sel2 sel3 vdd vss
* Each input passes two gates in series. An off path pulls its middle node to
* vdd, so the gate next to vin sees Vgs = -vin. A single off gate at 0 V Vgs
* leaks about 48 nA/um at the fast corner, 125 C (L = 0.5 um), too much for the
* 0.1 mV budget through the divider.
* With vin at 0.1 V the inner gates still leak about 0.7 nA/um at the fast
* corner, and the PMOS halves carry nothing below 0.4 V, so both are kept
* narrow.

* input 0
XMI0N select0_b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI0P select0_b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA0N in0 sel0 middle0 vss sg13_lv_nmos w=10u l=0.5u ng=4 $ L = 0.5 um for threshold at ss, 0.42 kOhm with 0.4 V in
XMA0P in0 select0_b middle0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMB0N middle0 sel0 vin vss sg13_lv_nmos w=6u l=0.13u ng=3 $ off leak sets the pull of three off inputs, 1.2 kOhm at ss
XMB0P middle0 select0_b vin vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum width, leaks into vin when off
XMC0 middle0 sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ off-path clamp, leak of the outer gate

* input 1
XMI1N select1_b sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI1P select1_b sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA1N in1 sel1 middle1 vss sg13_lv_nmos w=10u l=0.5u ng=4 $ L = 0.5 um for threshold at ss, 0.42 kOhm with 0.4 V in
XMA1P in1 select1_b middle1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMB1N middle1 sel1 vin vss sg13_lv_nmos w=6u l=0.13u ng=3 $ off leak sets the pull of three off inputs, 1.2 kOhm at ss
XMB1P middle1 select1_b vin vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum width, leaks into vin when off
XMC1 middle1 sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ off-path clamp, leak of the outer gate

* input 2
XMI2N select2_b sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2P select2_b sel2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA2N in2 sel2 middle2 vss sg13_lv_nmos w=10u l=0.5u ng=4 $ L = 0.5 um for threshold at ss, 0.42 kOhm with 0.4 V in
XMA2P in2 select2_b middle2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMB2N middle2 sel2 vin vss sg13_lv_nmos w=6u l=0.13u ng=3 $ off leak sets the pull of three off inputs, 1.2 kOhm at ss
XMB2P middle2 select2_b vin vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum width, leaks into vin when off
XMC2 middle2 sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ off-path clamp, leak of the outer gate

* input 3
XMI3N select3_b sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI3P select3_b sel3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA3N in3 sel3 middle3 vss sg13_lv_nmos w=10u l=0.5u ng=4 $ L = 0.5 um for threshold at ss, 0.42 kOhm with 0.4 V in
XMA3P in3 select3_b middle3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMB3N middle3 sel3 vin vss sg13_lv_nmos w=6u l=0.13u ng=3 $ off leak sets the pull of three off inputs, 1.2 kOhm at ss
XMB3P middle3 select3_b vin vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum width, leaks into vin when off
XMC3 middle3 sel3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ off-path clamp, leak of the outer gate

.ends mux
