* 8-bit binary-weighted cap_cmim DAC with tri-state plate drivers

.subckt dac bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1 top bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 trim_half dac_drive enable vref vdd vss

* driver enable
XME1N enable_b dac_drive vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ PMOS enables, about 50 fF, kept strong to let go well before the sampling gates
XME1P enable_b dac_drive vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XME2N enable enable_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ NMOS enables, about 25 fF, kept strong to let go well before the sampling gates
XME2P enable enable_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* bit complements
* The tri-state inverter inverts, so it takes the complement of each bit and
* bit = 1 puts vref on its plate.
XB7N bit7_b bit7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XB7P bit7_b bit7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XB6N bit6_b bit6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XB6P bit6_b bit6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XB5N bit5_b bit5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XB5P bit5_b bit5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XB4N bit4_b bit4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XB4P bit4_b bit4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XB3N bit3_b bit3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XB3P bit3_b bit3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XB2N bit2_b bit2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XB2P bit2_b bit2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XB1N bit1_b bit1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XB1P bit1_b bit1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XB0N bit0_b bit0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XB0P bit0_b bit0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XBTN trim_b trim_half vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBTP trim_b trim_half vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* plate drivers
* Sized with the plate, 75 nm PMOS and 37.5 nm NMOS per unit capacitor (both
* devices of each stack), minimum width below that. While tracking, each stack
* has one device off with the plate's voltage across it, and its leakage
* loads the divided input, so the drivers are no wider than settling needs
* (bit 7 under 2 ns into 1 pF at ss, behind the 200 Ohm vref source).
* bit 7
XDbit7P1 bit7_pstack enable_b vref vdd sg13_lv_pmos w=9.6u l=0.13u ng=8
XDbit7P2 bot7 bit7_b bit7_pstack vdd sg13_lv_pmos w=9.6u l=0.13u ng=8
XDbit7N2 bot7 bit7_b bit7_nstack vss sg13_lv_nmos w=4.8u l=0.13u ng=4
XDbit7N1 bit7_nstack enable vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4
* bit 6
XDbit6P1 bit6_pstack enable_b vref vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
XDbit6P2 bot6 bit6_b bit6_pstack vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
XDbit6N2 bot6 bit6_b bit6_nstack vss sg13_lv_nmos w=2.4u l=0.13u ng=2
XDbit6N1 bit6_nstack enable vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
* bit 5
XDbit5P1 bit5_pstack enable_b vref vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XDbit5P2 bot5 bit5_b bit5_pstack vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XDbit5N2 bot5 bit5_b bit5_nstack vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XDbit5N1 bit5_nstack enable vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* bit 4
XDbit4P1 bit4_pstack enable_b vref vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XDbit4P2 bot4 bit4_b bit4_pstack vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XDbit4N2 bot4 bit4_b bit4_nstack vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XDbit4N1 bit4_nstack enable vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* bit 3
XDbit3P1 bit3_pstack enable_b vref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XDbit3P2 bot3 bit3_b bit3_pstack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XDbit3N2 bot3 bit3_b bit3_nstack vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XDbit3N1 bit3_nstack enable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 2
XDbit2P1 bit2_pstack enable_b vref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XDbit2P2 bot2 bit2_b bit2_pstack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XDbit2N2 bot2 bit2_b bit2_nstack vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XDbit2N1 bit2_nstack enable vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* bit 1
XDbit1P1 bit1_pstack enable_b vref vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XDbit1P2 bot1 bit1_b bit1_pstack vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XDbit1N2 bot1 bit1_b bit1_nstack vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XDbit1N1 bit1_nstack enable vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* bit 0
XDbit0P1 bit0_pstack enable_b vref vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XDbit0P2 bot0 bit0_b bit0_pstack vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XDbit0N2 bot0 bit0_b bit0_nstack vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XDbit0N1 bit0_nstack enable vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* dummy halves, botd0 held at vss in compare
XDdummy0P1 dummy0_pstack enable_b vref vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XDdummy0P2 botd0 vdd dummy0_pstack vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XDdummy0N2 botd0 vdd dummy0_nstack vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XDdummy0N1 dummy0_nstack enable vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XDdummy1P1 dummy1_pstack enable_b vref vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XDdummy1P2 botd1 trim_b dummy1_pstack vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XDdummy1N2 botd1 trim_b dummy1_nstack vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XDdummy1N1 dummy1_nstack enable vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* capacitor array
* Unit 2.28 x 2.28 um, 8.16 fF with its perimeter. Every unit is its own
* instance so that each draws its own mismatch.
* bit 7, 128 units
XC7_1 top bot7 cap_cmim w=2.28u l=2.28u
XC7_2 top bot7 cap_cmim w=2.28u l=2.28u
XC7_3 top bot7 cap_cmim w=2.28u l=2.28u
XC7_4 top bot7 cap_cmim w=2.28u l=2.28u
XC7_5 top bot7 cap_cmim w=2.28u l=2.28u
XC7_6 top bot7 cap_cmim w=2.28u l=2.28u
XC7_7 top bot7 cap_cmim w=2.28u l=2.28u
XC7_8 top bot7 cap_cmim w=2.28u l=2.28u
XC7_9 top bot7 cap_cmim w=2.28u l=2.28u
XC7_10 top bot7 cap_cmim w=2.28u l=2.28u
XC7_11 top bot7 cap_cmim w=2.28u l=2.28u
XC7_12 top bot7 cap_cmim w=2.28u l=2.28u
XC7_13 top bot7 cap_cmim w=2.28u l=2.28u
XC7_14 top bot7 cap_cmim w=2.28u l=2.28u
XC7_15 top bot7 cap_cmim w=2.28u l=2.28u
XC7_16 top bot7 cap_cmim w=2.28u l=2.28u
XC7_17 top bot7 cap_cmim w=2.28u l=2.28u
XC7_18 top bot7 cap_cmim w=2.28u l=2.28u
XC7_19 top bot7 cap_cmim w=2.28u l=2.28u
XC7_20 top bot7 cap_cmim w=2.28u l=2.28u
XC7_21 top bot7 cap_cmim w=2.28u l=2.28u
XC7_22 top bot7 cap_cmim w=2.28u l=2.28u
XC7_23 top bot7 cap_cmim w=2.28u l=2.28u
XC7_24 top bot7 cap_cmim w=2.28u l=2.28u
XC7_25 top bot7 cap_cmim w=2.28u l=2.28u
XC7_26 top bot7 cap_cmim w=2.28u l=2.28u
XC7_27 top bot7 cap_cmim w=2.28u l=2.28u
XC7_28 top bot7 cap_cmim w=2.28u l=2.28u
XC7_29 top bot7 cap_cmim w=2.28u l=2.28u
XC7_30 top bot7 cap_cmim w=2.28u l=2.28u
XC7_31 top bot7 cap_cmim w=2.28u l=2.28u
XC7_32 top bot7 cap_cmim w=2.28u l=2.28u
XC7_33 top bot7 cap_cmim w=2.28u l=2.28u
XC7_34 top bot7 cap_cmim w=2.28u l=2.28u
XC7_35 top bot7 cap_cmim w=2.28u l=2.28u
XC7_36 top bot7 cap_cmim w=2.28u l=2.28u
XC7_37 top bot7 cap_cmim w=2.28u l=2.28u
XC7_38 top bot7 cap_cmim w=2.28u l=2.28u
XC7_39 top bot7 cap_cmim w=2.28u l=2.28u
XC7_40 top bot7 cap_cmim w=2.28u l=2.28u
XC7_41 top bot7 cap_cmim w=2.28u l=2.28u
XC7_42 top bot7 cap_cmim w=2.28u l=2.28u
XC7_43 top bot7 cap_cmim w=2.28u l=2.28u
XC7_44 top bot7 cap_cmim w=2.28u l=2.28u
XC7_45 top bot7 cap_cmim w=2.28u l=2.28u
XC7_46 top bot7 cap_cmim w=2.28u l=2.28u
XC7_47 top bot7 cap_cmim w=2.28u l=2.28u
XC7_48 top bot7 cap_cmim w=2.28u l=2.28u
XC7_49 top bot7 cap_cmim w=2.28u l=2.28u
XC7_50 top bot7 cap_cmim w=2.28u l=2.28u
XC7_51 top bot7 cap_cmim w=2.28u l=2.28u
XC7_52 top bot7 cap_cmim w=2.28u l=2.28u
XC7_53 top bot7 cap_cmim w=2.28u l=2.28u
XC7_54 top bot7 cap_cmim w=2.28u l=2.28u
XC7_55 top bot7 cap_cmim w=2.28u l=2.28u
XC7_56 top bot7 cap_cmim w=2.28u l=2.28u
XC7_57 top bot7 cap_cmim w=2.28u l=2.28u
XC7_58 top bot7 cap_cmim w=2.28u l=2.28u
XC7_59 top bot7 cap_cmim w=2.28u l=2.28u
XC7_60 top bot7 cap_cmim w=2.28u l=2.28u
XC7_61 top bot7 cap_cmim w=2.28u l=2.28u
XC7_62 top bot7 cap_cmim w=2.28u l=2.28u
XC7_63 top bot7 cap_cmim w=2.28u l=2.28u
XC7_64 top bot7 cap_cmim w=2.28u l=2.28u
XC7_65 top bot7 cap_cmim w=2.28u l=2.28u
XC7_66 top bot7 cap_cmim w=2.28u l=2.28u
XC7_67 top bot7 cap_cmim w=2.28u l=2.28u
XC7_68 top bot7 cap_cmim w=2.28u l=2.28u
XC7_69 top bot7 cap_cmim w=2.28u l=2.28u
XC7_70 top bot7 cap_cmim w=2.28u l=2.28u
XC7_71 top bot7 cap_cmim w=2.28u l=2.28u
XC7_72 top bot7 cap_cmim w=2.28u l=2.28u
XC7_73 top bot7 cap_cmim w=2.28u l=2.28u
XC7_74 top bot7 cap_cmim w=2.28u l=2.28u
XC7_75 top bot7 cap_cmim w=2.28u l=2.28u
XC7_76 top bot7 cap_cmim w=2.28u l=2.28u
XC7_77 top bot7 cap_cmim w=2.28u l=2.28u
XC7_78 top bot7 cap_cmim w=2.28u l=2.28u
XC7_79 top bot7 cap_cmim w=2.28u l=2.28u
XC7_80 top bot7 cap_cmim w=2.28u l=2.28u
XC7_81 top bot7 cap_cmim w=2.28u l=2.28u
XC7_82 top bot7 cap_cmim w=2.28u l=2.28u
XC7_83 top bot7 cap_cmim w=2.28u l=2.28u
XC7_84 top bot7 cap_cmim w=2.28u l=2.28u
XC7_85 top bot7 cap_cmim w=2.28u l=2.28u
XC7_86 top bot7 cap_cmim w=2.28u l=2.28u
XC7_87 top bot7 cap_cmim w=2.28u l=2.28u
XC7_88 top bot7 cap_cmim w=2.28u l=2.28u
XC7_89 top bot7 cap_cmim w=2.28u l=2.28u
XC7_90 top bot7 cap_cmim w=2.28u l=2.28u
XC7_91 top bot7 cap_cmim w=2.28u l=2.28u
XC7_92 top bot7 cap_cmim w=2.28u l=2.28u
XC7_93 top bot7 cap_cmim w=2.28u l=2.28u
XC7_94 top bot7 cap_cmim w=2.28u l=2.28u
XC7_95 top bot7 cap_cmim w=2.28u l=2.28u
XC7_96 top bot7 cap_cmim w=2.28u l=2.28u
XC7_97 top bot7 cap_cmim w=2.28u l=2.28u
XC7_98 top bot7 cap_cmim w=2.28u l=2.28u
XC7_99 top bot7 cap_cmim w=2.28u l=2.28u
XC7_100 top bot7 cap_cmim w=2.28u l=2.28u
XC7_101 top bot7 cap_cmim w=2.28u l=2.28u
XC7_102 top bot7 cap_cmim w=2.28u l=2.28u
XC7_103 top bot7 cap_cmim w=2.28u l=2.28u
XC7_104 top bot7 cap_cmim w=2.28u l=2.28u
XC7_105 top bot7 cap_cmim w=2.28u l=2.28u
XC7_106 top bot7 cap_cmim w=2.28u l=2.28u
XC7_107 top bot7 cap_cmim w=2.28u l=2.28u
XC7_108 top bot7 cap_cmim w=2.28u l=2.28u
XC7_109 top bot7 cap_cmim w=2.28u l=2.28u
XC7_110 top bot7 cap_cmim w=2.28u l=2.28u
XC7_111 top bot7 cap_cmim w=2.28u l=2.28u
XC7_112 top bot7 cap_cmim w=2.28u l=2.28u
XC7_113 top bot7 cap_cmim w=2.28u l=2.28u
XC7_114 top bot7 cap_cmim w=2.28u l=2.28u
XC7_115 top bot7 cap_cmim w=2.28u l=2.28u
XC7_116 top bot7 cap_cmim w=2.28u l=2.28u
XC7_117 top bot7 cap_cmim w=2.28u l=2.28u
XC7_118 top bot7 cap_cmim w=2.28u l=2.28u
XC7_119 top bot7 cap_cmim w=2.28u l=2.28u
XC7_120 top bot7 cap_cmim w=2.28u l=2.28u
XC7_121 top bot7 cap_cmim w=2.28u l=2.28u
XC7_122 top bot7 cap_cmim w=2.28u l=2.28u
XC7_123 top bot7 cap_cmim w=2.28u l=2.28u
XC7_124 top bot7 cap_cmim w=2.28u l=2.28u
XC7_125 top bot7 cap_cmim w=2.28u l=2.28u
XC7_126 top bot7 cap_cmim w=2.28u l=2.28u
XC7_127 top bot7 cap_cmim w=2.28u l=2.28u
XC7_128 top bot7 cap_cmim w=2.28u l=2.28u
* bit 6, 64 units
XC6_1 top bot6 cap_cmim w=2.28u l=2.28u
XC6_2 top bot6 cap_cmim w=2.28u l=2.28u
XC6_3 top bot6 cap_cmim w=2.28u l=2.28u
XC6_4 top bot6 cap_cmim w=2.28u l=2.28u
XC6_5 top bot6 cap_cmim w=2.28u l=2.28u
XC6_6 top bot6 cap_cmim w=2.28u l=2.28u
XC6_7 top bot6 cap_cmim w=2.28u l=2.28u
XC6_8 top bot6 cap_cmim w=2.28u l=2.28u
XC6_9 top bot6 cap_cmim w=2.28u l=2.28u
XC6_10 top bot6 cap_cmim w=2.28u l=2.28u
XC6_11 top bot6 cap_cmim w=2.28u l=2.28u
XC6_12 top bot6 cap_cmim w=2.28u l=2.28u
XC6_13 top bot6 cap_cmim w=2.28u l=2.28u
XC6_14 top bot6 cap_cmim w=2.28u l=2.28u
XC6_15 top bot6 cap_cmim w=2.28u l=2.28u
XC6_16 top bot6 cap_cmim w=2.28u l=2.28u
XC6_17 top bot6 cap_cmim w=2.28u l=2.28u
XC6_18 top bot6 cap_cmim w=2.28u l=2.28u
XC6_19 top bot6 cap_cmim w=2.28u l=2.28u
XC6_20 top bot6 cap_cmim w=2.28u l=2.28u
XC6_21 top bot6 cap_cmim w=2.28u l=2.28u
XC6_22 top bot6 cap_cmim w=2.28u l=2.28u
XC6_23 top bot6 cap_cmim w=2.28u l=2.28u
XC6_24 top bot6 cap_cmim w=2.28u l=2.28u
XC6_25 top bot6 cap_cmim w=2.28u l=2.28u
XC6_26 top bot6 cap_cmim w=2.28u l=2.28u
XC6_27 top bot6 cap_cmim w=2.28u l=2.28u
XC6_28 top bot6 cap_cmim w=2.28u l=2.28u
XC6_29 top bot6 cap_cmim w=2.28u l=2.28u
XC6_30 top bot6 cap_cmim w=2.28u l=2.28u
XC6_31 top bot6 cap_cmim w=2.28u l=2.28u
XC6_32 top bot6 cap_cmim w=2.28u l=2.28u
XC6_33 top bot6 cap_cmim w=2.28u l=2.28u
XC6_34 top bot6 cap_cmim w=2.28u l=2.28u
XC6_35 top bot6 cap_cmim w=2.28u l=2.28u
XC6_36 top bot6 cap_cmim w=2.28u l=2.28u
XC6_37 top bot6 cap_cmim w=2.28u l=2.28u
XC6_38 top bot6 cap_cmim w=2.28u l=2.28u
XC6_39 top bot6 cap_cmim w=2.28u l=2.28u
XC6_40 top bot6 cap_cmim w=2.28u l=2.28u
XC6_41 top bot6 cap_cmim w=2.28u l=2.28u
XC6_42 top bot6 cap_cmim w=2.28u l=2.28u
XC6_43 top bot6 cap_cmim w=2.28u l=2.28u
XC6_44 top bot6 cap_cmim w=2.28u l=2.28u
XC6_45 top bot6 cap_cmim w=2.28u l=2.28u
XC6_46 top bot6 cap_cmim w=2.28u l=2.28u
XC6_47 top bot6 cap_cmim w=2.28u l=2.28u
XC6_48 top bot6 cap_cmim w=2.28u l=2.28u
XC6_49 top bot6 cap_cmim w=2.28u l=2.28u
XC6_50 top bot6 cap_cmim w=2.28u l=2.28u
XC6_51 top bot6 cap_cmim w=2.28u l=2.28u
XC6_52 top bot6 cap_cmim w=2.28u l=2.28u
XC6_53 top bot6 cap_cmim w=2.28u l=2.28u
XC6_54 top bot6 cap_cmim w=2.28u l=2.28u
XC6_55 top bot6 cap_cmim w=2.28u l=2.28u
XC6_56 top bot6 cap_cmim w=2.28u l=2.28u
XC6_57 top bot6 cap_cmim w=2.28u l=2.28u
XC6_58 top bot6 cap_cmim w=2.28u l=2.28u
XC6_59 top bot6 cap_cmim w=2.28u l=2.28u
XC6_60 top bot6 cap_cmim w=2.28u l=2.28u
XC6_61 top bot6 cap_cmim w=2.28u l=2.28u
XC6_62 top bot6 cap_cmim w=2.28u l=2.28u
XC6_63 top bot6 cap_cmim w=2.28u l=2.28u
XC6_64 top bot6 cap_cmim w=2.28u l=2.28u
* bit 5, 32 units
XC5_1 top bot5 cap_cmim w=2.28u l=2.28u
XC5_2 top bot5 cap_cmim w=2.28u l=2.28u
XC5_3 top bot5 cap_cmim w=2.28u l=2.28u
XC5_4 top bot5 cap_cmim w=2.28u l=2.28u
XC5_5 top bot5 cap_cmim w=2.28u l=2.28u
XC5_6 top bot5 cap_cmim w=2.28u l=2.28u
XC5_7 top bot5 cap_cmim w=2.28u l=2.28u
XC5_8 top bot5 cap_cmim w=2.28u l=2.28u
XC5_9 top bot5 cap_cmim w=2.28u l=2.28u
XC5_10 top bot5 cap_cmim w=2.28u l=2.28u
XC5_11 top bot5 cap_cmim w=2.28u l=2.28u
XC5_12 top bot5 cap_cmim w=2.28u l=2.28u
XC5_13 top bot5 cap_cmim w=2.28u l=2.28u
XC5_14 top bot5 cap_cmim w=2.28u l=2.28u
XC5_15 top bot5 cap_cmim w=2.28u l=2.28u
XC5_16 top bot5 cap_cmim w=2.28u l=2.28u
XC5_17 top bot5 cap_cmim w=2.28u l=2.28u
XC5_18 top bot5 cap_cmim w=2.28u l=2.28u
XC5_19 top bot5 cap_cmim w=2.28u l=2.28u
XC5_20 top bot5 cap_cmim w=2.28u l=2.28u
XC5_21 top bot5 cap_cmim w=2.28u l=2.28u
XC5_22 top bot5 cap_cmim w=2.28u l=2.28u
XC5_23 top bot5 cap_cmim w=2.28u l=2.28u
XC5_24 top bot5 cap_cmim w=2.28u l=2.28u
XC5_25 top bot5 cap_cmim w=2.28u l=2.28u
XC5_26 top bot5 cap_cmim w=2.28u l=2.28u
XC5_27 top bot5 cap_cmim w=2.28u l=2.28u
XC5_28 top bot5 cap_cmim w=2.28u l=2.28u
XC5_29 top bot5 cap_cmim w=2.28u l=2.28u
XC5_30 top bot5 cap_cmim w=2.28u l=2.28u
XC5_31 top bot5 cap_cmim w=2.28u l=2.28u
XC5_32 top bot5 cap_cmim w=2.28u l=2.28u
* bit 4, 16 units
XC4_1 top bot4 cap_cmim w=2.28u l=2.28u
XC4_2 top bot4 cap_cmim w=2.28u l=2.28u
XC4_3 top bot4 cap_cmim w=2.28u l=2.28u
XC4_4 top bot4 cap_cmim w=2.28u l=2.28u
XC4_5 top bot4 cap_cmim w=2.28u l=2.28u
XC4_6 top bot4 cap_cmim w=2.28u l=2.28u
XC4_7 top bot4 cap_cmim w=2.28u l=2.28u
XC4_8 top bot4 cap_cmim w=2.28u l=2.28u
XC4_9 top bot4 cap_cmim w=2.28u l=2.28u
XC4_10 top bot4 cap_cmim w=2.28u l=2.28u
XC4_11 top bot4 cap_cmim w=2.28u l=2.28u
XC4_12 top bot4 cap_cmim w=2.28u l=2.28u
XC4_13 top bot4 cap_cmim w=2.28u l=2.28u
XC4_14 top bot4 cap_cmim w=2.28u l=2.28u
XC4_15 top bot4 cap_cmim w=2.28u l=2.28u
XC4_16 top bot4 cap_cmim w=2.28u l=2.28u
* bit 3, 8 units
XC3_1 top bot3 cap_cmim w=2.28u l=2.28u
XC3_2 top bot3 cap_cmim w=2.28u l=2.28u
XC3_3 top bot3 cap_cmim w=2.28u l=2.28u
XC3_4 top bot3 cap_cmim w=2.28u l=2.28u
XC3_5 top bot3 cap_cmim w=2.28u l=2.28u
XC3_6 top bot3 cap_cmim w=2.28u l=2.28u
XC3_7 top bot3 cap_cmim w=2.28u l=2.28u
XC3_8 top bot3 cap_cmim w=2.28u l=2.28u
* bit 2, 4 units
XC2_1 top bot2 cap_cmim w=2.28u l=2.28u
XC2_2 top bot2 cap_cmim w=2.28u l=2.28u
XC2_3 top bot2 cap_cmim w=2.28u l=2.28u
XC2_4 top bot2 cap_cmim w=2.28u l=2.28u
* bit 1, 2 units
XC1_1 top bot1 cap_cmim w=2.28u l=2.28u
XC1_2 top bot1 cap_cmim w=2.28u l=2.28u
* bit 0, 1 units
XC0_1 top bot0 cap_cmim w=2.28u l=2.28u
* dummy unit in two halves
XCD0 top botd0 cap_cmim w=2.21u l=1.14u
XCD1 top botd1 cap_cmim w=2.21u l=1.14u $ narrower than the unit, whose perimeter and about 0.2 fF of wiring would make the trim step 0.515 LSB

.ends dac
