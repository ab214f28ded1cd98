core bench: pa_core alone, gate driven through its coil, drain loaded through a choke and the tuner
.param f0=2.44g
.param drive=1.5
.csparam f_rf={f0}

vsup vdd 0 {vdd}

* gate driven from 5 ohm through 5 pf and biased on its coil by a replica diode
vrf src 0 dc 0 sin(0 {drive} {f0})
rsrc src gin 5
cc gin gate 5p
lg gate lgm 1.7n
rlg lgm vg {2*3.14159265*f0*1.7n/12}
ibias vdd vg dc 210u
xmr vg vg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
cvg vg 0 30p

* drain fed by its choke and loaded through a series capacitor, the tuner and 50 ohm at n2
vprobe drain_core drain dc 0
ld drain ldm 4n
rld ldm vdd {2*3.14159265*f0*4n/12}
cs drain n1 14p
l0 n1 l0m 2n
rl0 l0m n2 {2*3.14159265*f0*2n/12}
rload n2 0 50

* both controls at 0.85 vdd through 100 ohm, decoupled
vctl ctl 0 {0.85*vdd}
rc1 ctl ctl1 100
rc2 ctl ctl2 100
cc1 ctl1 0 10p
cc2 ctl2 0 10p

xcore gate drain_core n1 n2 ctl1 ctl2 vdd 0 pa_core

.save v(drain) i(vprobe)

.control
set num_threads=1
let f = $&f_rf
let step = 1/(50*f)
tran $&step 24n 0 $&step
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
