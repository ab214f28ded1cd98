.subckt dac en enb b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b out vdd vss

* string enable
* the switch is at the foot, so in sleep the taps and out float up to vdd, the sleep level of the buffer
* (enb has no use here)
xnen bottom en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ about 40 ohm, lifts tap 0 by under 4 mV

* resistor string
* tap k sits at vdd*(0.35 + 0.60*k/31): 18 1/12 units below tap 0, one per step, 2 7/12 above tap 31.
* the fractions are parallel sets of the unit, because the heads and bodies of res_high_po drift apart
* over process and temperature and a resistor of another length would not track
* 0.7 kohm units, 51 2/3 in all, about 90 uA at 3.3 V
* the wide unit keeps the string's own settling short, because in sleep every tap floats up to vdd and the
* wake step to a low code is limited by how fast the string and the switch tree on it discharge
xrb1 low1 bottom vss sky130_fd_pr__res_high_po w=1 l=1
xrb2 low2 low1 vss sky130_fd_pr__res_high_po w=1 l=1
xrb3 low3 low2 vss sky130_fd_pr__res_high_po w=1 l=1
xrb4 low4 low3 vss sky130_fd_pr__res_high_po w=1 l=1
xrb5 low5 low4 vss sky130_fd_pr__res_high_po w=1 l=1
xrb6 low6 low5 vss sky130_fd_pr__res_high_po w=1 l=1
xrb7 low7 low6 vss sky130_fd_pr__res_high_po w=1 l=1
xrb8 low8 low7 vss sky130_fd_pr__res_high_po w=1 l=1
xrb9 low9 low8 vss sky130_fd_pr__res_high_po w=1 l=1
xrb10 low10 low9 vss sky130_fd_pr__res_high_po w=1 l=1
xrb11 low11 low10 vss sky130_fd_pr__res_high_po w=1 l=1
xrb12 low12 low11 vss sky130_fd_pr__res_high_po w=1 l=1
xrb13 low13 low12 vss sky130_fd_pr__res_high_po w=1 l=1
xrb14 low14 low13 vss sky130_fd_pr__res_high_po w=1 l=1
xrb15 low15 low14 vss sky130_fd_pr__res_high_po w=1 l=1
xrb16 low16 low15 vss sky130_fd_pr__res_high_po w=1 l=1
xrb17 low17 low16 vss sky130_fd_pr__res_high_po w=1 l=1
xrb18 low18 low17 vss sky130_fd_pr__res_high_po w=1 l=1
xrbf1 tap0 low18 vss sky130_fd_pr__res_high_po w=1 l=1
xrbf2 tap0 low18 vss sky130_fd_pr__res_high_po w=1 l=1
xrbf3 tap0 low18 vss sky130_fd_pr__res_high_po w=1 l=1
xrbf4 tap0 low18 vss sky130_fd_pr__res_high_po w=1 l=1
xrbf5 tap0 low18 vss sky130_fd_pr__res_high_po w=1 l=1
xrbf6 tap0 low18 vss sky130_fd_pr__res_high_po w=1 l=1
xrbf7 tap0 low18 vss sky130_fd_pr__res_high_po w=1 l=1
xrbf8 tap0 low18 vss sky130_fd_pr__res_high_po w=1 l=1
xrbf9 tap0 low18 vss sky130_fd_pr__res_high_po w=1 l=1
xrbf10 tap0 low18 vss sky130_fd_pr__res_high_po w=1 l=1
xrbf11 tap0 low18 vss sky130_fd_pr__res_high_po w=1 l=1
xrbf12 tap0 low18 vss sky130_fd_pr__res_high_po w=1 l=1
xr1 tap1 tap0 vss sky130_fd_pr__res_high_po w=1 l=1
xr2 tap2 tap1 vss sky130_fd_pr__res_high_po w=1 l=1
xr3 tap3 tap2 vss sky130_fd_pr__res_high_po w=1 l=1
xr4 tap4 tap3 vss sky130_fd_pr__res_high_po w=1 l=1
xr5 tap5 tap4 vss sky130_fd_pr__res_high_po w=1 l=1
xr6 tap6 tap5 vss sky130_fd_pr__res_high_po w=1 l=1
xr7 tap7 tap6 vss sky130_fd_pr__res_high_po w=1 l=1
xr8 tap8 tap7 vss sky130_fd_pr__res_high_po w=1 l=1
xr9 tap9 tap8 vss sky130_fd_pr__res_high_po w=1 l=1
xr10 tap10 tap9 vss sky130_fd_pr__res_high_po w=1 l=1
xr11 tap11 tap10 vss sky130_fd_pr__res_high_po w=1 l=1
xr12 tap12 tap11 vss sky130_fd_pr__res_high_po w=1 l=1
xr13 tap13 tap12 vss sky130_fd_pr__res_high_po w=1 l=1
xr14 tap14 tap13 vss sky130_fd_pr__res_high_po w=1 l=1
xr15 tap15 tap14 vss sky130_fd_pr__res_high_po w=1 l=1
xr16 tap16 tap15 vss sky130_fd_pr__res_high_po w=1 l=1
xr17 tap17 tap16 vss sky130_fd_pr__res_high_po w=1 l=1
xr18 tap18 tap17 vss sky130_fd_pr__res_high_po w=1 l=1
xr19 tap19 tap18 vss sky130_fd_pr__res_high_po w=1 l=1
xr20 tap20 tap19 vss sky130_fd_pr__res_high_po w=1 l=1
xr21 tap21 tap20 vss sky130_fd_pr__res_high_po w=1 l=1
xr22 tap22 tap21 vss sky130_fd_pr__res_high_po w=1 l=1
xr23 tap23 tap22 vss sky130_fd_pr__res_high_po w=1 l=1
xr24 tap24 tap23 vss sky130_fd_pr__res_high_po w=1 l=1
xr25 tap25 tap24 vss sky130_fd_pr__res_high_po w=1 l=1
xr26 tap26 tap25 vss sky130_fd_pr__res_high_po w=1 l=1
xr27 tap27 tap26 vss sky130_fd_pr__res_high_po w=1 l=1
xr28 tap28 tap27 vss sky130_fd_pr__res_high_po w=1 l=1
xr29 tap29 tap28 vss sky130_fd_pr__res_high_po w=1 l=1
xr30 tap30 tap29 vss sky130_fd_pr__res_high_po w=1 l=1
xr31 tap31 tap30 vss sky130_fd_pr__res_high_po w=1 l=1
xrt1 high1 tap31 vss sky130_fd_pr__res_high_po w=1 l=1
xrt2 high2 high1 vss sky130_fd_pr__res_high_po w=1 l=1
xrtf1 high3 high2 vss sky130_fd_pr__res_high_po w=1 l=1
xrtf2 high3 high2 vss sky130_fd_pr__res_high_po w=1 l=1
xrtf3 high3 high2 vss sky130_fd_pr__res_high_po w=1 l=1
xrtq1 vdd high3 vss sky130_fd_pr__res_high_po w=1 l=1
xrtq2 vdd high3 vss sky130_fd_pr__res_high_po w=1 l=1
xrtq3 vdd high3 vss sky130_fd_pr__res_high_po w=1 l=1
xrtq4 vdd high3 vss sky130_fd_pr__res_high_po w=1 l=1

