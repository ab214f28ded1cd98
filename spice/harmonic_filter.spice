* class-f filter at the drain: 2nd-harmonic trap, 3rd-harmonic open, dc block
.subckt harmonic_filter drain n1 vdd vss

* drain feed; at f0 it resonates the drain capacitance and the trap, which is capacitive there,
* and leaves the drain about 20 + j2 ohm at tt, where the tuner's detuned loads keep their power
xld drain vdd coil l=1.96n

* series trap to vss, a short at 4.85 ghz
* above resonance the trap is inductive, and with ld it opens the 1.2 pf drain at 7.32 ghz
* its slope sets how far the mim corners move the short (about 4 ohm at +-12% capacitance)
xl2 drain t2 coil l=0.91n
xc2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=24.17 l=24.17

* parallel tank in the series path, 8.0 ghz at tt and 7.5 ghz with high mim capacitance,
* so the tuner does not load the open at any corner
xl3 drain t3 coil l=1.91n
xc3 drain t3 sky130_fd_pr__cap_mim_m3_1 w=10.07 l=10.07

* series dc block, 19.8 pf
xcs t3 n1 sky130_fd_pr__cap_mim_m3_1 w=99.35 l=99.35

* wire loads (estimates)
cw_t2 t2 vss 10f
cw_t3 t3 vss 20f
.ends harmonic_filter
