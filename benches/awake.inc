* whole macro awake, shifter inputs held by vccd, rfout through a current sense to the node load
* the deck gives f_drive, code1, code2 and the load from load to vss

* supplies through their leads
vsup vsup 0 {vdd}
lsup vsup vdd1 1n
rsup vdd1 vdd 0.1
vlog vlog 0 {vccd}
llog vlog vccd1 1n
rlog vccd1 vccd 0.1

* 50 ohm source of 5 dBm available power
vrf src 0 dc 0 sin(0 1.125 {f_drive})
rsrc src rfin 50

* shifter inputs held by vccd through 1 kohm
rbias vccd bias_en 1k
rdac vccd dac_en 1k
rdrv vccd drv_en 1k
xcode1 code1_0 code1_1 code1_2 code1_3 code1_4 0 tune_code code={code1} level={vccd}
xcode2 code2_0 code2_1 code2_2 code2_3 code2_4 0 tune_code code={code2} level={vccd}

xtop rfin rfout vdd 0 vccd bias_en dac_en drv_en
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 pa_top
vload rfout load 0

.save v(rfout) v(vdd) v(vsup) v(vlog) i(vsup) i(vlog) i(vload) v(xtop.din) v(xtop.drain) v(xtop.gate)
+ v(xtop.xcore.mid) v(xtop.xcore.x1) v(xtop.xcore.g1) v(xtop.xcore.x2) v(xtop.xcore.g2)
+ i(l.xtop.xfilter.xld.l1) i(l.xtop.xfilter.xl2.l1) i(l.xtop.xfilter.xl3.l1) @c.xtop.xfilter.xc3.c1[i]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the first two windows after 40 ns agree within 0.004 dB in every sign-off run, against 0.05 dB, so
* 52 ns leaves one window to spare
tran 8p 52n 0 8p
linearize
let vout = v(rfout)
let iload = i(vload)
let vdin = v(xtop.din)
let vdrain = v(xtop.drain)
* the drawn core's devices carry no schematic names, so the drain current is taken as what enters the filter
let idrain = -(i(l.xtop.xfilter.xld.l1) + i(l.xtop.xfilter.xl2.l1) + i(l.xtop.xfilter.xl3.l1) + @c.xtop.xfilter.xc3.c1[i])
let vmid = v(xtop.xcore.mid)
let vgate = v(xtop.gate)
let vsupply = v(vdd)
let vx1 = v(xtop.xcore.x1)
let vg1 = v(xtop.xcore.g1)
let vx2 = v(xtop.xcore.x2)
let vg2 = v(xtop.xcore.g2)
let psup = -v(vsup)*i(vsup) - v(vlog)*i(vlog)
let freq_hz = 0*time + $&f_rf
wrdata awake.dat vout iload vdin vdrain idrain vmid vgate vsupply vx1 vg1 vx2 vg2 psup freq_hz
.endc
