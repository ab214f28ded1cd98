core bench: pa_core driven through the macro's input path and loaded by its filter and tuner at the 50 ohm code
.include ../spice/coil.spice
.include ../spice/input_match.spice
.include ../spice/driver.spice
.include ../spice/interstage.spice
.include ../spice/bias.spice
.include ../spice/dac_buffer.spice
.include ../spice/harmonic_filter.spice

.param f0=2.44g
.csparam f_rf={f0}

vsup vdd 0 {vdd}

* 50 ohm source, 5 dBm available
vrf src 0 dc 0 sin(0 1.125 {f0})
rsrc src rfin 50

* enables held on through 1 kohm
ven ens 0 {vdd}
ren ens en 1k
renb enb 0 1k

* input path and gate bias
xmatch rfin din 0 input_match
xdrv din dout en enb vdd 0 driver
xinter dout gate vg 0 interstage
xbias en enb vg ib1 ib2 vdd 0 bias

* control references at code (1, 0)
* strings of the dac's own unit stand in for the dac at a fixed code, because the buffer input draws no current
* 7/20 of vdd is tap 0, and 7/19 lies 3 mv under tap 1 at 3.3 v, a twentieth of a step
xr1b1 r1b1 0 0 sky130_fd_pr__res_high_po w=1 l=1
xr1b2 r1b2 r1b1 0 sky130_fd_pr__res_high_po w=1 l=1
xr1b3 r1b3 r1b2 0 sky130_fd_pr__res_high_po w=1 l=1
xr1b4 r1b4 r1b3 0 sky130_fd_pr__res_high_po w=1 l=1
xr1b5 r1b5 r1b4 0 sky130_fd_pr__res_high_po w=1 l=1
xr1b6 r1b6 r1b5 0 sky130_fd_pr__res_high_po w=1 l=1
xr1b7 tap1 r1b6 0 sky130_fd_pr__res_high_po w=1 l=1
xr1t1 tap1 r1t1 0 sky130_fd_pr__res_high_po w=1 l=1
xr1t2 r1t1 r1t2 0 sky130_fd_pr__res_high_po w=1 l=1
xr1t3 r1t2 r1t3 0 sky130_fd_pr__res_high_po w=1 l=1
xr1t4 r1t3 r1t4 0 sky130_fd_pr__res_high_po w=1 l=1
xr1t5 r1t4 r1t5 0 sky130_fd_pr__res_high_po w=1 l=1
xr1t6 r1t5 r1t6 0 sky130_fd_pr__res_high_po w=1 l=1
xr1t7 r1t6 r1t7 0 sky130_fd_pr__res_high_po w=1 l=1
xr1t8 r1t7 r1t8 0 sky130_fd_pr__res_high_po w=1 l=1
xr1t9 r1t8 r1t9 0 sky130_fd_pr__res_high_po w=1 l=1
xr1t10 r1t9 r1t10 0 sky130_fd_pr__res_high_po w=1 l=1
xr1t11 r1t10 r1t11 0 sky130_fd_pr__res_high_po w=1 l=1
xr1t12 r1t11 vdd 0 sky130_fd_pr__res_high_po w=1 l=1

xr2b1 r2b1 0 0 sky130_fd_pr__res_high_po w=1 l=1
xr2b2 r2b2 r2b1 0 sky130_fd_pr__res_high_po w=1 l=1
xr2b3 r2b3 r2b2 0 sky130_fd_pr__res_high_po w=1 l=1
xr2b4 r2b4 r2b3 0 sky130_fd_pr__res_high_po w=1 l=1
xr2b5 r2b5 r2b4 0 sky130_fd_pr__res_high_po w=1 l=1
xr2b6 r2b6 r2b5 0 sky130_fd_pr__res_high_po w=1 l=1
xr2b7 tap2 r2b6 0 sky130_fd_pr__res_high_po w=1 l=1
xr2t1 tap2 r2t1 0 sky130_fd_pr__res_high_po w=1 l=1
xr2t2 r2t1 r2t2 0 sky130_fd_pr__res_high_po w=1 l=1
xr2t3 r2t2 r2t3 0 sky130_fd_pr__res_high_po w=1 l=1
xr2t4 r2t3 r2t4 0 sky130_fd_pr__res_high_po w=1 l=1
xr2t5 r2t4 r2t5 0 sky130_fd_pr__res_high_po w=1 l=1
xr2t6 r2t5 r2t6 0 sky130_fd_pr__res_high_po w=1 l=1
xr2t7 r2t6 r2t7 0 sky130_fd_pr__res_high_po w=1 l=1
xr2t8 r2t7 r2t8 0 sky130_fd_pr__res_high_po w=1 l=1
xr2t9 r2t8 r2t9 0 sky130_fd_pr__res_high_po w=1 l=1
xr2t10 r2t9 r2t10 0 sky130_fd_pr__res_high_po w=1 l=1
xr2t11 r2t10 r2t11 0 sky130_fd_pr__res_high_po w=1 l=1
xr2t12 r2t11 r2t12 0 sky130_fd_pr__res_high_po w=1 l=1
xr2t13 r2t12 vdd 0 sky130_fd_pr__res_high_po w=1 l=1

* tuner controls
xbuf1 tap1 ctl1 ctl1 en enb ib1 vdd 0 dac_buffer
xbuf2 tap2 ctl2 ctl2 en enb ib2 vdd 0 dac_buffer

* core, drain probe, filter, l0 and the 50 ohm load
xcore gate drain_core n1 rfout ctl1 ctl2 vdd 0 pa_core
vprobe drain_core drain dc 0
xfilter drain n1 vdd 0 harmonic_filter
xl0 n1 rfout coil l=2.5n
rload rfout 0 50

* wire loads of the macro (estimates)
cw_din din 0 20f
cw_dout dout 0 30f
cw_gate gate 0 40f
cw_drain drain 0 60f
cw_n1 n1 0 40f
cw_vg vg 0 40f
cw_tap1 tap1 0 10f
cw_tap2 tap2 0 10f
cw_ctl1 ctl1 0 30f
cw_ctl2 ctl2 0 30f
cw_ib1 ib1 0 20f
cw_ib2 ib2 0 20f

.save v(drain) i(vprobe)

.control
set num_threads=1
let f = $&f_rf
let step = 1/(50*f)
tran $&step 52n 0 $&step
linearize
let w = 2*pi*f
let last = length(time) - 1

* fundamental drain power over the last 8 periods, and over the 8 before
let first = last - 399
let t = time[first,last]
let vd = v(drain)[first,last]
let id = i(vprobe)[first,last]
let p_late = 2*(mean(vd*cos(w*t))*mean(id*cos(w*t)) + mean(vd*sin(w*t))*mean(id*sin(w*t)))
let first = last - 799
let stop = last - 400
let t = time[first,stop]
let vd = v(drain)[first,stop]
let id = i(vprobe)[first,stop]
let p_early = 2*(mean(vd*cos(w*t))*mean(id*cos(w*t)) + mean(vd*sin(w*t))*mean(id*sin(w*t)))
let settle_db = 10*log10(p_late/p_early)
let pdrain_dbm = 10*log10(p_late/1m)
if abs(settle_db) lt 0.05
  echo "drain_dbm = $&pdrain_dbm"
else
  echo "Error: drain power still moving by $&settle_db dB"
end
.endc
.end
