* class-f filter at the drain: 2nd-harmonic trap, 3rd-harmonic open, dc block
.subckt harmonic_filter drain n1 vdd vss

* drain feed; at f0 it resonates the drain capacitance and the trap, which is capacitive there
xld drain vdd coil l=2.59n

* series trap to vss, a short at 4.88 ghz
* above resonance the trap is inductive, and with ld it opens the 1.2 pf drain at 7.32 ghz
* its slope sets how far the mim corners move the short (about 4 ohm at +-12% capacitance)
xl2 drain t2 coil l=0.83n
xc2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=25.53 l=25.53

* parallel tank in the series path, 7.7 ghz at tt and 7.3 ghz with high mim capacitance,
* so the tuner does not load the open at any corner
xl3 drain t3 coil l=1.99n
xc3 drain t3 sky130_fd_pr__cap_mim_m3_1 w=10.22 l=10.22

* series dc block, 15.6 pf; with the tank it puts the drain near 21 ohm at f0
xcs t3 n1 sky130_fd_pr__cap_mim_m3_1 w=88.17 l=88.17

* wire loads (estimates)
cw_t2 t2 vss 10f
cw_t3 t3 vss 20f
.ends harmonic_filter
