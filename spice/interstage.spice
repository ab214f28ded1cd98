* driver to power-stage gate: coupling mim, gate coil, vg decap
.subckt interstage dout gate vg vss

* 5 pf coupling, 13 ohm at f0 against the 300 ohm gate tank
xcc dout gate sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* shunt coil resonating the gate capacitance at 2.44 ghz; its cold end is vg
* 1.5 nh on the extracted core, whose gate straps add about 0.3 pf to the devices' own
xlg gate vg coil l=1.5n

* vg decap, 30 pf, holds vg against the gate current at f0
xcv1 vg vss sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
xcv2 vg vss sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
.ends interstage
