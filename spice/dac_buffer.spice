.subckt dac_buffer in fb out en enb ib vdd vss

* bias reference
xpref ib ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the 10 uA from the bias block

* pmos current sources
xpsnb srcnb ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into nbias
xpentnb nbias enb srcnb vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
xpstp srctp ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA pmos pair tail
xpentp tailp enb srctp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
xpsabn srcabn ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA into the nmos class-ab stack
xpenabn abn enb srcabn vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
xpsaux srcaux ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA tail of the pmos detector pair
xpenaux auxtailp enb srcaux vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
xpsdr srcdr ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.8 l=1 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ 14.5 uA, 0.72 of an nmos detector tail, sets the dead zone
xpendr risen enb srcdr vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
xpsdf srcdf ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.8 l=1 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ as psdr
xpendf fallp enb srcdf vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch

* nmos current sinks
xnbias nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xntn tailn nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 12 uA; near the top codes the nmos pair works alone and sets the loop bandwidth
xnsl refn nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 30 uA
xnsr gaten nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 30 uA
xnabp abp nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA through the pmos class-ab stack
xnaux auxtailn nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA tail of the nmos detector pair
xndr risep nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, half a pmos detector tail, see below
xndf falln nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as ndr

* input pairs
xn1 refp fb tailn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion
xn2 gatep in tailn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion
xp1 refn fb tailp tailp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion
xp2 gaten in tailp tailp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion

* summing mirror
xpml refp refp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ about 30 uA, so the gates settle quickly after a boost
xpmr gatep refp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ equal to pml

* floating source and class-ab control
xpfl refn abp refp refp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the summing mirror
xnfl refp abn refn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the summing mirror
xpab gaten abp gatep gatep sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with pfl, so pout keeps its 170 uA
xnab gatep abn gaten vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with nfl, so nout keeps its 170 uA

* class-ab bias stacks
xpabo abpmid abpmid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ with pab sets 170 uA in pout at tt
xpabr abp abp abpmid abpmid sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnabr abn abn abnmid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnabo abnmid abnmid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ with nab sets 170 uA in nout at tt

* output stage
xpout out gatep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ several mA when slewing
xnout out gaten vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ several mA when slewing

* miller compensation
* rz adds the phase advance that the top codes need, where the varactors are depleted and the load has no zero of its own
xcmp gatep zp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.84 pF
xrzp zp out vss sky130_fd_pr__res_high_po w=0.69 l=2.07 $ 1.5 kohm
xcmn gaten zn sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.84 pF
xrzn zn out vss sky130_fd_pr__res_high_po w=0.69 l=2.07 $ 1.5 kohm

* output decap
* the centre node passes about 0.8 mA peak at 2.44 GHz through the 1 kohm feed, which 9 pF turns into about 6 mV at out
xcd1 out vss sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ 4.5 pF
xcd2 out vss sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ 4.5 pF

* slew boost, rising output
* each detector pair passes its surplus over a reference into a diode, and the boost devices pull both gates alike, so the
* class-ab control keeps its balance; near balance the boosts are off and take no part in the loop
* the nmos pair is compared with 0.72 of its tail, because at the top codes a smaller margin left the falling boost
* conducting and cost about 10 degrees; the pmos pair is compared with half its tail, because its tail source runs
* short of headroom at the low codes and at ss_cold carries well under its nominal current, so a larger
* reference held the falling boost off through the whole wake step
xpa2 risep fb auxtailp auxtailp sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ long, so the boost grows gradually with the error
xna1 risen in auxtailn vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long, so the boost grows gradually with the error
xpdr risen risen vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprm risep risen vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice pdr
xndp risep risep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnboost gatep risep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 12 times ndp
xnboost2 gaten risep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ equal to nboost

* slew boost, falling output
xpa1 falln in auxtailp auxtailp sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ long, so the boost grows gradually with the error
xna2 fallp fb auxtailn vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long, so the boost grows gradually with the error
xndn falln falln vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndm fallp falln vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice ndn
xpdp fallp fallp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpboost gaten fallp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 12 times pdp
xpboost2 gatep fallp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ equal to pboost

* wake kick
* the enable edge puts about the charge that nbias needs on it, so the sinks start in a few ns
xckick nbias en sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, scaled with the gate load on nbias

* power-down clamps
xpcga gatep en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcrp refp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcabp abp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcrn risen en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcfp fallp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpctp tailp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the pmos tails rest at vdd, so both pairs conduct as soon as en rises
xpcta auxtailp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncgn gaten enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncrn refn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncnb nbias enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncabn abn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncrp risep enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncfn falln enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sleep level
* out rests at vdd, the level of the varactor gates, so the varactor oxide sees nothing in sleep
xpcout out en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, since nothing waits for the sleep level

* wire loads (estimates)
cw_srcnb srcnb vss 2f
cw_srctp srctp vss 2f
cw_srcabn srcabn vss 2f
cw_srcaux srcaux vss 2f
cw_srcdr srcdr vss 2f
cw_srcdf srcdf vss 2f
cw_nbias nbias vss 10f
cw_tailn tailn vss 3f
cw_tailp tailp vss 3f
cw_refp refp vss 5f
cw_refn refn vss 5f
cw_gatep gatep vss 12f
cw_gaten gaten vss 12f
cw_zp zp vss 3f
cw_zn zn vss 3f
cw_abp abp vss 4f
cw_abn abn vss 4f
cw_abpmid abpmid vss 2f
cw_abnmid abnmid vss 2f
cw_auxtailp auxtailp vss 2f
cw_auxtailn auxtailn vss 2f
cw_risen risen vss 3f
cw_risep risep vss 5f
cw_falln falln vss 3f
cw_fallp fallp vss 6f
.ends dac_buffer
