load-pull of the chain at n1: match, driver, interstage, power stage, filter and bias into r + jx
.include ../spice/coil.spice
.include ../spice/bias.spice
.include ../spice/input_match.spice
.include ../spice/driver.spice
.include ../spice/interstage.spice
.include ../spice/pa_core.spice
.include ../spice/harmonic_filter.spice
.include ../spice/decap.spice

.param r_load=50 x_load=0
.param drive_v=1.125
.param f0=2.44g
.csparam f_rf={f0}
.csparam r_load_v={r_load}
.csparam x_load_v={x_load}
.csparam drive_open_v={drive_v}

* load reactance
* both elements are always present so one deck serves either sign of x; the idle one is
* 1 nf or 1 ph and the other absorbs its reactance, which keeps r + jx exact at f0
.param w0={6.283185307*f0}
.param l_load={x_load >= 0 ? (x_load + 1/(w0*1n))/w0 : 1p}
.param c_load={x_load >= 0 ? 1n : 1/(w0*(w0*1p - x_load))}

* supply through its lead
vsup vsup 0 {vdd}
lsup vsup vdd1 1n
rsup vdd1 vdd 0.1

* 50 ohm source, 5 dBm available power at 1.125 v open-circuit
vrf src 0 dc 0 sin(0 {drive_v} {f0})
rsrc src rfin 50

* enables and varactor controls
ven en_src 0 {vdd}
venb enb_src 0 0
rbias_on en_src bias_on 1k
rbias_off enb_src bias_off 1k
rdrv_on en_src drv_on 1k
rdrv_off enb_src drv_off 1k
rctl1 en_src ctl1 1k
rctl2 en_src ctl2 1k

* chain, with the tuner branches' rf ports grounded
xbias bias_on bias_off vg ib1 ib2 vdd 0 bias
xmatch rfin din 0 input_match
xdrv din dout drv_on drv_off vdd 0 driver
xinter dout gate vg 0 interstage
xcore gate drain 0 0 ctl1 ctl2 vdd 0 pa_core
xfilter drain n1 vdd 0 harmonic_filter
xdecap vdd 0 decap

* wire loads of pa_top on the chain
cw_din din 0 20f
cw_dout dout 0 30f
cw_gate gate 0 40f
cw_drain drain 0 60f
cw_n1 n1 0 40f
cw_vg vg 0 40f
cw_ib1 ib1 0 20f
cw_ib2 ib2 0 20f

* load at n1
* rdc gives n1 the dc path that l0 and the antenna load give it in the macro, and takes 0.005% of the power
rdc n1 0 1meg
lload n1 nx {l_load}
cload nx nr {c_load}
rload nr 0 {r_load}

.save v(n1) v(nr) v(vsup) i(vsup) v(drain)
+ i(l.xfilter.xld.l1) i(l.xfilter.xl2.l1) i(l.xfilter.xl3.l1) @c.xfilter.xc3.c1[i]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 8p 52n 0 8p
linearize
let vn1 = v(n1)
let vload = v(nr)
let vdrain = v(drain)
* the drawn core's devices carry no schematic names, so the drain current is taken as what enters the filter
let idrain = -(i(l.xfilter.xld.l1) + i(l.xfilter.xl2.l1) + i(l.xfilter.xl3.l1) + @c.xfilter.xc3.c1[i])
let psup = -v(vsup)*i(vsup)
let freq_hz = 0*time + $&f_rf
let r_ohm = 0*time + $&r_load_v
let x_ohm = 0*time + $&x_load_v
let drive = 0*time + $&drive_open_v
wrdata loadpull.dat vn1 vload vdrain idrain psup freq_hz r_ohm x_ohm drive
.endc
.end
