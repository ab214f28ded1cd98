.subckt bias en enb vg ib1 ib2 vdd vss

* constant-gm core
* mc2 and mc3 hold the drains of mn2 and mn3 near vn, because the short devices would otherwise raise the quiescent current by 36% from 3.0 V to 3.6 V
xmp1 vn vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 15 uA at 0.25 V overdrive
xmp2 vp vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to mp1
xmn1 vn vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ short, to keep the gate load of vn small
xmn2 vd2 vn vs vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ four times mn1
xmc2 vp vc vd2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ width of mn2 in 10 um fingers, a model bin whose pclm stays positive
xrs vs vss vss sky130_fd_pr__res_high_po w=0.69 l=10.86 $ sets 15 uA with mn2 at four times mn1

* cascode bias
xmp7 vc vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.3 l=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 5 uA
xmnc1 vc vc vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two gate drops, about 1.9 V
xmnc2 vcm vcm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two gate drops, about 1.9 V

* start-up latch
* a supply ramp leaves sx high through csx, and sleep sets it through msr, so the kick is on until mns sees current in the core
xmps sx sxb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds sx high with 3 uA
xmns sx vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal to mn1, beats mps at a quarter of the core current
xmsr sx en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leakage only
xmpx sxb sx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives rt1
xmnx sxb sx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives rt1
xmnk vp sx kick vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 26 uA kick
xmne kick en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks the kick in sleep
xcsx sx vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ larger than the rest of sx, mostly the gate of mnk

* enable edge kicks
* each carries a fixed charge, about what vp, vn and vc need to reach their operating point, so the core starts in a few ns without the overshoot of a stronger kick
xckp vp enb sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xckn vn en sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xckc vc en sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* buffer currents
xmp6 vnb vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ 10 uA from the core
xmn4 vnb vnb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so the outputs hold 10 uA from 0.5 V to vdd
xmb1 ib1 vnb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to mn4
xmb2 ib2 vnb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to mn4

* replica feed
* the replica runs at 210 uA so that vg keeps up with a slow supply ramp, which outlasts the boost
xmn3 vd3 vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=58.5 l=0.5 nf=9 ad=9.425 as=9.425 pd=67.9 ps=67.9 $ 11.7 times mn1, sets the 210 uA of the replica
xmc3 vpb vc vd3 vss sky130_fd_pr__nfet_g5v0d10v5 w=58.5 l=0.5 nf=9 ad=9.425 as=9.425 pd=67.9 ps=67.9 $ equal to mn3
xmp3 vpb vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=28 l=0.7 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 0.45 V overdrive, so mc3 keeps its headroom from 2.6 V at ss_cold; l = 0.7 keeps it out of the l = 0.5 bins, whose pclm is negative
xmp4 vg vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=28 l=0.7 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ equal to mp3, 210 uA at tt
xmr vg vg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ two fingers of the power device, so vg sits about 0.1 V above the class-ab point and the stage reaches its knee at ss_hot

* boost cell
* mp5 and mb are 15 copies of mp4 and mr, so the cell pulls vg to the replica's own value and cannot overshoot it
* mb takes its gate through mng, because vbst falling under a gate still tied to vg would pull charge out of the decap
* mnq closes only with hold, so mb sinks nothing from vg before mp5 sources
xmp5 vbst gb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=420 l=0.7 nf=60 ad=60.9 as=62.93 pd=437.4 ps=451.98 $ 15 times mp4, 3 mA
xmb vbst gmb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=225 l=0.5 nf=30 ad=32.625 as=34.8 pd=233.7 ps=249.3 $ 15 times mr
xmnl vg link vbst vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ keeps mp5 saturated at 3 mA and 3.0 V
xmng gmb link gmq vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ with mnq, about 0.6 ns into the gate of mb
xmnq gmq hold vg vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to mng
xmnh gmb holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only clears gmb
xmpt gb holdb vpb vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 ns into the gate of mp5
xmnt gb hold vpb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 ns into the gate of mp5
* mpu is long and lets mp5 down over about 20 ns, because a 3 mA step in 1 ns rings the supply lead
xmpu gb hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd vbst linkb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only clears vbst, and is off while the link is closed

* boost timer
* mtr empties ct1 in about 3 ns of sleep, where msg takes about 50 ns to empty the decap, so every wake after a longer sleep gets the whole boost
xrt1 sxb t1 vss sky130_fd_pr__res_high_po w=0.69 l=180.5 $ with ct1 opens the link about 50 ns after start-up
xct1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmtr t1 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.8 pF in about 3 ns

xmap1 ap enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor gate
xmap2 a t1 ap vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor gate
xman1 a enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor gate
xman2 a t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor gate
xmbp linkb a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharpens the slow edge of a
xmbn linkb a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the slow edge of a
xmcp link linkb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns into the gates of mnl and mng
xmcn link linkb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns into the gates of mnl and mng

* hold lags link by about 5 ns on both edges
* on the way in the core settles before the cell draws current, and on the way out the cell stays biased until the link is open, or mb would pull vg down
xrt2 linkb t2 vss sky130_fd_pr__res_high_po w=0.69 l=43.2
xct2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmhp1 holdp enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor gate
xmhp2 hold t2 holdp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor gate
xmhn1 hold enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor gate
xmhn2 hold t2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor gate
xmip holdb hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
xmin holdb hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* sleep clamps
xmsp vp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leakage only
xmsn vn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leakage only
xmsc vc enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leakage only
xmsm vnb enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leakage only
xmsb vpb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leakage only
xmsg vg enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties the decap in about 50 ns

* wire loads (estimates)
cw_vp vp vss 5f
cw_vn vn vss 8f
cw_vs vs vss 2f
cw_vc vc vss 5f
cw_vcm vcm vss 1f
cw_vd2 vd2 vss 2f
cw_vd3 vd3 vss 2f
cw_vnb vnb vss 8f
cw_sx sx vss 2f
cw_sxb sxb vss 2f
cw_kick kick vss 1f
cw_vpb vpb vss 10f
cw_gb gb vss 20f
cw_vbst vbst vss 10f
cw_gmb gmb vss 10f
cw_gmq gmq vss 2f
cw_link link vss 5f
cw_hold hold vss 5f
cw_holdb holdb vss 5f
cw_holdp holdp vss 1f
cw_ap ap vss 1f
cw_a a vss 2f
cw_linkb linkb vss 3f
cw_t1 t1 vss 3f
cw_t2 t2 vss 3f
.ends bias
