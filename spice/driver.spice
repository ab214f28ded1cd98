* class-ab inverter driver, self-biased at mid-rail
.subckt driver din dout en enb vdd vss

* header switch, 16 to 24 ohm on at 5 ma (24 ohm at ss_hot), so it is bypassed below
xmh vtop enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=120 as=126 pd=424 ps=445

* vtop decap, 2 x 15 pf, 2.2 ohm at f0
* the inverter takes its rf current from the mim, not through the header; a wider header
* would also do it but adds sleep leakage, which a mim does not
xcd1 vtop vss sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
xcd2 vtop vss sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5

* inverter; pmos about 2.5 times the nmos for a mid-rail trip point
* sized so the gate tank swings the power devices to their knee at ss_hot; half this width left the stage drive-limited there
xmp dout din vtop vdd sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=40 ad=90 as=94.5 pd=324 ps=340
xmn dout din vss vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=16 ad=36 as=40.5 pd=132 ps=148

* feedback resistor, 5 kohm, sets the input at the trip point
xrf din dout vss sky130_fd_pr__res_high_po w=0.69 l=9.5

* off state: output pulled to vss
xmo dout enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6

* wire loads (estimates)
cw_vtop vtop vss 50f
cw_din din vss 20f
cw_dout dout vss 40f
.ends driver
