* cascode power stage and the two tuner branches
.subckt pa_core gate drain n1 n2 ctl1 ctl2 vdd vss

* common-source device, 1.5 mm in two halves of 100 fingers of 7.5 um
* knee near 0.4 v at 90 ma peak at ss_hot; 4 pf gate budget
xm1a mid gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=750 l=0.5 nf=100 ad=225 as=230 pd=810 ps=826
xm1b mid gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=750 l=0.5 nf=100 ad=225 as=230 pd=810 ps=826

* common-gate device at vdd, same size so it never limits the knee
* its gate oxide sees the drain peak minus vdd, under 5.5 v at 3.6 v
xm2a drain vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=750 l=0.5 nf=100 ad=225 as=230 pd=810 ps=826
xm2b drain vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=750 l=0.5 nf=100 ad=225 as=230 pd=810 ps=826

* branch 1 at n1: series mim about ten times the pair's largest capacitance
* 3 x 7.2 pf
xc1a n1 x1 sky130_fd_pr__cap_mim_m3_1 w=59.85 l=59.85
xc1b n1 x1 sky130_fd_pr__cap_mim_m3_1 w=59.85 l=59.85
xc1c n1 x1 sky130_fd_pr__cap_mim_m3_1 w=59.85 l=59.85

* branch 1 pair: gates on the outer nodes, sources and drains on the centre
* node g1 that the control drives, bodies on vss
* the gates sit at vdd, so the channel inverts at low control and depletes
* deeply near vdd, where the body charge sees only vss
* l = 2 um for the capacitance ratio; 720 um each gives 4.3 pf inverted
xv1a g1 x1 g1 vss sky130_fd_pr__nfet_g5v0d10v5 w=360 l=2 nf=36 ad=108 as=114 pd=382 ps=403
xv1b g1 x1 g1 vss sky130_fd_pr__nfet_g5v0d10v5 w=360 l=2 nf=36 ad=108 as=114 pd=382 ps=403
xv1c g1 vdd g1 vss sky130_fd_pr__nfet_g5v0d10v5 w=360 l=2 nf=36 ad=108 as=114 pd=382 ps=403
xv1d g1 vdd g1 vss sky130_fd_pr__nfet_g5v0d10v5 w=360 l=2 nf=36 ad=108 as=114 pd=382 ps=403

* outer gate held at vdd; 2 kohm costs about 0.1 db at n1
xrx1 x1 vdd vss sky130_fd_pr__res_high_po w=0.69 l=3.13

* control feed into the centre node; 1 kohm keeps the 9 pf node inside 10 ns
xrc1 ctl1 g1 vss sky130_fd_pr__res_high_po w=0.69 l=1.0

* branch 2 at n2: 2 x 4.8 pf series mim
xc2a n2 x2 sky130_fd_pr__cap_mim_m3_1 w=48.84 l=48.84
xc2b n2 x2 sky130_fd_pr__cap_mim_m3_1 w=48.84 l=48.84

* branch 2 pair, 324 um each gives 1.9 pf inverted
xv2a g2 x2 g2 vss sky130_fd_pr__nfet_g5v0d10v5 w=324 l=2 nf=32 ad=97 as=103 pd=342 ps=363
xv2b g2 vdd g2 vss sky130_fd_pr__nfet_g5v0d10v5 w=324 l=2 nf=32 ad=97 as=103 pd=342 ps=363
xrx2 x2 vdd vss sky130_fd_pr__res_high_po w=0.69 l=3.13
xrc2 ctl2 g2 vss sky130_fd_pr__res_high_po w=0.69 l=1.0
.ends pa_core
