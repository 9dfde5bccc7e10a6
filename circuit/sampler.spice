* Bottom-plate sampling gates, top-plate reset and replica

.subckt sampler vin bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1 top replica vcm track reset_top dac_enable vdd vss

* track inverter
XMT1N track_b track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on track
XMT1P track_b track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for even edges

* interlock NOR, sample = track and not dac_enable
* dac_enable is the gate net of the DAC's NMOS plate drivers, and it falls only
* after their PMOS have let go, so the order of the gates keeps the sampling
* gates shut while any driver conducts. The NOR's weak pull-up moves its
* threshold down towards the drivers' own, and its slow rise lets dac_enable
* reach vss before the gates open.
XMG1N sample_n1 track_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ strong pull-down for a sharp sample instant
XMG2N sample_n1 dac_enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ four times the pull-up's width for a low threshold
XMG1P nor_stack track_b vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ weak and long, threshold 0.32 to 0.48 V over the corners
XMG2P sample_n1 dac_enable nor_stack vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ weak and long, threshold 0.32 to 0.48 V over the corners

* gate drivers
XMS1N sample_p sample_n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ PMOS gates, about 50 fF
XMS1P sample_p sample_n1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMS2N sample sample_p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ NMOS gates, about 0.1 pF
XMS2P sample sample_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* sampling gates
* 0.15 um of each device per unit capacitor, the low bits and half units at
* minimum width, so every plate sees about the same time constant (bit 7 at
* 0.29 kOhm at ss, -40 C, with 0.4 V in, which leaves the mux and sampler at
* 1.9 kOhm). Wider gates settle no faster, because the divider and mux set the
* loop, but their gate tunnelling and junctions pull the tracked input up at
* the fast corner.
* The NMOS are at minimum length because their gates tunnel into the input
* while tracking, about 4 nA/um^2 at the fast corner; at L = 0.5 um that
* alone moved the divided input by 0.5 mV.
XSbot7N vin sample bot7 vss sg13_lv_nmos w=19.2u l=0.13u ng=4
XSbot7P vin sample_p bot7 vdd sg13_lv_pmos w=19.2u l=0.13u ng=4
XSbot6N vin sample bot6 vss sg13_lv_nmos w=9.6u l=0.13u ng=2
XSbot6P vin sample_p bot6 vdd sg13_lv_pmos w=9.6u l=0.13u ng=2
XSbot5N vin sample bot5 vss sg13_lv_nmos w=4.8u l=0.13u ng=1
XSbot5P vin sample_p bot5 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XSbot4N vin sample bot4 vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XSbot4P vin sample_p bot4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XSbot3N vin sample bot3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XSbot3P vin sample_p bot3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XSbot2N vin sample bot2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XSbot2P vin sample_p bot2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XSbot1N vin sample bot1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSbot1P vin sample_p bot1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSbot0N vin sample bot0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSbot0P vin sample_p bot0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XSbotd0N vin sample botd0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSbotd0P vin sample_p botd0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XSbotd1N vin sample botd1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSbotd1P vin sample_p botd1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* top-plate reset
XMRT top reset_top vcm vss sg13_lv_nmos w=4u l=0.5u ng=2 $ 0.8 kOhm at ss with top at 0.3 V

* replica
* Same charge per farad as the top-plate reset, counting only capacitance to
* ground. The pair's gate-to-well capacitance, 0.69 pF on each input for a
* difference, joins the two inputs through the tail, which follows their
* common mode, and the pedestal arrives as common mode, so it sees only the
* comparator's 44 fF to ground. That ratio, 1.07 pF to 2.19 pF, gives 1.95 um
* before the split of the channel charge, which the sampler bench finds
* balanced between 1.84 and 1.86 um at every corner.
XMRR replica reset_top vcm vss sg13_lv_nmos w=1.86u l=0.5u ng=2 $ measured balance, 2.6 mV/um of pedestal at the fast corner
XCR replica vss cap_cmim w=25.8u l=25.8u $ 1.00 pF
.ends sampler
