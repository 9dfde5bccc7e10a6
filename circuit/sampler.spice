* Bottom-plate sampling gates, top-plate reset and replica

.subckt sampler vin bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1 top replica vcm track reset_top dac_drive vdd vss

* dac_drive delay, slower than the DAC enable
* The sampling gates may open only after the DAC drivers have let go of the
* plates, so dac_drive reaches the NOR through four long-channel inverters.
XMD1N drive1 dac_drive vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMD1P drive1 dac_drive vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
XMD2N drive2 drive1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMD2P drive2 drive1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
XMD3N drive3 drive2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMD3P drive3 drive2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
XMD4N drive4 drive3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMD4P drive4 drive3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1

* track inverter
XMT1N track_b track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT1P track_b track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* interlock NOR, sample = track and not dac_drive
XMG1N sample_n1 track_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG2N sample_n1 drive4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG1P nor_stack track_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMG2P sample_n1 drive4 nor_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1

* gate drivers
XMS1N sample_p sample_n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ PMOS gates, 0.1 pF
XMS1P sample_p sample_n1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMS2N sample sample_p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ NMOS gates, about 0.2 pF
XMS2P sample sample_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XCWS sample vss cparasitic c=30f
XCWP sample_p vss cparasitic c=30f

* sampling gates
* 0.3 um of each device per unit capacitor, the half units at minimum width,
* so every plate sees about the same time constant (75 Ohm in all at ss with
* 0.4 V in; the narrow low bits reach twice that, still under 0.4 ns).
* The NMOS are at minimum length because their gates tunnel into the input
* while tracking, about 4 nA/um^2 at the fast corner; at L = 0.5 um that
* alone moved the divided input by 0.5 mV.
XSbot7N vin sample bot7 vss sg13_lv_nmos w=38.4u l=0.13u ng=8
XSbot7P vin sample_p bot7 vdd sg13_lv_pmos w=38.4u l=0.13u ng=8
XSbot6N vin sample bot6 vss sg13_lv_nmos w=19.2u l=0.13u ng=4
XSbot6P vin sample_p bot6 vdd sg13_lv_pmos w=19.2u l=0.13u ng=4
XSbot5N vin sample bot5 vss sg13_lv_nmos w=9.6u l=0.13u ng=2
XSbot5P vin sample_p bot5 vdd sg13_lv_pmos w=9.6u l=0.13u ng=2
XSbot4N vin sample bot4 vss sg13_lv_nmos w=4.8u l=0.13u ng=1
XSbot4P vin sample_p bot4 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XSbot3N vin sample bot3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XSbot3P vin sample_p bot3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XSbot2N vin sample bot2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XSbot2P vin sample_p bot2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XSbot1N vin sample bot1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XSbot1P vin sample_p bot1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XSbot0N vin sample bot0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSbot0P vin sample_p bot0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSbotd0N vin sample botd0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSbotd0P vin sample_p botd0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XSbotd1N vin sample botd1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSbotd1P vin sample_p botd1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* top-plate reset
XMRT top reset_top vcm vss sg13_lv_nmos w=4u l=0.5u ng=2 $ 0.8 kOhm at ss with top at 0.3 V

* replica
* Same charge per farad as the top-plate reset: width in the ratio of the
* replica (1 pF plus the 20 fF comparator input) to the top plate (2.2 pF).
XMRR replica reset_top vcm vss sg13_lv_nmos w=1.86u l=0.5u ng=1
XCR replica vss cap_cmim w=25.8u l=25.8u $ 1.00 pF
XCWR replica vss cparasitic c=10f

.ends sampler