* switch tree
* small transmission gates keep the tap capacitance low, and one device of each gate conducts at every tap and corner
* bit 0
xn0_0 tap0 b0b sel1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_0 tap0 b0 sel1_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_1 tap1 b0 sel1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_1 tap1 b0b sel1_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_2 tap2 b0b sel1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_2 tap2 b0 sel1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_3 tap3 b0 sel1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_3 tap3 b0b sel1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_4 tap4 b0b sel1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_4 tap4 b0 sel1_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_5 tap5 b0 sel1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_5 tap5 b0b sel1_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_6 tap6 b0b sel1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_6 tap6 b0 sel1_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_7 tap7 b0 sel1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_7 tap7 b0b sel1_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_8 tap8 b0b sel1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_8 tap8 b0 sel1_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_9 tap9 b0 sel1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_9 tap9 b0b sel1_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_10 tap10 b0b sel1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_10 tap10 b0 sel1_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_11 tap11 b0 sel1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_11 tap11 b0b sel1_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_12 tap12 b0b sel1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_12 tap12 b0 sel1_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_13 tap13 b0 sel1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_13 tap13 b0b sel1_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_14 tap14 b0b sel1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_14 tap14 b0 sel1_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_15 tap15 b0 sel1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_15 tap15 b0b sel1_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_16 tap16 b0b sel1_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_16 tap16 b0 sel1_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_17 tap17 b0 sel1_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_17 tap17 b0b sel1_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_18 tap18 b0b sel1_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_18 tap18 b0 sel1_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_19 tap19 b0 sel1_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_19 tap19 b0b sel1_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_20 tap20 b0b sel1_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_20 tap20 b0 sel1_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_21 tap21 b0 sel1_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_21 tap21 b0b sel1_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_22 tap22 b0b sel1_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_22 tap22 b0 sel1_11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_23 tap23 b0 sel1_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_23 tap23 b0b sel1_11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_24 tap24 b0b sel1_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_24 tap24 b0 sel1_12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_25 tap25 b0 sel1_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_25 tap25 b0b sel1_12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_26 tap26 b0b sel1_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_26 tap26 b0 sel1_13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_27 tap27 b0 sel1_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_27 tap27 b0b sel1_13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_28 tap28 b0b sel1_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_28 tap28 b0 sel1_14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_29 tap29 b0 sel1_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_29 tap29 b0b sel1_14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_30 tap30 b0b sel1_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_30 tap30 b0 sel1_15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_31 tap31 b0 sel1_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp0_31 tap31 b0b sel1_15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bit 1
xn1_0 sel1_0 b1b sel2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_0 sel1_0 b1 sel2_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_1 sel1_1 b1 sel2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_1 sel1_1 b1b sel2_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_2 sel1_2 b1b sel2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_2 sel1_2 b1 sel2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_3 sel1_3 b1 sel2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_3 sel1_3 b1b sel2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_4 sel1_4 b1b sel2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_4 sel1_4 b1 sel2_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_5 sel1_5 b1 sel2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_5 sel1_5 b1b sel2_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_6 sel1_6 b1b sel2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_6 sel1_6 b1 sel2_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_7 sel1_7 b1 sel2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_7 sel1_7 b1b sel2_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_8 sel1_8 b1b sel2_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_8 sel1_8 b1 sel2_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_9 sel1_9 b1 sel2_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_9 sel1_9 b1b sel2_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_10 sel1_10 b1b sel2_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_10 sel1_10 b1 sel2_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_11 sel1_11 b1 sel2_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_11 sel1_11 b1b sel2_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_12 sel1_12 b1b sel2_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_12 sel1_12 b1 sel2_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_13 sel1_13 b1 sel2_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_13 sel1_13 b1b sel2_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_14 sel1_14 b1b sel2_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_14 sel1_14 b1 sel2_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_15 sel1_15 b1 sel2_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_15 sel1_15 b1b sel2_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bit 2
xn2_0 sel2_0 b2b sel3_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_0 sel2_0 b2 sel3_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2_1 sel2_1 b2 sel3_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_1 sel2_1 b2b sel3_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2_2 sel2_2 b2b sel3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_2 sel2_2 b2 sel3_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2_3 sel2_3 b2 sel3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_3 sel2_3 b2b sel3_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2_4 sel2_4 b2b sel3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_4 sel2_4 b2 sel3_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2_5 sel2_5 b2 sel3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_5 sel2_5 b2b sel3_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2_6 sel2_6 b2b sel3_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_6 sel2_6 b2 sel3_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2_7 sel2_7 b2 sel3_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_7 sel2_7 b2b sel3_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bit 3
xn3_0 sel3_0 b3b sel4_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp3_0 sel3_0 b3 sel4_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3_1 sel3_1 b3 sel4_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp3_1 sel3_1 b3b sel4_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3_2 sel3_2 b3b sel4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp3_2 sel3_2 b3 sel4_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3_3 sel3_3 b3 sel4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp3_3 sel3_3 b3b sel4_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bit 4
xn4_0 sel4_0 b4b out vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp4_0 sel4_0 b4 out vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn4_1 sel4_1 b4 out vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp4_1 sel4_1 b4b out vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire loads (estimates)
cw_bottom bottom vss 5f
cw_b1 low1 vss 2f
cw_b2 low2 vss 2f
cw_b3 low3 vss 2f
cw_b4 low4 vss 2f
cw_b5 low5 vss 2f
cw_b6 low6 vss 2f
cw_b7 low7 vss 2f
cw_b8 low8 vss 2f
cw_b9 low9 vss 2f
cw_b10 low10 vss 2f
cw_b11 low11 vss 2f
cw_b12 low12 vss 2f
cw_b13 low13 vss 2f
cw_b14 low14 vss 2f
cw_b15 low15 vss 2f
cw_b16 low16 vss 2f
cw_b17 low17 vss 2f
cw_b18 low18 vss 2f
cw_t1 high1 vss 2f
cw_t2 high2 vss 2f
cw_t3 high3 vss 2f
cw_tap0 tap0 vss 3f
cw_tap1 tap1 vss 3f
cw_tap2 tap2 vss 3f
cw_tap3 tap3 vss 3f
cw_tap4 tap4 vss 3f
cw_tap5 tap5 vss 3f
cw_tap6 tap6 vss 3f
cw_tap7 tap7 vss 3f
cw_tap8 tap8 vss 3f
cw_tap9 tap9 vss 3f
cw_tap10 tap10 vss 3f
cw_tap11 tap11 vss 3f
cw_tap12 tap12 vss 3f
cw_tap13 tap13 vss 3f
cw_tap14 tap14 vss 3f
cw_tap15 tap15 vss 3f
cw_tap16 tap16 vss 3f
cw_tap17 tap17 vss 3f
cw_tap18 tap18 vss 3f
cw_tap19 tap19 vss 3f
cw_tap20 tap20 vss 3f
cw_tap21 tap21 vss 3f
cw_tap22 tap22 vss 3f
cw_tap23 tap23 vss 3f
cw_tap24 tap24 vss 3f
cw_tap25 tap25 vss 3f
cw_tap26 tap26 vss 3f
cw_tap27 tap27 vss 3f
cw_tap28 tap28 vss 3f
cw_tap29 tap29 vss 3f
cw_tap30 tap30 vss 3f
cw_tap31 tap31 vss 3f
cw_sel1_0 sel1_0 vss 4f
cw_sel1_1 sel1_1 vss 4f
cw_sel1_2 sel1_2 vss 4f
cw_sel1_3 sel1_3 vss 4f
cw_sel1_4 sel1_4 vss 4f
cw_sel1_5 sel1_5 vss 4f
cw_sel1_6 sel1_6 vss 4f
cw_sel1_7 sel1_7 vss 4f
cw_sel1_8 sel1_8 vss 4f
cw_sel1_9 sel1_9 vss 4f
cw_sel1_10 sel1_10 vss 4f
cw_sel1_11 sel1_11 vss 4f
cw_sel1_12 sel1_12 vss 4f
cw_sel1_13 sel1_13 vss 4f
cw_sel1_14 sel1_14 vss 4f
cw_sel1_15 sel1_15 vss 4f
cw_sel2_0 sel2_0 vss 6f
cw_sel2_1 sel2_1 vss 6f
cw_sel2_2 sel2_2 vss 6f
cw_sel2_3 sel2_3 vss 6f
cw_sel2_4 sel2_4 vss 6f
cw_sel2_5 sel2_5 vss 6f
cw_sel2_6 sel2_6 vss 6f
cw_sel2_7 sel2_7 vss 6f
cw_sel3_0 sel3_0 vss 10f
cw_sel3_1 sel3_1 vss 10f
cw_sel3_2 sel3_2 vss 10f
cw_sel3_3 sel3_3 vss 10f
cw_sel4_0 sel4_0 vss 15f
cw_sel4_1 sel4_1 vss 15f
.ends dac
