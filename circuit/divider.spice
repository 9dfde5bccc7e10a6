* rppd rail attenuators

.subckt divider rail0 rail1 rail2 rail3 out0 out1 out2 out3 vss
* Unit is 4.5 kOhm at 260 Ohm/sq: l = 34.55 um at w = 2 um, the contact
* resistance included. Identical units keep each ratio exact over corners.

* rail0, 1:20
XR0_1 rail0 string0_18 vss rppd w=2u l=34.55u b=0
XR0_2 string0_18 string0_17 vss rppd w=2u l=34.55u b=0
XR0_3 string0_17 string0_16 vss rppd w=2u l=34.55u b=0
XR0_4 string0_16 string0_15 vss rppd w=2u l=34.55u b=0
XR0_5 string0_15 string0_14 vss rppd w=2u l=34.55u b=0
XR0_6 string0_14 string0_13 vss rppd w=2u l=34.55u b=0
XR0_7 string0_13 string0_12 vss rppd w=2u l=34.55u b=0
XR0_8 string0_12 string0_11 vss rppd w=2u l=34.55u b=0
XR0_9 string0_11 string0_10 vss rppd w=2u l=34.55u b=0
XR0_10 string0_10 string0_9 vss rppd w=2u l=34.55u b=0
XR0_11 string0_9 string0_8 vss rppd w=2u l=34.55u b=0
XR0_12 string0_8 string0_7 vss rppd w=2u l=34.55u b=0
XR0_13 string0_7 string0_6 vss rppd w=2u l=34.55u b=0
XR0_14 string0_6 string0_5 vss rppd w=2u l=34.55u b=0
XR0_15 string0_5 string0_4 vss rppd w=2u l=34.55u b=0
XR0_16 string0_4 string0_3 vss rppd w=2u l=34.55u b=0
XR0_17 string0_3 string0_2 vss rppd w=2u l=34.55u b=0
XR0_18 string0_2 string0_1 vss rppd w=2u l=34.55u b=0
XR0_19 string0_1 out0 vss rppd w=2u l=34.55u b=0
XR0_20 out0 vss vss rppd w=2u l=34.55u b=0

* rail1, 1:13
XR1_1 rail1 string1_11 vss rppd w=2u l=34.55u b=0
XR1_2 string1_11 string1_10 vss rppd w=2u l=34.55u b=0
XR1_3 string1_10 string1_9 vss rppd w=2u l=34.55u b=0
XR1_4 string1_9 string1_8 vss rppd w=2u l=34.55u b=0
XR1_5 string1_8 string1_7 vss rppd w=2u l=34.55u b=0
XR1_6 string1_7 string1_6 vss rppd w=2u l=34.55u b=0
XR1_7 string1_6 string1_5 vss rppd w=2u l=34.55u b=0
XR1_8 string1_5 string1_4 vss rppd w=2u l=34.55u b=0
XR1_9 string1_4 string1_3 vss rppd w=2u l=34.55u b=0
XR1_10 string1_3 string1_2 vss rppd w=2u l=34.55u b=0
XR1_11 string1_2 string1_1 vss rppd w=2u l=34.55u b=0
XR1_12 string1_1 out1 vss rppd w=2u l=34.55u b=0
XR1_13 out1 vss vss rppd w=2u l=34.55u b=0

* rail2, 1:7
XR2_1 rail2 string2_5 vss rppd w=2u l=34.55u b=0
XR2_2 string2_5 string2_4 vss rppd w=2u l=34.55u b=0
XR2_3 string2_4 string2_3 vss rppd w=2u l=34.55u b=0
XR2_4 string2_3 string2_2 vss rppd w=2u l=34.55u b=0
XR2_5 string2_2 string2_1 vss rppd w=2u l=34.55u b=0
XR2_6 string2_1 out2 vss rppd w=2u l=34.55u b=0
XR2_7 out2 vss vss rppd w=2u l=34.55u b=0

* rail3, 1:5
XR3_1 rail3 string3_3 vss rppd w=2u l=34.55u b=0
XR3_2 string3_3 string3_2 vss rppd w=2u l=34.55u b=0
XR3_3 string3_2 string3_1 vss rppd w=2u l=34.55u b=0
XR3_4 string3_1 out3 vss rppd w=2u l=34.55u b=0
XR3_5 out3 vss vss rppd w=2u l=34.55u b=0

.ends divider
